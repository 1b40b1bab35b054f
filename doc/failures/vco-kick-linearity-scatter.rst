Linearity check lost in the kicks' scatter
==========================================

Cause
-----
The slope of four double kicks against twice the fitted Γ read 1.35 at tt,
0.5054 V, outside the window of 0.8 to 1.25, while points a few millivolts
away read 0.94 to 1.15. The window had no basis in the data. The single
kicks scatter about their order-6 fit by 0.05 to 0.07 in units of Γ, mostly
because the series leaves out part of Γ's two sharp peaks (order 10 halves
the scatter at tt, 0.473 V). That error grows with the charge, so twice the
fit misses a double kick by about twice the scatter. With four doubles,
some of them where Γ is small, the slope's own error reached 0.1 and more.

Fix
---
Twelve double kicks walk the cycle, and the window follows from the single
kicks' scatter. The slope must lie within four standard errors of 1 (at
least ±3 %), and the doubles' mean squared deviation from twice the fit, over
its expected variance, must stay under 6. The second part catches a
second-order phase response that changes the shape of Γ and leaves the
slope alone. The kick charge is 0.25 fC, under 0.6 % of qmax at every
corner, which makes the part of the scatter that is noise 2.5 times smaller
against the shifts. On synthetic crossings the check passes at the working
charge and fails at 20 times the charge for a phase response with a
second-order term as large as the first.

With the schematic at the three lock points (tt 0.473 V, slow 0.542 V, fast
0.499 V, runs outside signoff with the typed model parameters) the slopes
read 0.964, 1.015 and 1.047 within windows of ±0.13, ±0.15 and ±0.12.
