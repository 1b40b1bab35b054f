v2i pole run stalled behind the band sweep
==========================================

Cause
-----
The v2i pole was first taken by an AC run at the end of the oscillator deck of
``benches/fit.py``, after the band sweep's transient. With the divider in the
deck, the AC operating point failed gmin and source stepping and fell back to a
transient operating point, which cannot converge while the ring oscillates. At
tt it had run for more than 10 CPU minutes when it was stopped.

Fix
---
The AC run has its own deck with the vco and its bias at the ring's balanced
operating point and no divider, as in the ring bench. Its operating point
converges at once, and the run takes about 1 s of CPU. It gives a pole of
518 MHz at tt, against 526 MHz from the ring bench, whose vctrl source and
load differ.
