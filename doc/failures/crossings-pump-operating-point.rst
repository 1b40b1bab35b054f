Pump bench operating point at ss, 1.14 V, −40 °C
================================================

Cause
-----
At the ``slow_cold`` crossing the pump bench found no operating point. Dynamic
and true gmin stepping, source stepping and the transient operating point all
failed with NaN on every node, the transient stopped at its first point, and
the deck quit on its first measurement. The bench's own tolerances are not the
cause, because the same deck with the default ``abstol`` and ``vntol`` failed
in the same way.

The circuit has an operating point there. With ``.option rshunt=1e12`` the
solver found one, and with that solution given as ``.nodeset`` and no shunt it
converged to the same state. Between the two, every node moved by less than
6 µV except 21 nodes that only leakage holds. These are the stack nodes inside
the kit cells of the detector (both flip-flops, the reset NAND and AND, the tie
cell) and of the pump (the drive NOR, the select NOR2B, the tie cells), and the
drains of the four up trim sources, which are off at code 0. They moved by up
to 0.21 V. At −40 °C on ss their leakage is too small for the solver's
homotopies. The deck without the pump instance found its point, and with the
detector replaced by static drivers the failure stayed. At the other five
crossings gmin stepping also failed in every pump run, and source stepping
found the point.

Fix
---
``rshunt=1e12`` is added to the options of ``benches/pump.sp``, as the divider
and clock benches have for their dynamic nodes. The shunts carry about 1 pA
against pump currents of tens of µA. With it the ``slow_cold`` crossing ran
through with a static phase error of 71.1 ps and an idle error of 4.67 mV, and
on a copy of the ``typical_wcs`` deck the option moved no static phase error by
more than 0.05 ps. The rows ``static_phase_error_slow_cold`` and
``idle_tracking_slow_cold`` of ``signoff/pll.toml`` keep the case in CI.
