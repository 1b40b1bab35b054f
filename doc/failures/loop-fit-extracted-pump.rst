Block fit on the extracted pump
===============================

Cause
-----
In the CI run of commit 7c5cdcf every PLL bench simulated the extracted pump.
The block fit, which both the blocks and the loop bench run first, stopped at
two corners. At slow the vctrl impedance of the pump run departed from the
fitted R, C1, C2 and shunt conductance by more than 5 %. At fast the pump
run printed no up current for code 9. Its operating points run one after the
other with the trim code altered between them, and the log shows dynamic and
true gmin stepping failing, so the operating point of that code was not
found. At tt both held, and a signoff sim of the loop bench at tt on the
extracted pump met every row (hold 54 cycles, 0.70 % model agreement). The cause of the impedance
departure at slow was not found in this session.

Fix
---
Not mended yet. The layout keys were taken out of signoff/pll.toml and
signoff/chargepump.toml, and circuits/chargepump.sp got its estimated wire
loads back, so CI runs the schematic as before. The pump run of the fit needs
operating points that converge on the extracted cell (for example each code
started from the last one's solution), and the impedance fit needs a look at
the extracted run's spectrum at slow, before the keys return.
