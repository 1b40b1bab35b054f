Pump trim centred on the planned oscillator gain
================================================

Cause
-----
The pump unit of 6 µA and the 12.3 kΩ filter resistor were sized for an
oscillator gain of 225 MHz/V, but the ring measures 341, 277 and 359 MHz/V at
lock (tt, slow and fast, N = 20). At code 6 the crossover was then 2.7, 2.1 and
2.9 MHz, so a 2.0 MHz loop needed codes 1 to 2 at tt and fast, with almost no
range left below and none at all for N = 16, which needs a fifth less current.

Fix
---
The pump reference resistor ``xrp`` in the bias block is now 275 µm long
instead of 197 µm, so the unit current falls by a quarter while it stays
V/R on a resistor of the filter resistor's width. The filter is unchanged.

======  ============  ========  ==================
Corner  Unit current  Filter R  Icp·R/vdd per unit
======  ============  ========  ==================
tt      4.40 µA       12.31 kΩ  0.0452
slow    3.75 µA       13.81 kΩ  0.0454
fast    5.29 µA       10.98 kΩ  0.0461
======  ============  ========  ==================

The units come from dc currents at code 0 and 0.60 V, and R from an operating
point of the filter resistor at each corner (schematic). With
fc = Icp·R·Kvco·(C1/Ct)/(2π·N) and C1/Ct = 0.975, a 2.0 MHz crossover needs
code 6 at tt, 10 at slow and 4 at fast for N = 20, and codes 3, 6 and 2 for
N = 16. Each lies inside codes 0 to 15, with at least two codes (a fifth of
the current) below and five above.
