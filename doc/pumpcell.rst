Drawn pump testbench
====================

The ``pumpcell`` testbench (``benches/pumpcell.sp``) holds the charge pump and
its unity-gain buffer, the cell ``chargepump``, without the rest of the loop. It
gives the figure of the specification's row ``pump_phase_error`` in
``signoff/chargepump.toml``, the static phase error of the drawn pump at every
pump code over the 0.35 to 0.85 V control window, with 6 mismatch samples at
every corner. With the layout key of ``chargepump`` set, signoff simulates the
extracted netlist of the drawn cell in this testbench; without it, the
schematic.

Circuit
-------

The pump's reference currents ``ipump`` and ``iota`` come from the bias block,
powered up through a kit tie cell, and its ``iofs`` output is loaded by a diode
of the size of the v2i's offset reference. The pump drives the loop filter
through a zero-volt probe, ``vprobe``, whose current integrates to the charge
that the pump draws from the filter. Every logic input comes through a kit cell.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Input
     - Drive
   * - ``up``, ``upb``, ``dn``, ``dnb``
     - Four PWL sources with 50 ps edges, each through 1 kΩ into its own
       ``sg13g2_buf_2``, with 3 fF of wire. The complements have sources of
       their own, so that each pair crosses through equal cells. At tt
       without mismatch a complement crosses 4 ps after its pulse's leading
       edge and 4 ps before its trailing edge.
   * - ``icp[3:0]``
     - Pulse sources through ``sg13g2_buf_1``, counting from code 0 to 15,
       one code every 320 ns.
   * - ``preset``, ``psel0``, ``psel1``
     - ``sg13g2_tielo``.
   * - ``vctrl``, ``vc1``
     - Transmission gates from a level source, driven by ``sg13g2_buf_4`` and
       ``sg13g2_inv_4``. They hold the filter at each level and are open
       while the pump is measured. The gates on ``vc1`` are four times wider,
       so that the 41 pF capacitor settles within the hold.

Pulse width
-----------

The pulses last as long as the detector's reset pulse at the same corner and
sample. The deck runs twice. The first run is a 3 ns transient of the detector
(``circuits/pfd.sp``) without the pump, with ``ref`` and ``fdiv`` aligned and
its outputs loaded by copies of the pump's steering gates (``sg13g2_nand2_2``
and ``sg13g2_nor2_2``). The time for which ``up`` and ``dn`` are both high, as
the detector run of ``benches/fit.py`` measures it, is printed as
``detector_reset_ps``, and ``alterparam`` sets the main run's pulse width to
it. The two runs are the two branches of one ``.if`` on the parameter
``detector``, so the main run holds no detector and the first holds no pump.

Timing
------

Each code lasts 320 ns in four segments of 80 ns. The code changes at the start
of the first segment, and the trim gates settle during it while the filter is
held at 0.35 V. Each of the other three segments holds the filter at its level
(0.35, 0.60 or 0.85 V) for its first 15 ns and then measures three reference
cycles of 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cycle of a level
     - Window
     - Pulses, 5 ns into the cycle
   * - 0
     - none
     - none, the filter is held
   * - 1
     - 20 to 39 ns
     - ``dn`` starts 150 ps before ``up``
   * - 2
     - 40 to 59 ns
     - ``up`` starts 150 ps before ``dn``
   * - 3
     - 60 to 79 ns
     - ``dn`` starts 150 ps before ``up``

Both pulses of a cycle end together, so the later one lasts the detector's
reset pulse and the earlier one 150 ps longer, as the detector makes them for
an fdiv that lags or leads by 150 ps. The cycles that hold the filter or let
the trim settle carry no pulse. Without them a run takes a third less time. In
a run of codes 0 and 1 at tt without mismatch, leaving them out moved no figure
by more than 0.2 ps.

Measurement
-----------

For each cycle, the deck integrates ``i(vprobe)`` over the window and measures
the widths of ``up`` and ``dn`` at the pump's inputs, at half the supply. The
lag of a cycle is the up width less the down width, which is the fdiv lag that
a detector would turn into these pulses. It prints, for each segment k, the
charge and the lag of the late cycle and the means of the two early ones
(``probe_charge_early_k``, ``probe_charge_late_k``, ``fdiv_lag_early_k``,
``fdiv_lag_late_k``). Averaging the two early cycles cancels a linear drift of
the filter over the segment.

``benches/post.py pumpcell`` reads these with ``measure/pump.py``, the reader
of the pump bench of the loop. The charge drawn from the filter falls with the
lag at the rate of the pump current, so the slope between the two lags is the
measured current and the lag of zero charge is the static phase error. The
figure therefore does not rest on the nominal current or on one cycle's
integral. A missing or garbled line, a slope outside 5 µA to 1 mA, or lags
less than 50 ps apart fail the run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``spe_max_ps``
     - Largest magnitude of the static phase error over the 48 segments (ps).
       The row ``pump_phase_error`` holds it to at most 150 ps.
   * - ``spe_C_MV``
     - Static phase error at code C and control voltage MV (mV), positive
       when the up pulse must be the longer one, that is with fdiv lagging
       ref in the loop (ps).
   * - ``icp_C_MV``
     - Pump current from the charge slope at the same point (µA).
   * - ``detector_reset_ps``
     - The detector's reset pulse, the width of the main run's pulses (ps).

The deck probes no node inside the cell, because under a planted layout fault
only the labelled ports of the extracted cell can be probed. It therefore
prints no idle error, and the buffer's tracking of ``vctrl`` is judged by the
pump bench of the loop.

Results
-------

On the extracted layout, ``signoff sim signoff/chargepump.toml pumpcell
--corner C`` for each corner, 6 mismatch samples each, gave ``spe_max_ps`` of
72.4 ps at tt (samples 62.9, 72.4, 21.3, 51.8, 55.1, 24.9), 44.3 ps at slow
(35.6, 44.3, 30.5, 38.3, 29.8, 36.1) and 52.7 ps at fast (46.6, 52.7, 16.0,
42.4, 37.7, 19.3). A sample took 4.9 CPU minutes at tt, because the extracted
cell holds each gate finger as a device of its own. The extracted netlist has
more devices than the schematic, so the same seed draws another mismatch, and
the samples do not pair one for one with those below.

The figures below come from the schematic, before the layout was drawn. The pump's schematic no longer carries estimated wire loads, since its
extraction will bring its own, so these runs hold none inside the cell. The
runs without mismatch are ``signoff sim signoff/chargepump.toml pumpcell
--corner C --samples 0``, one for each corner. The mismatch runs are one
``signoff sim signoff/chargepump.toml pumpcell --corner tt,slow,fast --samples
6 -j 1``, which ran the 18 samples one at a time in 30.6 CPU minutes.
The row ``pump_phase_error`` is met on the schematic, at worst 65.9 ps against
150 ps.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 22 14

   * - Corner
     - ``detector_reset_ps``, nominal (samples)
     - ``spe_max_ps`` without mismatch
     - ``spe_max_ps``, worst of 6 samples
     - ``spe_max_ps`` of samples 1 to 6
     - Minutes a run
   * - tt
     - 234.8 (220.1 to 237.6)
     - 40.0 (code 0, 0.85 V)
     - 65.9 (sample 3, code 0, 0.85 V)
     - 52.2, 28.6, 65.9, 42.1, 22.7, 58.1
     - 1.7 to 2.2
   * - slow
     - 339.2 (318.2 to 343.9)
     - 13.6 (code 15, 0.35 V)
     - 39.6 (sample 3, code 0, 0.85 V)
     - 25.4, 20.1, 39.6, 21.9, 26.4, 31.7
     - 1.2 to 1.5
   * - fast
     - 166.0 (155.3 to 168.1)
     - 31.7 (code 0, 0.85 V)
     - 50.4 (sample 3, code 0, 0.85 V)
     - 40.1, 23.8, 50.4, 32.5, 17.6, 44.9
     - 1.7 to 2.2

The minutes are the CPU time of a run without mismatch and the time between
consecutive samples of the mismatch run, whose runs were CPU-bound.

Without mismatch the error moves steadily with the control voltage. At tt and
fast it is largest at code 0 and 0.85 V (−40.0 and −31.7 ps) and falls towards
the high codes, and at 0.60 V it stays within 7 ps at every code. At slow it
stays within 14 ps everywhere. The measured current, the mean of the up and
down currents, is 10 to 15 % lower at 0.85 V than at 0.60 V.
