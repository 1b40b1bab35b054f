Clock bench trial window too short for band 8
=============================================

Cause
-----
The first trial runs of the band search stopped at 26 ns and took three
periods from the first rising crossing after 22 ns. Band 8 at 0.6 V runs near
790 MHz at tt, so the fourth crossing fell after the end of the run, the
measure failed, and the deck stopped on its first trial. The same run also
wrote ``v(xvco.clk)``, which does not exist, because ``clk`` is a port of the
``vco`` subcircuit and takes the name of the net outside it.

Fix
---
A trial now runs to 29 ns and takes two periods from 23 ns. That fits band 8
at the slow corner (585 MHz) with 0.9 ns to spare, and every band that the
search picks afterwards runs near its target. A trial whose measure still
fails stops the deck with an error. The tables hold ``v(clk)``.
