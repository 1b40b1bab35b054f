Datasheet
=========

kappa-fabric is an integer-N charge-pump PLL in IHP SG13G2 on sg13_lv devices.
It multiplies a 50 MHz reference by N = 16 to 20 and gives the clock tree of a
switch ASIC's on-chip network 800 MHz to 1.0 GHz in 50 MHz steps, with a loop
bandwidth of 2 MHz. Every analog block is a hand-written SPICE subcircuit, and
the control logic ``pll_ctrl`` is SystemVerilog on the reference clock.

The charge pump is current-steering. Its up and down currents always flow,
either into the loop filter or into an idle branch, and a single-stage OTA in
unity gain holds the idle branch at the control voltage, so switching moves no
charge-sharing step onto the filter. The oscillator is a three-stage
differential ring whose tail current comes from a V-to-I converter, banded by a
4-bit switched-capacitor bank. The logic picks the band, measures the ring's
gain at two preset control voltages and trims the pump current, so that the
bandwidth stays near 2 MHz over bands, ratios and corners. The pump's unit
current is a fraction of the supply across an rppd resistor of the filter
resistor's width, which makes Icp·R follow the supply alone.

Block diagram
-------------

::

    ref ──►┌─────┐ up/dn ┌────────────┐ vctrl ┌────────┐ itail ┌──────────┐  ┌─────┐  ┌────────┐
           │ pfd ├──────►│ chargepump ├──┬───►│  v2i   ├──────►│ 3 x ring ├─►│ d2c ├─►│ clkdrv ├─► clk_out
    fdiv ─►└─────┘       │ + buffer   │  │    └────────┘       │  stage   │  └──┬──┘  └────────┘
     ▲                   └─────▲──────┘ ┌┴──────────┐          └────▲─────┘     │
     │            icp[3:0]     │        │loopfilter │      band[3:0]│           │
     │  ┌─────────┐            │        └───────────┘               │           │
     └──┤ divider │◄───────────┼────────────────────────────────────┼───────────┘
        │ 4 x 2/3 │◄── p[3:0]  │            ┌────────────────┐      │
        └─┬────┬──┘            └────────────┤    pll_ctrl    ├──────┘
          │    └── fdiv ──────────────────► │ (SystemVerilog)├── APB, lock
          └─────── fvco/8 (calibration) ──► └────────────────┘
                      bias ──► every block

Operating conditions
--------------------

.. csv-table::
   :header: "Parameter", "Value"
   :widths: 40 60

   "Supply ``vdd``", "1.2 V ±5 % (1.14 to 1.26 V)"
   "Temperature", "−40 to 125 °C"
   "Reference", "50 MHz"
   "Ratio N", "16 to 20"
   "Output frequency", "800 MHz to 1.0 GHz in 50 MHz steps"
   "Loop bandwidth", "2 MHz after trim"
   "Control window", "0.35 to 0.85 V; the band search accepts 7·vdd/24 to 17·vdd/24"

The figures below are given at three corners of process, supply and
temperature. Passives follow the process.

.. csv-table::
   :header: "Corner", "Process", "Supply", "Temperature", "Passives"
   :widths: 16 16 16 20 32

   "tt", "tt", "1.20 V", "27 °C", "typical"
   "slow", "ss", "1.14 V", "125 °C", "wcs"
   "fast", "ff", "1.26 V", "−40 °C", "bcs"

Ports
-----

The analog top cell is ``pll`` in ``circuits/pll.sp``. Its control inputs are
driven by flip-flops of ``pll_ctrl``, whose own ports are listed in
``doc/registers.rst``. Digital levels are CMOS between ``vss`` and ``vdd``.

.. csv-table::
   :header: "Port", "Direction", "Connects to", "Function and level"
   :widths: 18 10 18 54

   "``vdd``, ``vss``", "supply", "", "1.2 V ±5 % and ground"
   "``ref``", "input", "system", "50 MHz reference clock"
   "``pd``", "input", "``pd``", "Bias power-down, high to power down"
   "``byp``", "input", "``byp``", "Bypass of the v2i offset low-pass, high while the bias starts"
   "``b0`` to ``b3``", "input", "``band[3:0]``", "Band code, 0 is the fastest band and 15 the slowest"
   "``icp0`` to ``icp3``", "input", "``icp[3:0]``", "Pump current trim code"
   "``p0`` to ``p3``", "input", "``p[3:0]``", "Ratio code, N = 16 + p"
   "``en``", "input", "``pfd_en``", "Detector enable. Low holds both detector flops in reset and opens the loop."
   "``preset``", "input", "``preset``", "Filter preset. High turns the pump's output switches off and lets the buffer drive ``vctrl`` to a ladder tap."
   "``psel0``, ``psel1``", "input", "``preset_sel[1:0]``", "Ladder tap 0, 1 or 2 (vdd/3, vdd/2, 2vdd/3)"
   "``clk_out``", "output", "clock tree", "800 MHz to 1.0 GHz, rail to rail, into an ``sg13g2_buf_16`` input and 100 fF of wire"
   "``fdiv``", "output", "``fdiv``", "Divider output, fvco/N"
   "``fcal``", "output", "``fcal``", "Divider's third cell, fvco/8 with ``p = 0``, counted during calibration"
   "``vctrl``", "analog", "", "Control voltage, 0.35 to 0.85 V in lock. Any load on it adds to the filter's C2 (1.05 pF)."

Registers
---------

``pll_ctrl`` holds the APB register block below. Addresses are byte addresses.
Writes to a read-only or unused address are ignored without an error, and
unused addresses read as zero. ``doc/registers.rst`` gives the fields, the
sequencer and the logic's parameters in full.

.. csv-table::
   :header: "Address", "Name", "Access", "Reset", "Fields"
   :widths: 10 16 14 8 52

   "0x00", "RATIO", "read/write", "20", "[4:0] N, 16 to 20. Any other value gets PSLVERR and is not taken."
   "0x04", "CONTROL", "read/write", "0", "[0] enable, [1] auto_relock, [2] cal_start (pulse, reads 0)"
   "0x08", "STATUS", "read-only", "0", "[0] lock, [1] cal_error, [2] cal_done"
   "0x0C", "BAND", "read-only", "0", "[3:0] chosen band"
   "0x10", "ICP", "read-only", "0", "[3:0] chosen pump code"
   "0x14", "COUNT_LOW", "read-only", "0", "[11:0] fcal count over 128 cycles at tap 0"
   "0x18", "COUNT_HIGH", "read-only", "0", "[11:0] fcal count over 128 cycles at tap 2"
   "0x1C", "COUNT_BAND", "read-only", "0", "[11:0] last fcal count of the band search, over 32 cycles, or 64 when that trial was extended"

Start-up and programming
------------------------

In reset and while enable is low the bias is powered down, the filter is held
at tap 1, the detector is disabled and ``lock`` is low. Every output of the
logic is known from the assertion of ``rst_n``. Setting enable runs the
sequence below with the logic's default parameters.

.. csv-table::
   :header: "Step", "Action", "Time"
   :widths: 16 64 20

   "Bias", "``pd`` falls, and ``byp`` falls 64 cycles later.", "1.28 µs"
   "Band search", "Four binary steps at tap 1, each a 32-cycle count of ``fcal``, ending on the band nearest the target.", "3.04 µs"
   "Kvco", "128-cycle counts at tap 0 and tap 2 (COUNT_LOW, COUNT_HIGH).", "5.28 µs"
   "Check", "The target 16N must lie within the counts' span, widened by an eighth on each side. Otherwise the band is stepped once and the counts are repeated.", "0 or 5.3 µs"
   "Trim", "ICP from N over the count difference.", "up to 0.5 µs"
   "Close", "Tap 1 for 100 cycles. Then ``preset`` falls, ``p`` is set to N − 16 and the detector is enabled.", "2.0 µs"
   "Lock", "``lock`` rises after four 32-cycle windows of exactly 32 ``fdiv`` edges.", "2.56 µs"

A cold start takes about 14.5 µs from enable to ``lock``, 15.1 µs when the
first window after the close is not exact, and 19.8 µs when the check steps a
band. Each band-search trial whose count lies within one count of its threshold
is counted over 64 cycles and adds 0.64 µs. ``cal_error`` is set and the loop stays open when a count is zero, the
counts do not rise with the tap, the check fails after its band step, or
that step would leave the band range.

Software starts the PLL as ``pll_cold_start()`` of ``sw/pll_driver.c`` does
(``doc/bringup.rst``):

#. Write CONTROL = 0, then RATIO = N, then CONTROL = enable | auto_relock.
#. Wait 66 reference cycles. ``cal_error`` of an earlier failed calibration is
   kept through the bias wait and clears only when the band search starts, 65
   cycles after enable.
#. Read STATUS every 32 cycles, up to 40 times, until ``lock`` or
   ``cal_error`` is read high.

A new ratio is set by writing RATIO while enabled. The write starts a new
calibration from the band search with the bias left on, and ``lock`` falls on
the next cycle, so STATUS must not be read at once. A write of cal_start, or a
loss of lock with auto_relock set, also recalibrates. CONTROL = 0 powers the
PLL down.

Results
-------

Every figure in the table comes from ``signoff run signoff/pll.toml`` in the CI
run of commit 05812bd, and the CI run of commit 8b6511b repeated each within
10 %. The transistor figures are from the schematic with estimated wire loads
in the pump. The model figures come from ``pll_analog`` and ``pll_ctrl`` with
the parameters that the blocks bench fitted at that corner.

.. csv-table::
   :header: "Row", "Limit", "tt", "slow", "fast", "Bench", "Source"
   :widths: 22 12 10 10 10 20 16

   "Lowest frequency of the band set", "at most 800 MHz", "512 MHz", "366 MHz", "719 MHz", "ring", "schematic"
   "Highest frequency of the band set", "at least 1000 MHz", "1598 MHz", "1203 MHz", "2098 MHz", "ring", "schematic"
   "Least overlap of adjacent bands", "at least 10 %", "27.8 %", "15.6 %", "35.1 %", "ring", "schematic"
   "Tuning over 0.35 to 0.85 V", "none (plan 12 to 16 %)", "13.9 to 15.9 %", "12.8 to 14.4 %", "13.9 to 16.4 %", "ring", "schematic"
   "v2i pole", "none (plan at least 150 MHz)", "443 MHz", "353 MHz", "549 MHz", "ring", "schematic"
   "Bandwidth after trim, N = 16 to 20", "1.5 to 2.5 MHz", "2.05 to 2.18 MHz", "1.93 to 2.22 MHz", "2.03 to 2.18 MHz", "blocks, model after the fit", "model"
   "Phase margin, N = 16 to 20", "at least 55°", "62.3°", "61.1°", "62.5°", "blocks, model after the fit", "model"
   "Cold start to lock, N = 16 to 20", "at most 20 µs", "15.18 µs", "15.24 µs", "15.16 µs", "blocks, cold start with ``pll_ctrl``", "model"
   "Random jitter, 10 kHz to 25 MHz, N = 20", "at most 12 ps", "9.5 ps", "10.7 ps", "7.9 ps", "blocks, noise budget", "model (estimate)"
   "Reference spur, worst band and code", "at most −35 dBc", "−60.7 dBc", "−61.2 dBc", "−57.3 dBc", "spur", "schematic"
   "Static phase error, 6 mismatch samples", "at most 150 ps", "67.3 ps", "65.7 ps", "35.4 ps", "pump", "schematic"
   "Idle branch error, 6 mismatch samples", "at most 15 mV", "2.59 mV", "4.47 mV", "2.38 mV", "pump", "schematic"
   "Hold after a 1 ns step, N = 20", "at least 20 cycles", "54 cycles", "53 cycles", "57 cycles", "loop, settling run", "schematic"
   "Count error over ten cycles", "0", "0", "0", "0", "loop, ten cycles on transistors", "schematic"
   "Corrections of the wrong sign", "0", "0", "0", "0", "loop, ten cycles on transistors", "schematic"
   "Supply power in lock at 1.0 GHz", "at most 14 mW at tt", "4.03 mW", "3.40 mW", "5.26 mW", "loop, ten cycles on transistors", "schematic"
   "Model against transistors, five cycles after the step", "at most 20 %", "0.57 %", "1.59 %", "2.53 %", "loop, model on the transistor step", "model and schematic"
   "Logic bench failures", "0", "0", "no corner", "no corner", "logic, RTL around the model", "model"
   "Unknown outputs after reset", "0", "0", "no corner", "no corner", "reset, RTL in Icarus", "RTL"
   "Band held from −40 to 125 °C and back, margin", "at least 0 mV", "no row", "95.5 mV", "128.2 mV", "temperature", "schematic"
   "Tail current from 1.3 µs after ``pd`` falls, deviation", "at most 1 %", "0.02 %", "0.01 %", "0.04 %", "bypass", "schematic"

Figures of benches that hold the pump are from the schematic run named above; the extracted pump's figures replace them once its CI run is recorded.

The settling run of the loop bench has a behavioural oscillator and divider
fitted at its corner, and the ten cycles run every block on transistors from
lock. The random jitter is an estimate from simulated sensitivities and device
noise, not from a noisy transient. The pump code chosen by the logic lies
between 6 and 11 over the corners and ratios. The whole 2 µs loop on
transistors (``make loop-full``) has not been run on this version of the
circuits.

.. figure:: plots/tuning_curves.png

   Ring frequency against ``vctrl`` for the 16 bands at 0.35, 0.60 and 0.85 V,
   from the ring bench at tt, slow and fast in the CI run of commit 8e7d0a4 on
   the schematic. The run's ring figures equal those of the table. Drawn by
   ``doc/plots/tuning_curves.py`` from the runs' ``run.log``. The grey band is
   the output range of 800 MHz to 1.0 GHz.

.. figure:: plots/lock_transient.png

   Loop bench at tt on the schematic: the settling run's control voltage and
   detector phase error after a 1 ns step at N = 20, and the ten transistor
   cycles against the model on the same step. Drawn by
   ``doc/plots/lock_transient.py`` from the loop bench's run folder. The plot
   dates from commit 9f7e45b and was not redrawn from the CI run of the table.

Stretch goals
-------------

The two stretch rows are printed and gate nothing.

Random jitter at most 9 ps is met at fast (7.9 ps) and missed at tt (9.5 ps)
and slow (10.7 ps), by the model estimate in the CI run of commit 05812bd. The
ring is the largest source at every corner.

.. csv-table::
   :header: "Jitter at N = 20 by source", "tt", "slow", "fast"
   :widths: 40 20 20 20

   "Ring", "7.2 ps", "9.1 ps", "5.7 ps"
   "Bias through the tail", "6.1 ps", "5.7 ps", "5.4 ps"
   "Pump", "0.53 ps", "0.57 ps", "0.44 ps"
   "Filter", "0.71 ps", "0.73 ps", "0.58 ps"
   "Total", "9.5 ps", "10.7 ps", "7.9 ps"

.. figure:: plots/phase_noise.png

   Closed-loop phase noise by source at slow, the worst corner (band 1, pump
   code 11, N = 20), from the blocks bench in the CI run of commit c6d8704. An
   estimate from schematic sensitivities and device noise (model), drawn by
   ``doc/plots/phase_noise.py`` from the run's ``phase_noise.txt``. The grey
   band is the integration range.

The duty cycle at the clock-tree input meets 50 ±3 % at every corner with
mismatch. ``signoff sim -j 1 signoff/pll.toml clock --corner C --samples 6``
on the schematic gave the largest distances from 50 % below
(``doc/clock.rst``). These figures come from those runs, not from a CI run.

.. csv-table::
   :header: "Figure, 6 samples", "Goal", "tt", "slow", "fast", "Source"
   :widths: 30 14 14 14 14 14

   "Duty error at ``clk_out``", "at most 3 %", "1.01 to 1.97 %", "0.82 to 2.08 %", "0.71 to 1.68 %", "schematic"

Supply pushing
--------------

The plan review estimates the ring's supply pushing at about 1.3 GHz/V at tt,
four times its control gain, and the ring bench has not yet been run at two
supplies to measure it. No row of the specification covers it, and a regulator
for the oscillator is the first step beyond the specification.

Logic
-----

The logic went through the PDK's stock OpenROAD flow in one run of
``flow/run.sh build/flow`` on the working tree of commit 8e7d0a4
(``doc/flow.rst``). The figures are from the routed layout with extracted
parasitics, at the flow's two Liberty corners with a 5 % derate.

.. csv-table::
   :header: "Figure", "Limit", "slow_1p08V_125C", "fast_1p32V_m40C"
   :widths: 40 20 20 20

   "Worst setup slack", "at least 0 ns", "1.170 ns", "2.583 ns"
   "Worst hold slack", "at least 0 ns", "0.160 ns", "0.038 ns"
   "Violations after detailed routing", "0", "0", ""
   "Derate, early and late", "at least 5 %", "5.00 %", "5.00 %"

The layout holds 3306 cells besides the filler, 43,834 µm² on a core of
83,012 µm² (53 %).

The bring-up code was run against the model by ``sw/run.sh
tests/cases/model_tt.params`` in Verilator (``doc/bringup.rst``), on the tt file as it then stood, which held typed
estimates, and printed ``failures = 0``. It has not been rerun since the file
was replaced by the blocks bench's fit. The wait is the driver's count of
waited cycles up to the poll that read ``lock``.

.. csv-table::
   :header: "Step", "Wait", "Band", "ICP", "COUNT_LOW", "COUNT_HIGH"
   :widths: 20 16 12 12 20 20

   "Cold start at N = 16", "14.76 µs", "8", "7", "237", "270"
   "Ratio to 20", "13.44 µs", "4", "6", "311", "353"
   "Ratio back to 16", "13.44 µs", "8", "7", "237", "269"

On ``tests/cases/bringup_short_bands.params``, in which band 0 reaches only
0.95 GHz at 0.85 V, the same program printed ``failures = 4``. N = 20 ended in
``PLL_CAL_ERROR`` with the loop open, which accounts for the four failed
checks, and the cold start and the return to N = 16 locked on band 1 with
ICP 8.

Charge pump layout
------------------

The pump and its unity-gain buffer are the one drawn block
(``doc/layout.rst``). They are drawn by ``layout/chargepump.py`` with the PDK's
PCells and standard cells into ``build/gds/chargepump.gds``, which is never
committed. The block is 175.8 µm × 116.2 µm (20,428 µm², as signoff reports
it) and uses Metal1 to Metal5, with TopMetal1 to the top plate of the 2 pF
decap on ``idle``.

In the CI run of commit 7e1a4bd, ``signoff run signoff/chargepump.toml`` ended
SIGNOFF PASS on this layout with DRC, LVS and extraction passed, and
``pump_phase_error`` met with 6 samples at tt (44.4 to 93.4 ps on the
extraction).

.. figure:: plots/chargepump_layout.png

   The drawn pump and buffer with the PDK's layer colours, the layout of the CI
   run of commit 7e1a4bd. Drawn by ``doc/plots/chargepump_layout.py`` from
   ``build/gds/chargepump.gds``.
