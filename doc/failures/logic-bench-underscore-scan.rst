Band table names misread in Icarus
==================================

Cause
-----
The logic bench writes its parameter variants by reading each ``f_B_MV`` line
with ``$sscanf(line, "f_%d_%d = %f", ...)``. Icarus reads ``0_600`` as one
integer, because a Verilog number may hold underscores, so no ``f_B_600`` entry
was found and the variant writer stopped.

Fix
---
The name is scanned as a string, its underscores are replaced by spaces, and
the band and the control voltage are then read as two numbers.
