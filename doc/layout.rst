Charge pump layout
==================

The charge pump and its unity-gain buffer are the one drawn block of the PLL.
``layout/chargepump.py`` draws them with the kit's PCells and standard cells
and writes ``build/gds/chargepump.gds`` (``make gds``, run by ``$PYTHON_EXE``,
which has the klayout module). The GDS is never committed. Each of the four
groups below is drawn by its own script, ``layout/chargepump_<group>.py``,
which can also write the group alone for checking, and ``layout/pcells.py``
holds the kit setup and the drawing primitives that they share.

.. image:: plots/chargepump_layout.png

The drawn pump is 175.8 µm × 116.2 µm (20,428 µm², as signoff reports it).

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Group
     - Size
     - Contents
   * - sources
     - 90.6 × 66.6 µm
     - Up and down current-source rows with their cascode rows, the pump
       reference, the cascode gate bias and the trim gate switches. Lower left
       of the block.
   * - switches
     - 34.2 × 17.6 µm
     - Steering gates (kit NAND and NOR cells), the four steering switches
       with their dummies, the buffer's input and output steering. East of the
       sources, with ``upsrc`` and ``dnsrc`` on its south edge.
   * - buffer
     - 41.0 × 95.7 µm
     - The folded-cascode buffer with its bias. East of the switches, with
       ``plus`` and ``idle`` facing them across a 3 µm gap.
   * - ladder
     - 44.5 × 26.0 µm
     - Preset ladder, tap select cells and tap switches, and the four trim
       inverters. North of the sources.
   * - decap
     - 36.5 × 36.5 µm
     - The 2 pF ``cap_cmim`` on ``idle``, south of the switches and west of
       the buffer, below the wires of the source nodes.

Each group uses Metal1 to Metal3 and brings every net that leaves it to a
Metal3 pad on its edge. The top cell wires between the pads on Metal4
(vertical) and Metal5 (horizontal), which no group uses, so a top-level wire
may pass over any group. ``vss`` and ``vdd`` run as 2 µm Metal5 rails along the
bottom and the top of the block, with a 1 µm Metal4 drop to each group's
supply pads. The decap's bottom plate (Metal5) joins the ``vss`` rail
directly, and its top plate comes up through TopMetal1 to the ``idle`` wire in
the gap between the switches and the buffer.

Every port is labelled in the top cell: the signal ports on a Metal4 pin over
their group's pad (``icp0`` to ``icp3`` on the ladder's pads), ``vdd`` and
``vss`` on Metal5 at the west end of their rails.

Matching
--------

The down row holds 28 unit fingers of 8 µm / 2 µm and the up row 26 of
6 µm / 1 µm, in two-finger pairs. The fixed sources, the four trim bits, the
references and the cascode bias diodes are placed mirror-symmetric about the
row centre, so that every device has its centroid there (bit 0 and the single
bias finger sit half a finger off it, on either side). The unit rows end in a
dummy pair. Every dummy has gate, source and drain on its rail, so LVS drops
it. A substrate tie ring surrounds the down rows and an n-well tie ring the up
rows.

The cascodes match nothing but their drain voltages. The up cascode row has one
12 µm finger over each unit finger, in the unit order, with a shared drain
strip where both fingers of a pair feed ``upsrc``. In the down cascode row each
group's cascode is one device over the centre of a unit pair, with its sources
on the group's join track. Every down cascode, the two reference cascodes
included, has 8 µm fingers, and only bit 0 keeps its single 4 µm finger, over
its own unit. The kit's PSP model gives a drain current per width that rises
with finger width for the NMOS and collapses above about 14 µm for the PMOS at
these biases, so the down cascodes all share one finger width and the up ones
stay at 12 µm (``failures/ci-cpu-cascode-fingers.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Down cascode
     - Fingers
     - Finger width
   * - ``xmnfixcas``, ``xmnbitcas3``
     - 4 each
     - 8 µm
   * - ``xmnbitcas2``
     - 2
     - 8 µm
   * - ``xmnbitcas1``, ``xmnrefcas``, ``xmnprefcas``
     - 1 each
     - 8 µm
   * - ``xmnbitcas0``
     - 1
     - 4 µm

In the buffer the input pairs, ``ptop`` and ``nbot`` are each one diffusion of
two-finger units in ABBA order between two dummies; ``pcas`` and ``ncas`` have
sources on different nets and are separate pieces in ABBA order. The left and
right branches are routed as mirror images. The input pairs, the cascodes and
``nbot`` are drawn in few wide fingers, because Magic extracts every finger as
a device of its own (see Simulation cost). The three current mirrors keep the
finger width of their reference instead (``xmntail`` that of ``xmnbias``,
``xmptail`` that of ``xmppbias``, ``ptop`` that of ``xmpptop``). The kit's PSP
model has narrow-width effects, and a copy in wider fingers than its reference
carries a different current, which upsets the balance of the folded cascode.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device
     - Fingers
     - Finger width
     - Length
   * - ``xmninp``, ``xmninn``
     - 8 each
     - 18 µm
     - 0.26 µm
   * - ``xmpinp``, ``xmpinn``
     - 8 each
     - 15 µm
     - 0.26 µm
   * - ``xmptopl``, ``xmptopr``
     - 12 each
     - 10 µm
     - 0.26 µm
   * - ``xmpcasl``, ``xmpcasr``
     - 8 each, in 4-finger pieces
     - 10 µm
     - 0.26 µm
   * - ``xmncasl``, ``xmncasr``
     - 4 each, in 2-finger pieces
     - 5 µm
     - 0.26 µm
   * - ``xmnbotl``, ``xmnbotr``
     - 4 each
     - 8 µm
     - 0.5 µm
   * - ``xmntail``
     - 16
     - 2 µm
     - 0.5 µm
   * - ``xmptail``
     - 16
     - 6 µm
     - 0.5 µm
   * - ``xmpptop``
     - 1
     - 10 µm
     - 0.26 µm

Each row is as tall as its widest finger, so the buffer is a tall stack of
narrow rows, with the Metal3 columns of the bias nets beside them. The other
bias devices have one or two fingers of 1 to 6 µm.

The steering switches form a quad of dummy, output switch, idle switch and
dummy for each polarity, the two switches being the same PCell shifted by 1.6
µm, with their sources joined in the middle. Their four gate lines are each 6.2
µm long, and ``vctrl`` and ``idle`` leave the switches as a pair of 0.6 µm
Metal3 lines between ``vss`` lines. The six ladder segments are 1 µm × 19 µm
rppd bars side by side with a dummy bar at each end.

Status
------

In the CI run of commit 7e1a4bd, ``signoff run signoff/chargepump.toml`` ended
SIGNOFF PASS on the present drawing: DRC, LVS and extraction passed,
``pump_phase_error`` was met on the extraction with 6 samples at tt (44.4 to
93.4 ps), and the layout fault was caught. The locked row names no corners,
so CI runs its samples at tt, and the samples at slow and fast come from
``signoff sim signoff/chargepump.toml pumpcell --corner slow,fast --samples 6``
on that drawing (22.3 to 70.1 ps and 30.2 to 71.4 ps). In the same CI run every PLL bench simulated the
extraction (README). The layout keys are set in both configurations, and
``circuits/chargepump.sp`` carries no estimated wire loads.

The down cascodes have since been redrawn in fewer fingers. On that drawing
``signoff run signoff/chargepump.toml --only drc,lvs`` passed. The pumpcell
bench was run at tt without mismatch, and the pump bench at tt without
mismatch and with six samples (``failures/ci-cpu-cascode-fingers.rst``). The
CI run of commit 69c43c8 signed the chargepump configuration off on this
drawing (pumpcell worst 75.7 ps over its six samples at tt), and its pll
figures are those of the README. On this drawing ``signoff sim
signoff/chargepump.toml pumpcell --corner slow,fast --samples 6`` at commit
ce6c7e5 gave 18.0 to 48.7 ps at slow and 24.9 to 56.1 ps at fast.

Checks
------

With its layout key set, ``signoff run signoff/chargepump.toml`` runs the
kit's KLayout DRC deck and LVS by Magic and netgen against
``circuits/chargepump.sp``, which carries no estimated wire loads (LVS refuses
ideal wire capacitors, and the extraction brings the wiring). Both passed on the whole block. The layout fault ``tests/faults/layout-source-node-open.patch`` leaves
out the vias on the switches' ``upsrc`` and ``dnsrc`` pads, and LVS must fail
on it.

Extracted capacitance
---------------------

Magic's extraction (capacitance only) gives the following wiring capacitance
on the pump's sensitive nets, read from the extracted netlist of a
``signoff sim signoff/chargepump.toml pumpcell --corner tt --samples 0`` run on
the present drawing. The first three nets read the same in the extraction of a
``signoff sim signoff/pll.toml pump --corner tt --samples 0`` run of commit
7e1a4bd, where ``dnsrc``, with one cascode finger per unit finger, had 9.4 fF to
``vss`` and 18.5 fF of coupling (``vcasn`` 6.6 fF, ``ipump`` 3.5 fF). The
schematic carried the estimated loads in the last column until the block was
drawn; the PLL's own 15 fF estimate on ``vctrl`` outside the pump stays in
``circuits/pll.sp`` and in the benches.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 26 24

   * - Net
     - To vss
     - Coupling
     - Largest coupling
     - Estimate in the schematic
   * - ``vctrl``
     - 5.0 fF
     - 12.1 fF
     - ``idle`` 8.5 fF
     - none inside the pump
   * - ``idle``
     - 23.4 fF
     - 51.2 fF
     - ``vdd`` 11.0 fF, ``foldr`` 10.0 fF
     - 5 fF
   * - ``upsrc``
     - 3.0 fF
     - 36.6 fF
     - ``vcasp`` 9.3 fF, ``vdd`` 5.0 fF
     - 5 fF
   * - ``dnsrc``
     - 6.6 fF
     - 13.5 fF
     - ``vcasn`` 4.4 fF, ``dnbit3`` 1.6 fF
     - 5 fF

The source nodes carry four to eight times the estimate, mostly from the
cascode drains and the bias lines that run beside them. The drain junction of
their cascodes is 19.3 µm² (``dnsrc``) and 57.8 µm² (``upsrc``) in the
extraction, where ``dnsrc`` had 20.5 µm² with one cascode finger per unit
finger. The pump bench run of commit 7e1a4bd, without mismatch, gave a static
phase error of 49.3 ps and an idle error of 1.22 mV. The first drawing of the
buffer, in 6 µm fingers with the decap under the buffer, had 1.0 fF more on
``idle`` to ``vss`` and 5.8 fF more coupling, and the other three nets are
unchanged.

Schematic against extraction
----------------------------

The extraction differs from the schematic in two ways. It adds Magic's wiring
capacitance, and it writes the transistors in another form: every gate finger
is a device of its own with the junction areas that Magic measures, where the
schematic gives most devices as one instance in ``ng`` form and lets the kit's
model compute the areas. The extracted netlist also marks every transistor
``pre_layout=0``, while the schematic keeps the kit's default of 1. In the
kit's PSP parameters this flag shortens the overlap length ``lov`` by 9 nm
(8.85 nm for the PMOS) and moves the charge-model length offset ``dlq`` by
20 nm (30 nm for the PMOS), so the schematic carries an estimate of the
layout's overlap charge that the extraction leaves to the extracted
capacitance. Both parameters belong to the
charge model.

To separate the two, the pump bench was run on three netlists of the pump, with
every other block from its schematic. The third is a copy of the extracted
netlist with its 801 wiring capacitors deleted and nothing else changed.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Netlist
     - Transistors
     - Other devices
     - Wiring capacitors
   * - Schematic
     - 149 (99 instances with 274 fingers, 50 in the 16 kit cells)
     - 6 rppd, 1 ``cap_cmim``
     - none
   * - Extraction
     - 362 (340 fingers and 22 dummies)
     - 8 rppd (two of them dummies), 1 ``cap_cmim``
     - 801, 1123 fF
   * - Extraction without C
     - 362
     - 8 rppd, 1 ``cap_cmim``
     - none

All runs are of the nominal sample, without mismatch, on uncommitted work on
b3852b8 with ``build/gds/chargepump.gds`` from ``make gds``. A mismatch sample
would not compare, because the kit draws mismatch for each device instance and
the netlists hold different instances. The schematic and extraction runs were
``signoff sim signoff/pll.toml pump --corner tt --samples 0 --at temp=27 -j 1``
(with ``--schematic`` for the schematic) and the same with ``--corner fast --at
temp=-40.001``. The ``--at`` option is needed because ``--samples 0`` leaves
only the pump bench's rows at −40 °C. A netlist without capacitance is
refused by signoff as an extraction, so the third deck is the extraction run's
``run.sp`` and ``cells.spice`` with the capacitor lines removed, run by
``ngspice -b`` with that run's ``.spiceinit`` and read by ``python3
benches/post.py pump``, as signoff does. At fast the extraction at −40 °C
stopped on "timestep too small" at 4.108 µs (node ``xlowbuf.net1``), the
breakpoint rounding of ``failures/pump-bench-timestep.rst``, so every fast run
of the table was made at −40.001 °C. The schematic and the extraction without
C gave the same figures at −40 °C to 0.02 ps and 0.01 %. CPU is user and
system time from ``/usr/bin/time -v`` around each command, the extraction
included, with at most two runs at a time on one host.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Pump bench figure
     - tt, schematic
     - tt, extraction
     - tt, without C
     - fast, schematic
     - fast, extraction
     - fast, without C
   * - ``spe_max_ps``
     - 47.6 ps
     - 32.0 ps
     - 44.9 ps
     - 33.3 ps
     - 31.7 ps
     - 24.8 ps
   * - Static phase error, mean of the 48 segments
     - 10.6 ps
     - 3.6 ps
     - −13.9 ps
     - 6.0 ps
     - 1.6 ps
     - −8.1 ps
   * - ``idle_error_mv``
     - 1.31 mV
     - 1.29 mV
     - 1.34 mV
     - 1.08 mV
     - 1.04 mV
     - 1.06 mV
   * - Charge current, code 0, middle level
     - 30.5 µA
     - 34.0 µA
     - 33.5 µA
     - 42.3 µA
     - 41.4 µA
     - 41.2 µA
   * - Charge current, code 15, middle level
     - 88.3 µA
     - 89.9 µA
     - 83.6 µA
     - 115.3 µA
     - 103.5 µA
     - 113.3 µA
   * - Charge current, mean of the 48 segments
     - 57.6 µA
     - 58.7 µA
     - 54.9 µA
     - 73.8 µA
     - 67.3 µA
     - 71.7 µA
   * - CPU, user and system
     - 157 s
     - 274 s
     - 304 s
     - 183 s
     - 351 s
     - 286 s

The static phase error is positive where ``fdiv`` lags ``ref``, and the charge
current is the slope of the delivered charge against the lag. The worst
figure hides how far the segments move, so the shifts are also given segment
by segment, as the mean shift, the mean of its magnitude and the largest
magnitude over the 48 segments. The fourth row is a diagnostic run of the
extraction without C with every transistor set back to ``pre_layout=1``, made
in the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Static phase error shift
     - tt
     - fast
   * - Schematic to extraction
     - −7.0, 12.3, 30.1 ps
     - −4.4, 6.6, 11.5 ps
   * - Wiring capacitance (without C to extraction)
     - +17.5, 18.3, 36.1 ps
     - +9.7, 9.7, 20.4 ps
   * - Device form (schematic to without C)
     - −24.5, 24.5, 40.2 ps
     - −14.1, 14.1, 22.0 ps
   * - Device form with ``pre_layout=1`` (schematic to diagnostic)
     - −3.6, 6.4, 17.4 ps
     - +3.1, 5.8, 13.1 ps

The wiring capacitance moves the segments' static phase error by 10 to 18 ps on
average, towards ``fdiv`` lagging, and it moves the charge current by 6 % on
average in opposite directions at the two corners (up at tt, most at the high
level, and down at fast, most at the low level and at high codes). The device
form moves the static phase error by about the same amount the other way, 14 to
25 ps on average, and it lowers the mean charge current by 3 % to 4 %. Setting
``pre_layout`` back to 1 leaves −3.6 and +3.1 ps of that mean shift (about 6 ps
in magnitude, 17 ps at most), so most of the device form's shift comes from the
kit's charge model under the ``pre_layout`` flag. The rest is the fingers as
separate devices with Magic's junction areas, which these runs do not separate
further. The two large shifts nearly cancel in the full extraction, as they
should if the pre-layout charge estimates the layout's parasitics. Whether the
post-layout overlap and Magic's capacitance together match silicon is a matter
of the kit's models and its extraction rules, and the project cannot settle it.
The pump bench prints no spur or ripple figure, and the spur bench was not run
on these netlists.

Simulation cost
---------------

Magic extracts each gate finger as a device of its own, so the extracted pump
has 371 devices (362 transistors, the eight ladder bars and the decap) where
the schematic has 99 transistor instances, most of them multi-finger, and 16
kit cells. The buffer holds 143 of them, dummies included. The simulation time
of a run that holds the pump grows with that count, which is why the buffer's
large devices and the down cascodes are drawn in wide fingers. The first
drawing of the buffer gave 485 devices and the second 388
(``failures/ci-time-extracted-devices.rst``). The CI runs that timed the loop
bench on those two drawings were not recorded on one host, so their CPU is not
compared here. The down cascodes in 8 µm fingers then took the count from 379
to 362 transistors. At tt, on one host, pumpcell without mismatch took 217.0
CPU s against 224.6 s, and the pump bench's six samples 2987 s against 3037 s
(``failures/ci-cpu-cascode-fingers.rst``). On the host of the runs in
Schematic against extraction, the nominal pump bench at tt took 157 CPU s on
the schematic, 274 s on the extraction and 304 s without the wiring
capacitors. Two runs of one deck on that host differed by up to 12 %.
