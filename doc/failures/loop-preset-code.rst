Loop runs preset with a pump code the logic does not choose
===========================================================

Cause
-----
The first loop bench computed the pump code itself, from the trim law with the
trim gain of the first pump (22.8) and fvco/8 counts taken from the fitted
oscillator table at the settled preset taps. At tt this gave code 3 at N = 20.
The logic uses the gain of the re-centred pump (30.21), and it counts four
reference cycles after each preset step, while a few percent of the step still
settles into C1 through the filter's resistor, which moves its code up by about
one more. The model's cold start, which runs pll_ctrl itself, chose code 7 for
the same band. The settling and transistor runs at tt, slow and fast were first
made with the bench's own code.

Fix
---
The loop bench takes the band and the pump code from the model's cold start at
N = 20 at the same corner, and the preset vctrl from the fitted table of that
band, so the trim law lives in the logic alone.
