Bench time-outs with the extracted pump
=======================================

Cause
-----
The first CI run with the extracted pump in every bench (commit 8e7d0a4) ended
in SIGNOFF ERROR although every row that gave a value was met. The blocks and
spur benches ran past their 20-minute time-outs at every corner, and 8 of the
18 pump bench samples past the 30 minutes that a deck gets by default. The
extracted cell holds every gate finger as a device of its own (485 devices
against the schematic's 99 instances), so each run that holds it costs two to
three times the CPU of the schematic. Both configurations run at once, and
the blocks and loop benches start several ngspice runs each, so with every
core busy a run took two to three times its CPU time in wall time. In the
block fit, the 32 operating points of the pump, each of which needs gmin
stepping on the extracted cell, ran one after another in one run of 7 minutes
(wall) ahead of the detector's run.

Fix
---
The time-outs of the blocks, pump and spur benches are 60 minutes and that of
the temperature bench 30. The block fit measures the pump's currents in two
runs at once (codes 0 to 7 and 8 to 15) beside the impedance run, and the
detector's run follows the first of them. ``signoff sim signoff/pll.toml blocks
--corner tt`` then took 7.5 minutes of wall time on a lightly loaded machine,
its fit 3.2 minutes (1131 CPU seconds in all), and gave bandwidths of 2.05 to
2.18 MHz, a phase margin of at least 62.1°, a cold start of 15.18 µs and a
random jitter of 9.5 ps on the extracted pump.
