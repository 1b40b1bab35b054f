Kick timing from the nominal frequency
======================================

Cause
-----
The kick run timed its kicks from N · fref (1.0 GHz) and stepped each kind
1/30 of a cycle, so the kicks walked exactly once around the cycle only if
the ring ran at 1.0 GHz. The blocks bench runs the budget at the band and
``vctrl`` of the model's cold start, where the ring runs near but not at the
target. A ring 0.04 % slow leaves a gap wider than the fit allows, and at
tt, 0.502 V (999.4 MHz with the v2i of that time) the fit stopped with "the
kicks leave a gap in the cycle". The budget also took f0 as 1.0 GHz for the
white density, the node capacitance and the jitter.

Fix
---
A short transient before the kick run measures the ring's period (12 ns to
27 ns), and the kicks are placed from it. Each kind steps 1.5/30 of a cycle,
so a walk stays closed while the period in the kick run is up to 0.16 %
longer or about 0.5 % shorter than the measured one. f0 is the mean
frequency over the kick run. The budget stops with an error that names the
band and ``vctrl`` if the short run finds no oscillation, or if the ring runs
more than 10 % from N · fref.
