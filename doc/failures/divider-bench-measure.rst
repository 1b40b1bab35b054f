Measure levels given as vector elements
=======================================

Cause
-----
The first benches gave the crossing level of ``meas ... when`` as a vector
element (``vmid[0]``). ngspice does not evaluate it there, every crossing
measure failed, and the ratios that followed were computed from nothing.

Fix
---
The level is a scalar vector substituted with ``$&vmid``. Each ratio is
preset to −1 and only computed when both crossings exist, so a failed
measure prints −1 and is never reused from an earlier case.
