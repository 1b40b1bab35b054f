Settling run step response moved with the time step
===================================================

Cause
-----
The settling run's behavioural oscillator (XSPICE ``d_osc``) schedules each
edge from its integrated phase, so the edges fall exactly where the phase says.
The phase itself, however, is summed from the frequency at the end of each
analog step. Each pump pulse lifts vctrl for a few nanoseconds, and with a
coarse step the sum misses part of that lift. Over 340 ns at tt, the phase
errors per reference cycle of the 1 ns step response differed from a run at a
5 ps step by up to 6 ps at a 20 ps step, 17 ps at a 50 ps step and 14 ps at a
300 ps limit. The 20 ps hold tolerance would then have been spent on the
simulator.

Fix
---
The settling run is held to a 20 ps step. The 2 µs run then takes about 7 CPU
minutes at tt. A 5 ps step would take about 30, scaled from the 340 ns run.

The signed-off settling run has since replaced ``d_osc`` and ``d_fdiv`` with a
phase accumulator whose time step is bounded around each reference edge
(Loop gain and model parameters, section "Oscillator and divider of the
settling run"). ``d_osc`` stays in the comparison run, at a 5 ps step.
