Ring bench segments too short at the slow, cold crossing
=========================================================

Cause
-----
The segment times of the ring bench were typed out by hand, growing by 0.5 ns
a band. At ss, 1.14 V and −40 °C band 15 runs at 363 MHz at 0.35 V, and its
11.5 ns segment held less than the 1 ns of settling, one period to the first
edge and three counted periods, so the bench printed no frequency there.

Fix
---
``benches/ring_segments.py`` writes the segment sources and measure windows
into the deck. Each segment lasts the settling time plus four periods at the
slowest crossing, taken with 1/f linear in the band code and the least tuning
of any corner, with a margin of 1.25 on the period. The settling time was
raised to 2 ns at the same time, because 1 ns left about 0.3 % of the
previous segment's frequency in the reading.

The deck then measured every point at ss, 1.14 V and −40 °C (``signoff sim
signoff/pll.toml ring --corner slow --at temp=-40``, schematic): band 15 at
0.35 V reads 364.6 MHz, the least overlap is 28.9 % and the run took 111 CPU
seconds. At tt the run took 104 CPU seconds.
