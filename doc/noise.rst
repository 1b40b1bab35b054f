Noise budget
============

The random jitter of the locked loop is an estimate from simulated
sensitivities and device noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so the jitter of a noiseless transient is
never taken as random jitter. ``benches/noise_runs.py`` makes the ngspice runs
at one corner through the corner's header and the cells' netlist, and
``model/noise.py`` turns them into closed-loop phase noise by source. The rms
jitter is integrated from 10 kHz to 25 MHz as
σt = √(2 ∫ L(f) df) / (2π f0), with L the single-sideband phase noise and f0
the locked oscillator frequency. The blocks bench calls ``noise_budget`` at
N = 20 with the band, pump code and control voltage of the model's cold start,
and prints ``model_rj_ps``.

Sources
-------

Ring
   One transient of the vco with its bias, at the lock band and control
   voltage, carries 30 node kicks of 0.1 fC from ground into ``op1`` and 30
   pair kicks of 0.1 fC from the first stage's tail into ``op1``, across the
   pair device whose drain ``op1`` is. The two kinds alternate five cycles
   apart, and each kind steps 1/30 of a cycle, so each walks once around the
   cycle. Four node kicks of twice the charge follow, a quarter cycle apart.
   A kick's phase shift is the excess of the three cycles that hold it and
   its response over a polynomial through the clean cycles. The shifts, scaled by qmax over the
   charge, give Γ(x) of each kind as a Fourier series of order 6, from which
   Γrms and Γdc follow. A least-squares slope of the double kicks' shifts
   against twice the fitted node Γ at their phases must lie between 0.8 and
   1.25, and the kick must stay under 1 % of qmax.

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

The budget writes two files into the run folder beside the decks and logs.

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

The figures below come from ``noise_budget`` run outside signoff at each
corner on the schematic, with the corner's header and the nine cells'
netlist, and with the typed parameters of ``tests/cases/model_<corner>.params``
in place of a fit. Band, pump code and ``vctrl`` are the lock point of the
first loop, with the code from the trim law. Each corner was run as
``python3 benches/noise_runs.py tests/cases/model_tt.params --band 4 --icp 3
--vctrl 0.502`` (tt shown) with the ``SIGNOFF_`` variables set by hand. The
blocks bench has not yet run the budget in CI.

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
     - 4, 3, 0.502 V
     - 0.549, 0.676
     - 0.188, 0.315
     - 61.7
     - 7.8
     - 17.1
     - 0.58
     - 0.71
     - 18.8
     - 151
   * - slow
     - 1, 6, 0.520 V
     - 0.479, 0.606
     - 0.160, 0.282
     - 43.9
     - 8.7
     - 15.6
     - 0.60
     - 0.70
     - 17.9
     - 181
   * - fast
     - 9, 2, 0.542 V
     - 0.563, 0.689
     - 0.174, 0.311
     - 87.6
     - 6.0
     - 16.4
     - 0.52
     - 0.63
     - 17.5
     - 176

The double kicks read 1.02, 1.14 and 1.06 times twice a node kick (tt,
slow, fast). The estimate misses the specification's 12 ps at every corner,
and the bias path through the tail is the largest source at each of them.
Over 300 kHz to 3 MHz about 93 % of the tail's current noise comes from three
v2i devices, the tail master ``xm9`` (33 %) and the summing mirror ``xm8`` and
``xm7`` (31 % and 29 % at tt), and 76 % is their flicker noise. All three are
0.26 µm long and sit after the offset low-pass. The filter's zero near
320 kHz lets this noise through from about 100 kHz to 10 MHz.

.. figure:: plots/phase_noise.png

   Closed-loop phase noise by source at tt, the worst corner (band 4, pump
   code 3, N = 20, 1.0 GHz). An estimate from schematic sensitivities and
   device noise, drawn by ``doc/plots/phase_noise.py`` from the run's
   ``phase_noise.txt``. The grey band is the integration range.
