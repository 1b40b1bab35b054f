Loop runs preset with a pump code the logic does not choose
===========================================================

Cause
-----
The first loop bench computed the pump code from the trim law on the fitted
oscillator table, with the fvco/8 counts taken at the settled preset taps. At
tt this gave code 3 at N = 20. The logic counts four reference cycles after
each preset step, while vctrl still settles into C1 through the filter's
resistor, so its two counts lie closer together and the model's cold start,
which runs pll_ctrl itself, chose code 7 for the same band. The settling and
transistor runs at tt, slow and fast were first made with the law's code.

Fix
---
The loop bench takes the band and the pump code from the model's cold start at
N = 20 at the same corner, and the preset vctrl from the fitted table of that
band.
