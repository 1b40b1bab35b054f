Phase error read over one cycle and the nominal current
=======================================================

Cause
-----
The first pump bench integrated the probe current over a single reference
cycle with ref and fdiv aligned, and divided that charge by the nominal pump
current, (code + 8) · 6 µA. At the slow corner the pump delivered 72 µA at
code 6, not 84 µA, so the phase error read 14 % low. A single cycle also
carries the integration error of that cycle, and looser solver tolerances
moved the figure by up to 30 ps.

Fix
---
The divider stand-in now has its own source, and its edge is moved by
−150 ps, −150 ps, +150 ps and −150 ps in the four cycles of each segment. The
first cycle falls inside the 15 ns hold that sets the level. The charge drawn
from the filter falls with the fdiv lag at the rate of the pump current, so
the lag at which it is zero is the static phase error, and the slope is the
current. The two early cycles are averaged, which cancels a linear drift of
the filter over the segment. The lags are measured at the detector inputs,
so a mismatch between the two input buffers does not enter. ``measure/pump.py``
takes the zero crossing and fails on a slope that is not a plausible pump
current.

Two bench faults showed up on the way. The 41 pF capacitor settled only to
30 mV of its level in a 15 ns hold, and ``vctrl`` then relaxed into it during
the measured cycles, so the hold switches on ``vc1`` are four times wider.
A change of code disturbs the shared gates of the trim sources for about
60 ns (the bit 3 sources alone have 176 µm² of gate), and the first level after a code
change read up to 35 ps high. Each code now holds for 60 ns before its first
segment.

The slope current is 80 to 95 % of the dc current, about 85 % at most codes.
With every cycle at the same lag it is 96 % (code 0, 0.85 V, tt, no mismatch),
so most of the difference is a memory that each pulse leaves for the next when
the lag alternates. Against runs with every cycle at the same lag, that memory
moves the crossing by about 4 ps.
