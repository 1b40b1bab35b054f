Block fit on the extracted pump
===============================

Cause
-----
In the CI run of commit 7c5cdcf every PLL bench simulated the extracted pump.
The block fit, which both the blocks and the loop bench run first, stopped at
two corners, and at tt both steps held (a signoff sim of the loop bench at tt
on the extracted pump met every row, hold 54 cycles and 0.70 % model
agreement).

At slow the vctrl impedance of the pump run departed from the fitted R, C1,
C2 and shunt conductance by more than 5 %. Read again from that run's
filter.txt, the fit is within 0.8 % up to 5 MHz and departs by 1.8 % at
10 MHz and 5.3 % at its upper end, 20 MHz, where the extracted couplings of
vctrl (8.5 fF to idle among them) begin to show.

At fast the pump run's currents were all computed, but ngspice's notes on
gmin stepping, which the extracted cell needs at some codes, go to stderr and
landed in the middle of the echoed line ``icp_up_9 = ...`` in the merged log,
so the reader found no line for it.

Fix
---
``benches/ngspice.py`` runs every deck with ngspice's error stream in a file of
its own (``NAME.err`` beside ``NAME.log``); the benches parse the standard
output alone, and failures are looked for in both. The filter fit ends at
10 MHz, five times the loop bandwidth, where it holds within 2 % at slow on
the extraction. With both, ``signoff sim signoff/pll.toml blocks`` on the
extracted pump ran through at slow and at fast (bandwidth 1.93 to 2.22 MHz and
2.03 to 2.18 MHz, phase margin at least 60.7° and 62.3°, cold start 15.24 and
15.16 µs, random jitter 10.7 and 7.9 ps), and the layout keys were set again.
