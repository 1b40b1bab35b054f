Block fit at the slow and cold crossing
=======================================

Cause
-----
The gain bench was run at the six corners of ``benches/crossings.toml`` on
commit 8157970, whose block fit is the one that the blocks, gain and loop
benches share. It ran through at ``fast_hot_low``, ``typical_wcs``,
``typical_bcs`` and ``slow_fast``, and stopped at the other two.

At ``slow_cold`` (ss, 1.14 V, −40 °C) the detector run found no operating
point. Source stepping failed, and the transient operating point stopped with
"timestep too small" on a node inside the tie cell. The three pump runs
(``pump_low``, ``pump_high`` and ``filter``) also failed source stepping and
were saved by the transient operating point. In the filter run that point was
the wrong one: the pump's cascode bias carried no current (``vcasn`` at
0.14 V, ``pbias`` at 0.89 V, ``ipump`` at the supply), and the 1 MΩ hold let
vctrl sag to 0.13 V, so the impedance was taken on a dead pump. The decks hold
the pump and the detector, whose kit cells and off trim sources have nodes that
only leakage sets, as the pump bench found at this crossing
(``crossings-pump-operating-point.rst``), and they had no ``rshunt``. In the
run of design review item F23 ``pump_low`` was the deck that stopped. In this
run it passed on the transient operating point, so the detector stopped first.

The divider run failed at ``slow_cold`` and ``fast_slow``. The state of the
cells at the operating point placed the first rising edge of fdiv near 8 ns
there, against 2.6 to 2.8 ns at the other crossings and at tt. After
the first 12 ns, which the measurement skips, the divider with p = 4 then gave
a single edge before the 46 ns end of the run, and so no period. At
``fast_slow`` the bench stopped with "the divider with p = 4 does not divide
by 20". At the five crossings other than ``slow_cold`` every deck found its
operating point by its first method.

Fix
---
The pump and detector decks of ``benches/fit.py`` set ``.option rshunt=1e12``
(``LEAKAGE_SHUNT``), as ``benches/pump.sp``, ``divider.sp`` and ``clock.sp``
do. At ``slow_cold`` every one of them then found its operating point by
source stepping, with the pump biased. The shunt moved no pump current there
by more than 0.01 %. The divider run now ends at 54 ns, which holds two
periods of N = 20 after the skipped 12 ns and 2 ns for the last edge. This
adds 2.2 CPU s at tt (18.7 to 20.9 s).

At tt the parameter file of the gain bench moved by at most 4.1e-5 of a value.
``div_delay_s`` and ``cal_delay_s`` each moved by 0.02 ps, because the longer
divider run averages one more edge. No pump current moved by more than 1e-5,
and 104 of the 126 parameters kept all nine digits. Every deck of the fit now
finds its operating point and its measurements at all six crossings. The one
exception is the filter check at ``slow_cold``, which is described below.

Filter band
-----------
Once its operating point was right, the filter run at ``slow_cold`` departed
from the fitted R, C1, C2 and shunt conductance by 6.0 % at 10 MHz, and the
fit accepts 5 %. The departure is within 1.4 % up to 3 MHz and reaches 2.1 %
at 5 MHz. At the other crossings it stays within 0.82 %. The same operating
point, found by gmin stepping without the shunt, gave the same impedance to
four digits, so the shunt does not cause the departure. The current that the
pump draws from vctrl in that run looks like about 0.28 pF behind 48 kΩ, where
at tt it looks like 0.27 pF behind 3.4 kΩ. The pole of this branch thus moves
from about 170 MHz at tt to 12 MHz. The devices that carry it were not traced.

The filter fit now ends at 5 MHz (``FILTER_FIT_HZ``), 2.5 times the loop's
crossover, in place of 10 MHz. Refitted from the filter runs of the gain
benches at tt, slow and fast, R moved by at most 0.3 % and C1 and C2 by at
most 0.2 %. The gain bench at ``slow_cold`` then ran through with 2.008 to
2.245 MHz and a phase margin of at least 61.3°, and the rows
``trimmed_bandwidth_low_slow_cold``, ``trimmed_bandwidth_high_slow_cold``
and ``trimmed_phase_margin_slow_cold`` of ``signoff/pll.toml`` were met in
``signoff sim signoff/pll.toml gain --corner slow --at temp=-40`` (model on
the bench's own fit, uncommitted work on commit 8157970).

Open
----
The operating point without bias current is a state of the circuit, not of the
solver alone. In the pump, ``xmpvcasn`` and ``xmnvcasn`` set ``vcasn`` from
``pbias``, and ``xmnprefcas`` sets ``pbias`` from ``vcasn``, so with ``vcasn``
at ground no current flows in either branch and the reference current cannot
reach ``nref``. A transient of the fit's deck that started from 0 V left that
state within 0.3 µs, but no device of the pump guarantees it. A start-up path
changes the drawn pump and is not built (``signoff/pending``,
``pump_bias_startup``).
