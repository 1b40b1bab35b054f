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
Not mended yet. The layout keys were taken out of signoff/pll.toml and
signoff/chargepump.toml, and circuits/chargepump.sp got its estimated wire
loads back, so CI runs the schematic as before. Before the keys return, the
ngspice runs of the benches should keep stderr apart from the log that they
parse, and the filter fit should end at 10 MHz, five times the loop
bandwidth, where the fit still holds within 2 %.
