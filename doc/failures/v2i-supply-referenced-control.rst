Tuning spread from a supply-referenced control leg
==================================================

Cause
-----
The first v2i summed an NMOS leg (gate ``vctrl``) and a PMOS leg (gate
``vctrl``, source resistor to ``vdd``) subtracted at the summing node. The
PMOS leg follows ``vdd - vctrl`` and the rppd corner, so the tuning range was
8.6 % at the slow corner and 27 % at the fast corner.

Fix
---
Only the NMOS leg is kept. It is 16 µm wide, so it still conducts at 0.35 V
and the slope stays even over the window. The summing PMOS pair is 24 µm
wide, which keeps its drain high enough for the control device to stay
saturated at 0.85 V with a 1.14 V supply.
