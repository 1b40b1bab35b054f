Implant gap between stacked PMOS rows
=====================================

Cause
-----
The kit's pmos PCell draws pSD 0.30 µm past its active area. The up unit row
and its cascode row were first placed 0.8 µm apart, so their pSD shapes came
0.2 µm apart, and the kit's deck reported pSD.b (0.31 µm) along the whole
row, 29 markers.

Fix
---
One pSD rectangle now covers both up rows and the space between them. It ends
0.18 µm past the outer active edges, as the PCell's own pSD does.
