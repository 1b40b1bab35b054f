CI time after the settling run and pump bench were cut
======================================================

Cause
-----
The settling run's oscillator became a phase accumulator stepped finely only
around the reference edges, and the pump bench now pulses only in the cycles
that it measures. The settling run fell from 2.0 to 0.8 to 1.2 times the CPU of
the transistor run beside it, and a pump bench sample to about 0.6 of its
earlier CPU. In the same change the blocks bench began to run its corner's
logic suites on its own fit, and the spur bench takes lock points over the
wider verified window, so both cost more than before. The CI run of commit
7fcb82f took 86.0 minutes of wall time and 582 CPU minutes in all (pll spec
65.7 minutes, faults 18.3), against 99.9 minutes for the CI run of 7e1a4bd on a
host of the same kind. The faults phase is long because the pump reference
fault reruns the whole blocks bench, logic suites and noise runs included, at
three corners.

Fix
---
Not yet made. The levers left are the extracted pump in fewer, wider fingers
(the tails, the folding sources and the source block, each with its reference
in the same finger width), the logic suites started beside the noise runs
rather than after them, and the pump reference fault aimed at a shorter bench
than the blocks bench. The item stays in ``signoff/pending`` as ``ci_cpu``.
