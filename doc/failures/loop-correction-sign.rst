Correction sign read over a whole reference cycle
=================================================

Cause
-----
The first measure of a cycle's correction took the change of vctrl from half a
reference period before the reference edge to half a period after it. In the
transistor run at tt, the first pulse after the 1 ns step lifts vctrl by about
50 mV, and the charge then moves from the shunt capacitor into C1 through the
zero resistor with a time constant of about 12 ns. Over the next three cycles
vctrl fell by 5 to 6 mV a cycle while the pump was still charging the filter
(errors of 570, 380 and 240 ps, fdiv lagging), so three right corrections read
as wrong.

Fix
---
The change is taken across the pump pulse alone, from 0.2 ns before the earlier
of the reference and divider edges to 1 ns after the later one. The same run
then reads every cycle over 200 ps as a correction of the right sign (+12 to
+53 mV). A test case with the relaxation after each pulse keeps the case.
