Noise budget
============

The random jitter of the locked loop is an estimate from simulated
sensitivities and device noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so the jitter of a noiseless transient is
never taken as random jitter. ``benches/noise_runs.py`` makes the ngspice runs
at one corner through the corner's header and the cells' netlist and hands
their numbers to ``noise_budget`` in ``model/noise.py``. The model takes the
crossings and kick times, the node, tail, pump and filter noise densities, the
node capacitance and the loop parameters, and turns them into closed-loop phase
noise by source. It imports nothing from ``benches/``, and its pytest cases run
without a simulator. The rms jitter is integrated from 10 kHz to 25 MHz as
σt = √(2 ∫ L(f) df) / (2π f0), with L the single-sideband phase noise and f0
the ring's frequency measured in the kick run. The blocks bench calls
``noise_budget`` of ``benches/noise_runs.py`` at N = 20 with the band, pump code
and control voltage of the model's cold start and prints ``model_rj_ps``. The ring then runs near N · fref
but not exactly at it, and every run is timed from the ring's own period.

Sources
-------

Ring
   A short transient of the vco with its bias, at the lock band and control
   voltage, gives the ring's period as the mean over its cycles from 12 ns to
   27 ns. If the ring makes fewer than 8 cycles of 0.2 V differential there,
   the budget stops with an error that names the band and ``vctrl``. It also
   stops if the ring runs more than 10 % from N · fref, because the band and
   ``vctrl`` then do not describe a lock point. The kicks of the two kick
   transients are timed from this period, and f0 of the budget is the ring's
   mean frequency over the first of them, not N · fref.

   Two kick transients run at once, from the same start. The first carries 30
   node kicks of 0.25 fC from ground into ``op1`` and then 12 node kicks of
   twice the charge; the second carries 30 pair kicks of 0.25 fC from the
   first stage's tail into ``op1``, across the pair device whose drain
   ``op1`` is. Until commit 909bc81 all three kinds ran in one transient,
   node and pair kicks alternating; they were split so that the blocks bench,
   which the pump-reference fault then reran at every corner, takes about a
   minute less. That fault is now aimed at the bias bench's row
   ``pump_unit_icp_r``. The kicks are five cycles apart. Within each
   kind they step 1.5/30 of a cycle (1.5/12 for the doubles), so each kind
   walks one and a half times around the cycle. The extra half keeps the walk
   closed while the ring in a kick transient runs some tenths of a percent
   slower or faster than in the short one. In the runs made with one transient
   it ran 0.01 % to 0.09 % faster, because its period falls slowly over the
   run. A kick's phase
   is measured from its own transient's crossings, and its phase shift is the
   excess of the three cycles that hold it and its response over a polynomial
   through that transient's clean cycles. The shifts, scaled by qmax over the charge, give
   Γ(x) of each kind as a Fourier series of order 6, from which Γrms and Γdc
   follow. The fit stops if the kicks leave a gap wider than 2/13 of a cycle
   or bunch at too few phases.

   The kick must stay under 1 % of qmax, and the double kicks must show that
   the shift is still linear in the charge. The single node kicks scatter
   about their fit by σ = 0.05 to 0.07 in units of Γ. The scatter is mostly
   the part of Γ's two sharp peaks that an order-6 series leaves out, so it
   grows with the charge (σ was 0.067 at 0.1 fC and 0.055 at 0.25 fC at tt,
   0.473 V), and twice the fit misses a double kick by about 2σ. The error of
   the fit itself at a double's phase adds 4σ²h, with h the leverage of that
   phase in the fit. The check has two parts.

   - The least-squares slope of the double kicks' Γ against twice the fitted
     node Γ at their phases must lie within four standard errors of 1, or
     within 3 % where that is wider. The budget stops if four standard errors
     exceed 0.5, because the check would then mean nothing.
   - The mean of each double kick's squared deviation over its expected
     variance must stay under 6. A second-order term in the phase response
     changes the shape of Γ more than its scale, and this part catches it
     where the slope may not.

   On synthetic crossings in ``tests/test_noise.py``, a phase response with a
   second-order term as large as the first passes both parts at the working
   charge and fails both at 20 times the charge.

   At 16 points of one clean cycle every ring output and tail node is held at
   its level by a source, and ``.noise`` gives the short-circuit current noise
   into ``op1`` and the pair device's own part of it. The pair's part goes
   with the pair kicks' Γ and the rest with the node kicks' Γ. Of each, the
   white part is the density at f0 and the flicker part K comes from a fit of
   A + K/f below f0/10. An ac run at f0 gives the node capacitance, and qmax is
   that capacitance times the node's swing. The free-running phase noise is
   L = 6 Σ (⟨Γ² i²w⟩ / (8π² qmax² f²) + ⟨Γ √K⟩² / (8π² qmax² f³)),
   summed over the two parts.

Bias through the tail
   ``.noise`` of the summed current of three copies of the ring's tail device,
   fed by the bias block and the v2i with ``byp`` low (offset low-pass at about
   95 kHz), drains held at the running ring's mean tail level. A dc step of
   ±25 mV on ``vctrl`` gives dItail/dvctrl, and Kvco over it gives df/dItail.
   L = (df/dItail)² S_I / (2 f²). A second ``.noise`` from 300 kHz to 3 MHz
   gives each device's share of this noise.

Pump
   ``.noise`` of the pump's output current with up and down both on and the
   output held at ``vctrl``. Both sources reach the filter only during the
   reset pulse, so the white part is weighted by d = t_reset · fref and the
   flicker part, which is correlated from one pulse to the next, by d².
   Phase at the detector is i · 2π / Icp.

Filter
   ``.noise`` of the current that the series R and C1 drive into ``vctrl``
   held by a source, which is the resistor's noise voltage over
   R + 1/(jωC1), the kit's rppd model with its flicker part. It is referred to
   the detector like the pump.

With G from ``open_loop()`` of ``model/loopgain.py`` (sampling delay and the
v2i pole included), ring and bias noise are shaped by \|1/(1+G)\|², and pump
and filter noise by \|N G/(1+G)\|². A negative or nan density, or a negative
or nan total of any device's noise part, stops the budget with an error.

The bench writes two files into the run folder beside the decks and logs.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``phase_noise.txt``
     - Closed-loop L(f) in dBc/Hz by source and in total, 1 kHz to 100 MHz
   * - ``noise_budget.txt``
     - Γrms, Γdc, qmax, the node, tail and pump densities, the gains, the
       jitter by source, the largest source, the tail devices' shares and
       the CPU time

Approximations
--------------

- The six ring nodes are alike, so the ISFs of ``op1`` and its node noise
  stand for all six, and their noise is taken as uncorrelated.
- Holding the tail node gives each pair device's own channel noise, and the
  pair kick carries that noise across the device, so its return through the
  tail node is counted.
- The flicker of the devices in each part (the pair device, and the rest of
  the node) is treated as one source modulated by the bias point. Tail-device noise near 2 f0, which the pair commutates into
  the outputs, is not counted. Only its low-frequency part is, through the
  tail current.
- The pump's noise is gated as white noise within a pulse. The idle branch,
  the buffer and the switching are not counted.
- The reference, the detector's gates, the divider, the clock driver and the
  supply add no noise here.

Results
-------

The figures below come from the blocks bench in the CI run of commit c6d8704
(``signoff run signoff/pll.toml``), on the schematic at each corner, with the
parameters that the bench fitted at that corner. Band, pump code and ``vctrl``
are those of the model's cold start at N = 20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, code, vctrl
     - Γrms (node, pair)
     - Γdc (node, pair)
     - qmax (fC)
     - Ring (ps)
     - Bias (ps)
     - Pump (ps)
     - Filter (ps)
     - Total (ps)
     - CPU (s)
   * - tt
     - 4, 7, 0.473 V
     - 0.549, 0.650
     - 0.167, 0.288
     - 61.8
     - 7.3
     - 6.1
     - 0.53
     - 0.71
     - 9.5
     - 189
   * - slow
     - 1, 11, 0.546 V
     - 0.496, 0.592
     - 0.165, 0.269
     - 43.9
     - 9.0
     - 5.7
     - 0.57
     - 0.73
     - 10.7
     - 194
   * - fast
     - 10, 6, 0.653 V
     - 0.566, 0.700
     - 0.162, 0.311
     - 92.8
     - 5.8
     - 5.4
     - 0.43
     - 0.57
     - 8.0
     - 196

The double kicks read 0.96, 1.03, 1.05 times twice the fitted sensitivity (tt, slow,
fast). The estimate meets the specification's 12 ps at every corner and misses
the 9 ps goal at tt and slow. The ring itself is now the largest source at
every corner. Of the tail's current noise over 300 kHz to 3 MHz, the v2i's tail
master ``xm9`` gives 57 % at tt, and the three ring tails about a fifth.

The blocks bench was run once more at tt after the model was separated from
the bench runs (``signoff sim signoff/pll.toml blocks --corner tt``, schematic,
commit d0cc509). It printed the figures of the last CI run: 9.50 ps in all,
7.19 ps from the ring, 6.15 ps from the bias, 0.53 ps from the pump and 0.71 ps
from the filter, at band 4, pump code 7. Its noise runs took 528 CPU seconds on
a machine shared with other runs, where CI had taken about 190.

.. figure:: plots/phase_noise.png

   Closed-loop phase noise by source at slow, the worst corner (band
   1, pump code 11, N = 20), from the same CI run. An estimate from
   schematic sensitivities and device noise, drawn by
   ``doc/plots/phase_noise.py`` from the run's ``phase_noise.txt``. The grey
   band is the integration range.
