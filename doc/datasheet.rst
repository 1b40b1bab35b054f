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
   "Control window", "0.35 to 0.85 V, and 7·vdd/24 to 17·vdd/24 as the band search accepts it"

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
at tap 1, the detector is disabled and ``lock`` is low. The ring keeps running
from the v2i's offset current, so ``clk_out`` keeps toggling, unlocked. Every
output of the logic is known from the assertion of ``rst_n``. Setting enable
runs the sequence below with the logic's default parameters.

.. csv-table::
   :header: "Step", "Action", "Time"
   :widths: 16 64 20

   "Bias", "``pd`` falls, and ``byp`` falls 64 cycles later.", "1.28 µs"
   "Band search", "Four binary steps at tap 1, each a 32-cycle count of ``fcal``, ending on the band nearest the target.", "3.04 to 5.6 µs"
   "Kvco", "128-cycle counts at tap 0 and tap 2 (COUNT_LOW, COUNT_HIGH).", "5.28 µs"
   "Check", "The target 16N must lie within the counts' span, widened by an eighth on each side. Otherwise the band is stepped once, and the step is kept when the counts scaled by the bank's ratio hold the target.", "0.02 or 0.04 µs"
   "Close", "Tap 1 for 100 cycles, with ICP trimmed from N over the count difference in the first 24. Then ``preset`` falls, ``p`` is set to N − 16 and the detector is enabled.", "2.0 µs"
   "Lock", "``lock`` rises after four 32-cycle windows of exactly 32 ``fdiv`` edges.", "2.56 µs"

A cold start takes 14.2 µs from enable to ``lock`` when no trial is extended,
no band is stepped and the first lock window is exact. Each band-search trial
whose count lies within one count of its threshold is counted over 64 cycles
and adds 0.64 µs, a band step adds 0.02 µs and an inexact first lock window
0.64 µs, so the longest path takes 871 cycles, 17.42 µs (``doc/registers.rst``,
Cycle budget). ``cal_error`` is set and the loop stays open when a count is
zero, the counts do not rise with the tap, the check fails after its band step,
that step would leave the band range, or ``lock`` does not rise within 16
windows of the loop closing.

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
loss of lock with auto_relock set, also recalibrates, and so does a write of
auto_relock while the loop is unlocked after a loss. CONTROL = 0 powers the
bias down and opens the loop. The ring keeps running from the v2i's offset
current, so ``clk_out`` keeps toggling, unlocked.

Results
-------

The figures below come from ``signoff run signoff/pll.toml`` in the CI run of
commit a885010 on a clean clone, which ended SIGNOFF PASS for both
configurations (45 of 45 rows). That commit brought the shared shift-add of
the step check and the trim, the trim gain of 7450 and the block fit's filter
band of 5 MHz, so the model rows and the logic's area and timing moved against
the CI run of 3271884, while the benches that run no control logic and no
block fit repeated their figures. The logic suites, the model's cold starts
and the bring-up ran in Verilator, the reset test in Icarus. In that run the pump, spur, blocks and loop benches simulated the extracted pump and
buffer (Magic, capacitance only) with every other block from its schematic,
which the Source column gives as "extracted pump". The ring, temperature,
bypass and bias benches hold no pump and simulate schematics only. The model
figures come from ``pll_analog`` and ``pll_ctrl`` with the parameters that the
blocks bench fitted at that corner from its own block runs, which hold the
extracted pump.

.. csv-table::
   :header: "Row", "Limit", "tt", "slow", "fast", "Bench and run", "Source"
   :widths: 22 12 11 11 11 19 14

   "Lowest frequency of the band set", "at most 800 MHz", "511 MHz", "366 MHz", "719 MHz", "ring", "schematic"
   "Highest frequency of the band set", "at least 1000 MHz", "1599 MHz", "1203 MHz", "2098 MHz", "ring", "schematic"
   "Least overlap of adjacent bands", "at least 10 %", "27.8 %", "15.7 %", "34.8 %", "ring", "schematic"
   "Tuning over 0.35 to 0.85 V", "none (aim 12 to 16 %)", "13.9 to 15.9 %", "12.8 to 14.4 %", "13.9 to 16.4 %", "ring", "schematic"
   "Least frequency step between adjacent levels of the verified window", "at least 0.5 MHz (project)", "1.54 MHz", "3.39 MHz", "12.1 MHz", "ring", "schematic"
   "v2i pole", "none (aim at least 150 MHz)", "443 MHz", "353 MHz", "549 MHz", "ring, ``signoff sim`` of the tree of commit bd92cee (see below)", "schematic"
   "Bandwidth after trim, N = 16 to 20", "1.5 to 2.5 MHz", "1.93 to 2.11 MHz", "1.91 to 2.13 MHz", "2.00 to 2.05 MHz", "blocks and gain, model after the fit", "model"
   "Phase margin, N = 16 to 20", "at least 55°", "62.5°", "61.4°", "62.7°", "blocks and gain, model after the fit", "model"
   "Cold start to lock, N = 16 to 20", "at most 20 µs", "14.84 µs", "14.84 µs", "14.84 µs", "blocks, cold start with ``pll_ctrl``", "model"
   "Longest lock of the corner's logic suites on its own fit, fine sweeps across a band threshold included", "at most 20 µs (project)", "15.91 µs", "15.49 µs", "15.49 µs", "blocks, ``pll_ctrl`` around the fitted model in Verilator", "model"
   "Random jitter, 10 kHz to 25 MHz, N = 20", "at most 12 ps", "9.5 ps", "10.7 ps", "7.9 ps", "blocks, noise budget", "model (estimate)"
   "Logic suites of the corner on its own fit", "0 failures (project)", "0", "0", "0", "blocks, ``pll_ctrl`` around the fitted model in Verilator", "model"
   "Accepted control window inside the verified one", "at least 0 mV (project)", "16.9 mV", "20.3 mV", "14.9 mV", "blocks, the check's rule on the fitted tables", "model"
   "Bring-up checks failed on the corner's own fit", "0 (project)", "0 of 18", "0 of 18", "0 of 18", "blocks, C driver around ``pll_ctrl`` and the fitted model", "model"
   "Bandwidth at every code that the bring-up met", "1.5 to 2.5 MHz (project)", "1.93 to 2.11 MHz", "2.03 to 2.12 MHz", "2.03 to 2.04 MHz", "blocks, loop equations at the bring-up's codes", "model"
   "Bandwidth and phase margin after trim at ss, 1.14 V, −40 °C", "1.5 to 2.5 MHz, 55° (project)", "no row", "2.01 to 2.25 MHz, 61.3°", "no row", "gain at the slow corner at −40 °C", "model"
   "Reference spur, worst band and code", "at most −35 dBc", "−54.0 dBc", "−51.2 dBc", "−60.4 dBc", "spur", "extracted pump"
   "Static phase error, 6 mismatch samples", "at most 150 ps", "63.7 ps", "64.0 ps", "57.4 ps", "pump", "extracted pump"
   "Idle branch error, 6 mismatch samples", "at most 15 mV", "2.70 mV", "4.45 mV", "2.36 mV", "pump", "extracted pump"
   "Static phase error of the drawn pump alone, 6 mismatch samples", "at most 150 ps", "75.7 ps", "48.7 ps", "56.1 ps", "pumpcell of ``signoff/chargepump.toml`` at tt, ``signoff sim`` at slow and fast at commit ce6c7e5", "extracted pump"
   "Hold after a 1 ns step, N = 20", "at least 20 cycles", "35 cycles", "38 cycles", "37 cycles", "loop, settling run", "extracted pump"
   "Count error over ten divider periods", "0", "0", "0", "0", "loop, ten cycles on transistors", "extracted pump"
   "Corrections of the wrong sign", "0", "0", "0", "0", "loop, ten cycles on transistors", "extracted pump"
   "Supply power in lock at 1.0 GHz", "at most 14 mW at tt", "4.03 mW", "3.40 mW", "5.26 mW", "loop, ten cycles on transistors", "extracted pump"
   "Static phase error and idle error at ss, 1.14 V, −40 °C, no mismatch", "150 ps, 15 mV (project)", "no row", "71.1 ps, 4.67 mV", "no row", "pump at the slow corner at −40 °C", "extracted pump"
   "Duty error at the clock-tree input, 6 mismatch samples", "at most 3 % (stretch)", "1.97 %", "2.08 %", "1.68 %", "clock", "schematic"
   "Worst setup and hold slack of the routed logic, 5 % derate", "at least 0 ns", "setup 1.262 and 2.621 ns, hold 0.199 and 0.055 ns at the flow's slow and fast corners", "no corner", "no corner", "flow", "routed layout"
   "Bring-up checks failed", "0", "0", "no corner", "no corner", "bringup, C driver against the model in Verilator", "model"
   "Model against transistors, first five cycles after the step", "at most 20 %", "0.57 %", "1.68 %", "2.47 %", "loop, model on the transistor run's step", "model and extracted pump"
   "Logic bench failures", "0", "0", "no corner", "no corner", "logic, RTL around the model", "model"
   "Unknown outputs after reset", "0", "0", "no corner", "no corner", "reset, RTL in Icarus", "RTL"
   "Cell area of the logic after synthesis", "at most 53,683 µm² (project)", "49,536 µm²", "no corner", "no corner", "flow", "synthesized netlist"
   "Band held from −40 to 125 °C and back, margin to the window. The band is the one nearest the target at vdd/2. The search can end on its neighbour when a count falls near its threshold, which holds with less margin.", "at least 0 mV", "no row", "95.5 mV", "128.2 mV", "temperature", "schematic"
   "Tail current from 1.3 µs after ``pd`` falls, deviation. The bench holds each ring stage's inputs apart, so the tails carry only part of their running current.", "at most 1 %", "0.02 %", "0.01 %", "0.04 %", "bypass", "schematic"
   "Icp·R/vdd of one pump unit", "0.04095 to 0.05005 (project)", "0.0443", "0.0441", "0.0452", "bias", "schematic"

Every row of the specification is met in that run. The cold-start row runs
one start on the nominal ring for each ratio. The logic suites add fine sweeps
of the ring's speed across a band threshold, and the sweep outside CI finds no
start over 20 µs (see Runs outside CI). The v2i pole is not printed as a row.
It comes from ``signoff sim signoff/pll.toml ring --corner tt,slow,fast -j 1``
on the tree of commit bd92cee, whose other ring figures equal those of the CI
run to the digits above (372 CPU s for the three corners).

The settling run of the loop bench has the oscillator and divider as a phase
accumulator fitted at its corner, and lasts 80 reference cycles after the step
(final errors −7.4, −13.7 and −20.6 ps). The ten cycles run every block on
transistors from lock, with the band and code that the model's cold start chose
at N = 20 (band 4 with code 7, band 1 with code 11 and band 10 with code 6 at
tt, slow and fast). The random jitter is an estimate from simulated
sensitivities and device noise, not from a noisy transient.

Against the schematic with estimated wire loads in the pump (CI run of commit
05812bd), the extracted pump moved the reference spur from −60.7, −61.2 and
−57.3 dBc to the figures above, and the worst static phase error at fast from
35.4 to 57.4 ps. The other figures of those benches lie within 10 % of the
schematic's, apart from the held cycles (35 to 37 against 53 to 57), because
the settling run now ends 80 cycles after the step (``doc/loop.rst``).

Run without mismatch on the pump bench (``doc/layout.rst``, Schematic against
extraction), the extraction's wiring capacitance and its device form move the
static phase error by similar amounts in opposite directions. The capacitance
moves it by +17.5 and +9.7 ps on average over the segments at tt and fast, and
the device form by −24.5 and −14.1 ps, most of that from the kit's
``pre_layout`` flag, which the extraction sets to 0 and which changes only the
charge model. The full extraction therefore lies within 7 ps of the schematic
on average. The 35.4 to 57.4 ps above compares the worst of six mismatch
samples with a schematic that carried estimated wire loads, and the kit draws
mismatch for each device instance, so that shift also holds different
mismatch draws and does not measure the source-node capacitance.

.. figure:: plots/tuning_curves.png

   Ring frequency against ``vctrl`` for the 16 bands at 0.35, 0.60 and 0.85 V
   at tt, slow and fast, on the schematic. Drawn by
   ``doc/plots/tuning_curves.py`` from the ``run.log`` of each corner of the
   ``signoff sim`` ring run named above, whose figures equal those of the
   table. The grey band is the output range of 800 MHz to 1.0 GHz.

.. figure:: plots/lock_transient.png

   Loop bench at tt in the CI run of commit 08ba406: the settling run's
   control voltage and detector phase error after a 1 ns step at N = 20, and
   the ten transistor cycles against the model on the same step (extracted
   pump, every other block from its schematic). Drawn by
   ``doc/plots/lock_transient.py`` from that run's folder.

Supply pushing
--------------

Nothing in this version regulates the oscillator's supply. The ring bench was
run at tt at two supplies with
``signoff sim signoff/pll.toml ring --corner tt --at vdd=1.14,1.26 -j 1``
on the tree of commit bd92cee (schematic). The 1.20 V column comes from the tt
run of the ring bench named under Results. Pushing is the change of frequency
at 0.60 V over the 0.12 V between the two supplies, and the control gain is
the slope over 0.35 to 0.85 V at 1.20 V. Bands 4 and 8 are those that the logic
picks at tt for 1.0 GHz and 800 MHz.

.. csv-table::
   :header: "Band", "1.14 V", "1.20 V", "1.26 V", "Pushing", "Control gain", "Ratio"
   :widths: 10 14 14 14 16 16 16

   "0", "1385.0 MHz", "1499.8 MHz", "1610.5 MHz", "1879 MHz/V", "416 MHz/V", "4.5"
   "4", "967.0 MHz", "1044.7 MHz", "1119.3 MHz", "1269 MHz/V", "319 MHz/V", "4.0"
   "8", "737.5 MHz", "796.3 MHz", "852.1 MHz", "955 MHz/V", "249 MHz/V", "3.8"
   "15", "517.2 MHz", "558.0 MHz", "596.6 MHz", "661 MHz/V", "178 MHz/V", "3.7"

Over all 16 bands the pushing is 661 to 1879 MHz/V, 3.7 to 4.5 times the
control gain, or 1.4 to 1.5 % of frequency for each 1 % of supply. It is
nearly linear, because the slopes from 1.14 to 1.20 V and from 1.20 to 1.26 V
lie within 3 % of it in every band (1296 and 1243 MHz/V in band 4). Supply
noise above the 2 MHz loop bandwidth therefore reaches the clock without loop
attenuation, and 1 mV on ``vdd`` moves band 4 by 1.27 MHz, which the loop must
correct with 4 mV at ``vctrl``. No row of the specification covers supply
pushing, and a regulator for the oscillator is the first step beyond the
specification.

The bench held the control levels 0.35, 0.60 and 0.85 V fixed against ``vss``,
from a source through its rppd source resistor, as the loop filter holds
``vctrl`` against ``vss`` above the loop bandwidth. Process, temperature
(27 °C) and passives stayed at tt. Everything else followed the supply: every
block's supply, the bias block with the v2i's offset current (whose devices
are referenced to ``vdd``), the band code levels through kit buffers on
``vdd``, and the v2i bypass drive. The figure is therefore the open-loop
pushing of the ring, v2i and bias together at a fixed control voltage. Only
the window-end levels of the bench followed the supply (0.3225 and 0.9025 V),
and they enter no figure here. Each supply took about 123 CPU s, 246 CPU s in
all (4.1 minutes of wall time on one core).

Stretch goals
-------------

The two stretch rows are printed and gate nothing.

Random jitter at most 9 ps is met at fast (7.9 ps) and missed at tt (9.5 ps)
and slow (10.7 ps), by the model estimate in the CI runs of commits 08ba406, f9b7750, 3271884 and a885010. The
ring is the largest source at every corner.

.. csv-table::
   :header: "Jitter at N = 20 by source", "tt", "slow", "fast"
   :widths: 40 20 20 20

   "Ring", "7.2 ps", "9.1 ps", "5.8 ps"
   "Bias through the tail", "6.2 ps", "5.7 ps", "5.4 ps"
   "Pump", "0.53 ps", "0.57 ps", "0.43 ps"
   "Filter", "0.71 ps", "0.73 ps", "0.58 ps"
   "Total", "9.5 ps", "10.7 ps", "7.9 ps"

.. figure:: plots/phase_noise.png

   Closed-loop phase noise by source at slow, the worst corner (band 1, pump
   code 11, N = 20), from the blocks bench in the CI run of commit 08ba406
   with the extracted pump. An estimate from simulated sensitivities and
   device noise (model), drawn by ``doc/plots/phase_noise.py`` from the run's
   ``phase_noise.txt``. That run gave ring 9.1, bias 5.7, pump 0.57 and filter
   0.73 ps at slow. The grey band is the
   integration range.

The duty cycle at the clock-tree input meets 50 ±3 % at every corner with
mismatch.

Further results
---------------

The duty cycle, logic layout and bring-up figures come from the CI run of
commit a885010 where a row says CI, and from the run that a row names
otherwise. The cold-start sweep, the crossings and the whole transistor loop
are runs outside CI.

Clock duty cycle
~~~~~~~~~~~~~~~~

The clock bench is described in ``doc/clock.rst``.

.. csv-table::
   :header: "Figure", "Goal", "tt", "slow", "fast", "Run", "Source"
   :widths: 24 10 12 12 12 18 12

   "Duty error at ``clk_out``, 6 samples", "at most 3 %", "1.01 to 1.97 %", "0.82 to 2.08 %", "0.71 to 1.68 %", "CI", "schematic"
   "Duty error at ``clk_out``, no mismatch", "at most 3 %", "1.04 %", "0.90 %", "0.76 %", "``signoff sim signoff/pll.toml clock --corner C --samples 0``", "schematic"

Logic layout
~~~~~~~~~~~~

``pll_ctrl`` goes through the PDK's stock OpenROAD flow (``doc/flow.rst``). The
figures are from the routed layout with extracted parasitics, at the flow's two
Liberty corners with a 5 % derate.

.. csv-table::
   :header: "Figure", "Limit", "slow_1p08V_125C", "fast_1p32V_m40C", "Run"
   :widths: 26 14 16 16 28

   "Worst setup slack", "at least 0 ns", "1.262 ns", "2.621 ns", "CI"
   "Worst hold slack", "at least 0 ns", "0.199 ns", "0.055 ns", "CI"
   "Violations after detailed routing", "0", "0", "", "CI"
   "Derate, early and late", "at least 5 %", "5 %", "5 %", "CI"
   "Cells after synthesis", "at most 53,683 µm² (project)", "3912 cells, 49,536 µm²", "", "CI"

Bring-up code
~~~~~~~~~~~~~

The C driver and its bring-up program run against the model in Verilator
(``doc/bringup.rst``), with ``pll_ctrl`` at its default parameters around
``pll_analog`` on the blocks bench's fit at tt. The wait is the driver's count
of waited cycles up to the poll that read ``lock``.

.. csv-table::
   :header: "Figure", "Limit", "Value", "Run", "Source"
   :widths: 30 10 30 18 12

   "Failed checks (18 in all), ``tests/cases/model_tt.params``", "0", "0", "CI", "model"
   "Cold start at N = 16", "", "14.12 µs, band 8, ICP 8, counts 238 and 268", "CI", "model"
   "Ratio to 20", "", "13.44 µs, band 4, ICP 7, counts 313 and 353", "CI", "model"
   "Ratio back to 16", "", "13.44 µs, band 8, ICP 7 (a code within one of the cold start's is accepted), counts 238 and 269", "CI", "model"
   "Failed checks, ``tests/cases/bringup_short_bands.params``", "4 expected", "4, all at N = 20, which ends in ``PLL_CAL_ERROR`` with the loop open", "``sw/run.sh tests/cases/bringup_short_bands.params``", "model"

On the short-band file band 0 reaches only 0.95 GHz at 0.85 V, and the cold
start and the return to N = 16 locked on band 1 with ICP 8.

Cold-start sweep
~~~~~~~~~~~~~~~~

``make cold-start`` repeats the model's cold start at N = 16 to 20 on the
three corner fits of the blocks bench runs of commit e44841d, with every band
scaled by 0.940 to 1.060 and ``fcal`` delayed by 0 to 9.5 ns, 7,500 cases in
all (``doc/registers.rst``). Every case locked within 20 µs and held lock
without ``cal_error``. The two cases at slow that missed 20 µs with the
former sequence (the band-1 trial extended and kept, then a step to band 0)
now lock after 14.86 µs.

.. csv-table::
   :header: "Figure", "Limit", "tt", "slow", "fast", "Run", "Source"
   :widths: 22 12 10 10 10 24 12

   "Longest cold start, N = 16 to 20", "at most 20 µs", "15.48 µs", "15.48 µs", "16.12 µs", "``make cold-start`` on the work of issue 18 before its commit", "model"
   "Cases over 20 µs", "0", "0", "0", "0", "``make cold-start`` on the work of issue 18 before its commit", "model"

Crossings
~~~~~~~~~

``benches/crossings.toml`` holds the six crossings of the specification's
ranges that the three corners leave out: ss at 1.14 V and −40 °C (slow_cold),
ff at 1.14 V and 125 °C (fast_hot_low), tt with wcs and with bcs passives, and
sf and fs at 1.2 V and 27 °C. ``make crossings`` runs each block's shortest
bench there without mismatch (``doc/crossings.rst``). Every block works and
meets its rows at every crossing. The pump bench found no operating point at
slow_cold until it was given ``rshunt=1e12``, and that case is now the pair of
rows ``static_phase_error_slow_cold`` and ``idle_tracking_slow_cold``.

.. csv-table::
   :header: "Bench", "Worst over the six crossings", "Limit", "Run", "Source"
   :widths: 14 34 14 26 12

   "bias", "Icp·R/vdd 0.04364 to 0.04713", "0.04095 to 0.05005", "make crossings, commit 2633409", "schematic"
   "bypass", "tail deviation 0.053 %", "at most 1 %", "make crossings, commit 2633409", "schematic"
   "ring", "lowest 639.2 MHz, highest 1224.6 MHz, overlap 20.7 %", "800 MHz, 1000 MHz, 10 %", "make crossings, commit 2633409", "schematic"
   "pump", "static phase error 71.1 ps, idle error 6.39 mV, no mismatch", "150 ps, 15 mV", "make crossings, commit 2633409 (slow_cold rerun with rshunt)", "extracted pump"
   "clock", "duty error 1.10 %, no mismatch", "3 % (stretch)", "make crossings, commit 2633409", "schematic"
   "divider", "every period equal to N = 16 and 20", "the ratio", "make crossings, commit 2633409", "schematic"

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

``make loop-full`` runs the whole 2 µs loop on transistors from preset codes
and voltages with a 1 ns phase step at N = 20 (``doc/loop.rst``). It is not
part of CI.

.. csv-table::
   :header: "Figure", "Limit", "tt", "slow", "fast", "Run", "Source"
   :widths: 22 12 10 10 10 24 12

   "Held cycles after a 1 ns step, N = 20", "at least 20 cycles", "47", "29", "55", "make loop-full, commit 26ecafd", "extracted pump"
   "Final phase error", "at most 150 ps", "−4.4 ps", "−23.1 ps", "−9.2 ps", "make loop-full, commit 26ecafd", "extracted pump"
   "Count error", "0", "0", "0", "0", "make loop-full, commit 26ecafd", "extracted pump"
   "Supply power in lock at 1.0 GHz", "at most 14 mW", "4.02 mW", "3.40 mW", "5.24 mW", "make loop-full, commit 26ecafd", "extracted pump"
   "CPU", "none", "44.1 min", "37.2 min", "45.3 min", "make loop-full, commit 26ecafd", "extracted pump"

Charge pump layout
------------------

The pump and its buffer are the one drawn block (``doc/layout.rst``). They are
drawn by ``layout/chargepump.py`` with the PDK's PCells and standard cells into
``build/gds/chargepump.gds``, which is never committed. The block is
175.8 µm × 116.2 µm (20,428 µm², as signoff reports it) and uses Metal1 to
Metal5, with TopMetal1 to the top plate of the 2 pF decap on ``idle``. Its
extraction holds 371 devices, 362 of them transistors.

In the CI runs of commits 69c43c8, 08ba406, cc089ca, f9b7750, 3271884 and a885010, ``signoff run
signoff/chargepump.toml`` ended SIGNOFF PASS on this drawing, and the pumpcell bench's worst static phase error
was 75.7 ps over six samples at tt on the extraction.

.. figure:: plots/chargepump_layout.png

   The drawn pump and buffer with the PDK's layer colours. Drawn by
   ``doc/plots/chargepump_layout.py`` from the GDS that ``layout/chargepump.py``
   writes at commit bd92cee, which is the drawing of the CI run of commit
   69c43c8.
