Real-number model of the analog blocks
======================================

``pll_analog`` (``model/pll_analog.sv``) is an event-driven SystemVerilog model
of the analog part of the PLL, with the ports of ``circuits/pll.sp``. It runs in
Verilator 5.046 (``--binary --timing``) and in Icarus 13 (``iverilog -g2012``)
at a time precision of 1 fs, and gives the same edge times in both. Each block
is one module in its own file, and the parameters of a corner are read at run
time from a text file, so one build serves every corner. The model has no
noise and no supply dependence beyond what the parameter file holds.

Between events the pump current is constant, so the filter's state equations
have a closed-form solution. The filter publishes the control voltage as
``c0 + slope·t + decay·exp(−t/tau)`` after every event, and the oscillator
integrates its phase through the v2i pole in closed form along that
trajectory. Each oscillator edge is found by solving for the time at which
the phase reaches the next half cycle, so the edges are exact while the
frequency changes between them. A fixed-step integration of the same equations
(fourth-order Runge-Kutta at 0.02 ps, in numpy) over three reference cycles
after a 1 ns step at tt (band 4, code 3, with a breakpoint of the table
crossed) gave divider edges within 4 fs of the model's.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Use
   * - ``ref_clk``
     - input
     - Reference, 50 MHz.
   * - ``pd``, ``byp``
     - input
     - Bias power-down, v2i filter bypass.
   * - ``band[3:0]``, ``icp[3:0]``, ``p[3:0]``
     - input
     - Band, pump trim code and ratio code (N = 16 + p).
   * - ``en``, ``preset``, ``psel[1:0]``
     - input
     - Detector enable, filter preset and ladder tap.
   * - ``fvco``, ``fdiv``, ``fcal``
     - output
     - Oscillator, divider output and third-cell output.
   * - ``vctrl``
     - output real
     - Control voltage, updated at every event and every 1 ns.
   * - ``fvco_scale``
     - input real
     - Verification input, 1.0 in normal use. Multiplies the oscillator frequency.
   * - ``bias_dead``
     - input
     - Verification input. While high the bias stays at zero and the oscillator stops.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Module
     - File
     - Behaviour
   * - ``pll_bias``
     - ``bias.sv``
     - The bias comes up ``bias_start_s`` after ``pd`` falls (the time to 1 %
       settling) and drops at once when ``pd`` rises or ``bias_dead`` is high.
       It is modelled as a step, so the pump and oscillator are off until then.
       The circuit's ring is not. It runs from the v2i's offset current while
       the bias is down.
   * - ``pll_pfd``
     - ``pfd.sv``
     - NAND-reset detector. ``up`` is set on a rising ``ref_clk`` edge and
       ``dn`` on a rising ``fdiv`` edge; both clear ``pfd_reset_s`` after the
       later one. An edge that arrives while the flops are held in reset is
       lost. The outputs reach the pump ``pfd_delay_s`` after the flops.
       ``en`` low holds both off.
   * - ``pll_chargepump``
     - ``chargepump.sv``
     - ``icp_up_<code>`` into the filter while ``up`` is high and
       ``icp_dn_<code>`` out of it while ``dn`` is high. The pump is parked
       while ``preset`` is high and while the bias is down.
   * - ``pll_loopfilter``
     - ``loopfilter.sv``
     - Series ``filter_r`` and ``filter_c1`` with shunt ``filter_c2``;
       ``vctrl`` is the C2 node. While ``preset`` is high, ``vctrl`` settles to
       ``preset_v<psel>`` with ``preset_tau_s`` and C1 follows through R. When
       the pump drives ``vctrl`` into a rail, ``vctrl`` is held there while the
       pump pushes into it harder than C1 draws through R, which stands in for
       the pump's loss of headroom.
   * - ``pll_vco``
     - ``vco.sv``
     - v2i and ring. The static frequency is ``f_<band>_<mV>`` interpolated
       linearly in ``vctrl``, extended linearly below 0.35 V and above 0.85 V
       and clipped at zero, times ``fvco_scale``. The running frequency
       follows it through one pole at ``v2i_pole_hz``. The ring starts from
       zero frequency when the bias comes up. ``byp`` has no effect in the model.
   * - ``pll_divider``
     - ``divider.sv``
     - ``fdiv`` rises on every (16 + p)-th oscillator edge, ``div_delay_s``
       later. ``fcal`` rises every 8 oscillator edges, ``cal_delay_s`` later,
       except that one output cycle holds 2 + p[3] of its periods and the last
       of them is stretched by p[2:0] edges, as in the 2/3 chain. It is
       therefore fvco/8 only with p = 0.

Parameters
----------

The file named by ``+params=FILE`` holds one ``name = value`` per line in SI
units. Blank lines and lines starting with ``#`` are skipped. An unknown or
repeated name, a missing name, a value that is not a plain decimal or exponent
number, or a value out of range stops the model with ``$fatal`` and a message
naming the line.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Name
     - Unit
     - Meaning
   * - ``vdd``
     - V
     - Supply, the upper limit of ``vctrl``.
   * - ``bias_start_s``
     - s
     - ``pd`` fall to bias within 1 %.
   * - ``pfd_reset_s``
     - s
     - Time that ``up`` and ``dn`` are both high.
   * - ``pfd_delay_s``
     - s
     - Reference edge to pump switching.
   * - ``icp_up_C``, ``icp_dn_C`` (C = 0 to 15)
     - A
     - Pump currents at 0.60 V.
   * - ``filter_r``, ``filter_c1``, ``filter_c2``
     - Ω, F
     - Loop filter, with the ``vctrl`` wiring inside C2.
   * - ``preset_v0`` to ``preset_v2``
     - V
     - Ladder taps for ``psel`` 0, 1 and 2.
   * - ``preset_tau_s``
     - s
     - Settling time constant of ``vctrl`` while ``preset`` is high.
   * - ``f_B_MV`` (B = 0 to 15, MV = 350, 475, 600, 725, 850)
     - Hz
     - Oscillator frequency of band B at MV millivolts.
   * - ``v2i_pole_hz``
     - Hz
     - Pole between ``vctrl`` and the ring frequency.
   * - ``div_delay_s``, ``cal_delay_s``
     - s
     - Oscillator edge to ``fdiv`` and to ``fcal`` edge.

``benches/fit.py`` writes this file from block simulations at a corner
(``model.params`` in the blocks bench's run folder).
``tests/cases/model_tt.params``, ``model_slow.params`` and ``model_fast.params``
are such fits, copied from blocks bench runs at the three corners. The first
line of each names the command, the commit and the corner of its run.

Assertions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Where
     - Check
   * - ``pll_loopfilter``
     - ``vctrl`` stays within 0 and ``vdd`` (1 µV tolerance), at every event
       and every 1 ns; ``preset`` high needs ``psel`` 0 to 2.
   * - ``pll_analog``
     - No control input is unknown once ``pd`` has fallen. Verilator is
       two-state, so this check acts in Icarus only.
   * - ``pll_vco``
     - ``fvco_scale`` is not negative.
   * - ``cold_tb``
     - While ``lock`` is high, the ``fdiv`` edge lies within 500 ps of every
       reference edge.

A failed assertion ends the run with ``$fatal`` and a non-zero exit in both
simulators.

Running
-------

``model/run.py`` builds a testbench top with the model, once for each run
folder and simulator (``model_build/<simulator>/<top>`` in the folder, rebuilt
when a source or the command changes), runs it with plusargs and reads its
``name = value`` lines. A failed build or run, a line that is not a figure, a
value that is not a finite number or a missing figure raises ``ModelError``.
``cpu_seconds()`` gives the CPU time of the builds and runs made so far.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Result
   * - ``cold_start(folder, params_file, ratio, simulator="verilator")``
     - ``model/cold_tb.sv``: ``pll_ctrl`` and ``pll_analog`` from reset with
       ``pd`` high. RATIO and CONTROL (enable and auto_relock) are written over
       APB, and the run goes on to lock or 40 µs after the enable, then 2 µs
       more. Returns ``lock_s`` (enable write to lock, bias start-up included,
       ``inf`` without lock), ``band``, ``icp``, ``vctrl`` at lock,
       ``cal_error``, ``held`` (lock still high 2 µs later) and ``cpu_s``.
   * - ``step_response(folder, params_file, ratio, band, icp, vctrl, step_s, cycles, simulator="verilator")``
     - ``model/step_tb.sv``: the loop without ``pll_ctrl``, codes held, bias
       up, both capacitors at ``vctrl`` and the ring at its static frequency
       there. The first reference edge comes ``step_s`` before the divider
       edge (positive: ``fdiv`` lags), and the detector is enabled 3 ns before
       the earlier of the two. Returns rows of (reference edge time, ``fdiv``
       edge minus reference edge) for ``cycles`` reference cycles.

``vctrl`` should be the lock voltage of ``band`` at the ratio, because the
reference runs at exactly 50 MHz. With the tt file, a Verilator build
takes about 25 s of CPU for each top and an Icarus build well under 1 s. A
cold start then runs in 0.13 s in Verilator and 2 to 2.7 s in Icarus, and a
10-cycle step response in 5 ms and 60 ms.

Cold start on the fitted corners
--------------------------------

The figures below come from the model (``cold_start`` in Verilator, with
``pll_ctrl`` at its default trim gain of 29.10, with the shared shift-add) on
the three committed parameter files, the fits of the blocks bench runs of
commit e44841d, run on uncommitted work on commit 8157970. Over ratios 16 to
20 they gave a bandwidth of 1.899 to 2.124 MHz and a phase margin of at least
61.4° (``model/loopgain.py``), and cold starts of at most 14.84 µs. Against
the gain of 28.87 before, only tt at N = 16 changed, from code 7 at
1.929 MHz to code 8.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 8 8 12 14 12

   * - Corner
     - N
     - Lock (µs)
     - Band
     - icp
     - vctrl (V)
     - Bandwidth (MHz)
     - PM (°)
   * - tt
     - 16
     - 14.84
     - 8
     - 8
     - 0.622
     - 2.050
     - 62.8
   * - tt
     - 17
     - 14.20
     - 7
     - 7
     - 0.630
     - 1.927
     - 63.4
   * - tt
     - 18
     - 14.20
     - 6
     - 7
     - 0.597
     - 2.056
     - 62.8
   * - tt
     - 19
     - 14.84
     - 5
     - 7
     - 0.552
     - 2.028
     - 62.9
   * - tt
     - 20
     - 14.84
     - 4
     - 7
     - 0.474
     - 2.105
     - 62.5
   * - slow
     - 16
     - 14.84
     - 3
     - 9
     - 0.452
     - 2.108
     - 61.6
   * - slow
     - 17
     - 14.84
     - 3
     - 10
     - 0.659
     - 1.899
     - 62.9
   * - slow
     - 18
     - 14.20
     - 2
     - 9
     - 0.522
     - 1.970
     - 62.5
   * - slow
     - 19
     - 14.84
     - 2
     - 11
     - 0.718
     - 1.931
     - 62.7
   * - slow
     - 20
     - 14.20
     - 1
     - 11
     - 0.546
     - 2.124
     - 61.5
   * - fast
     - 16
     - 14.84
     - 15
     - 6
     - 0.668
     - 2.040
     - 62.8
   * - fast
     - 17
     - 14.84
     - 13
     - 5
     - 0.591
     - 1.998
     - 62.9
   * - fast
     - 18
     - 14.84
     - 12
     - 6
     - 0.623
     - 2.054
     - 62.7
   * - fast
     - 19
     - 14.84
     - 11
     - 6
     - 0.652
     - 2.028
     - 62.8
   * - fast
     - 20
     - 14.20
     - 10
     - 6
     - 0.653
     - 2.028
     - 62.8

Simulator traps
---------------

- In Verilator 5.046 a product of ``$realtime`` comes out in whole time units
  (``$realtime * 1e-9`` gives 1e-9 at 1.25 ns), so ``$realtime`` is copied into
  a real variable before any arithmetic.
- In Icarus 13 ``$isunknown`` of a concatenation reads known values as
  unknown, so the control inputs are gathered into one vector first.
- Icarus 13 shares the automatic variables of a task between the processes
  that the task forks, so every pending wake is a ``fork``/``join_any`` with a
  ``disable fork`` in one process, never a forked timer per call.
