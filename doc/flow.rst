Logic through the stock flow
============================

``pll_ctrl`` goes through the kit's stock OpenROAD-flow-scripts flow for
ihp-sg13g2, from synthesis to detailed routing, by ``flow/run.sh`` (``make
flow``). The flow is read from ``$FLOW_HOME`` and writes only into the run
folder, which is ``$SIGNOFF_DIR`` under signoff and ``build/flow`` otherwise.
The routed layout is then timed in a session of its own at each of the flow's
two Liberty corners, ``slow_1p08V_125C`` and ``fast_1p32V_m40C``, with
parasitics extracted by OpenRCX from the flow's rules. The ``flow`` bench prints
the worst slacks, the violations left by the detailed router and the derate in
effect, and ``measure/flow.py`` reads each of them from a report that the run
wrote. A missing report or a line it cannot read fails the bench.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``flow/config.mk``
     - Design configuration given to the flow as ``DESIGN_CONFIG``
   * - ``flow/pll_ctrl.sdc``
     - Clocks, derate, port delays and the clock-domain crossings
   * - ``flow/derate.tcl``
     - The 5 % derate, early and late, read by the SDC and by every stage
   * - ``flow/post_cts.tcl``
     - Port delays moved to the built tree, then timing repair
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - Routing tracks on the cell grid and the global router's layer adjustment
   * - ``flow/fill.tcl``
     - Filler cells placed ahead of detailed routing
   * - ``flow/report.tcl``
     - Timing at one corner of the routed layout
   * - ``flow/run.sh``
     - Runs the flow and both corners, then prints the figures

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Clock
     - Period
     - Source
   * - ``clk``
     - 20.0 ns
     - 50 MHz reference
   * - ``fcal``
     - 3.8 ns
     - Ring frequency over 8, up to 263 MHz (2098 MHz at the fast corner on the
       highest band)
   * - ``fdiv``
     - 7.6 ns
     - Divider output, up to 131 MHz during a band search

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. Cell and net
delays are derated by 5 %, early and late. The APB inputs and ``rst_n`` arrive
0 to 4 ns after ``clk`` and every output is given 4 ns ahead of the next edge.
Before the clock tree is built these delays count from the ideal edge, and after
it from the mean arrival of ``clk`` at the registers (``at_mean_arrival`` from
``/opt/signoff/sdc.tcl``), so ``post_cts.tcl`` reads the SDC again with
``::clock_tree_built`` set before it repairs timing. Inputs are driven by
``sg13g2_buf_4``, outputs carry 10 fF, and no net may drive more than eight
pins.

Each counter's Gray code is sampled on the falling edge of ``clk``. Because one
bit of the code changes at a counted edge, the crossing from ``fcal`` and from
``fdiv`` to ``clk`` needs only a bound on its skew. It is timed with
``set_max_delay -ignore_clock_latency`` at one period of the counted clock and
has no hold check. Clock groups would drop the bound. The one path from ``clk``
into the counted domains is ``rst_n`` into the reset synchronisers, whose
release two counted flops resynchronise, so it is bounded by one reference
period and has no removal check.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - The RTL is SystemVerilog.
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 3800
     - The platform would take the first ``-period`` of the SDC, which is a
       variable there. Synthesis is timed for ``fcal``, the fastest clock.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.50
     - Room for the clock tree, hold buffers and routing on four layers. At
       50 % and 0.60 the detailed router started from 2592 violations and
       took five passes over 727 s; at 40 % and 0.50 it started from 2333
       and took 569 s, and the whole flow 749 s against 910 s of wall time
       (three floorplans run side by side on the tree of commit f959db3,
       ``doc/cpu.rst``). The core grows by a quarter. The row ``logic_area``
       bounds the cell area after synthesis, not the core.
   * - ``PLACE_PINS_ARGS``
     - ``-exclude left:* -exclude right:*``
     - A Metal3 pin on a side edge can sit beside a rail's via stack to the ring
       (``doc/failures/flow-side-pin-spacing.rst``).
   * - ``CORNERS``
     - ``slow fast``
     - Repair sees both corners, not the typical one alone.
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - The final sessions extract their own parasitics.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - Liberty's fanout limit of 8 holds on the tree's leaves and its root.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``post_cts.tcl``
     - Repair runs after the port delays have moved to the built tree.
   * - ``PLATFORM_TCL``
     - ``derate.tcl``
     - ``write_sdc`` leaves the derate out of every stage's SDC
       (``doc/failures/flow-derate-dropped.rst``).
   * - ``MAKE_TRACKS``
     - ``tracks.tcl``
     - Tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, which is the
       cell grid. The platform's pitches miss it and routing takes three times as
       long.
   * - ``FASTROUTE_TCL``
     - ``fastroute.tcl``
     - Layer adjustment of 0.3 on Metal2 to Metal5.
   * - ``FILL_CELLS``, ``PRE_DETAIL_ROUTE_TCL``
     - ``sg13g2_fill_1`` to ``_8``, ``fill.tcl``
     - No decaps. Filler placed before detailed routing routes clean.

The flow is given two cores (``NUM_CORES=2``) and stops after routing, so its
own ``make lvs`` target is not called. ``SKIP_REPORT_METRICS`` is left at 0, because
no input gates or selects a clock.

Timing at the corners
---------------------

``report.tcl`` loads ``5_route.odb`` with the Liberty of one corner, extracts
parasitics with ``rcx_patterns.rules`` (the flow's only rule set, used at both
corners), reads the SDC with the tree built and propagates the clocks. It writes
``setup.rpt`` and ``hold.rpt`` (five paths in each path group, worst first) and
``check_setup.rpt`` into ``timing/CORNER/`` of the run folder. ``write_sdc``
leaves derates out, so the derate in effect is shown by the worst register path
reported with it and again with both derates set to 1 (``derate.rpt``). Slews do
not change with a derate, so the data delay of that path grows by exactly the
late derate and shrinks by the early one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Read from
   * - ``setup_slack_slow_ns``, ``setup_slack_fast_ns``
     - Least slack in ``timing/CORNER/setup.rpt``
   * - ``hold_slack_slow_ns``, ``hold_slack_fast_ns``
     - Least slack in ``timing/CORNER/hold.rpt``
   * - ``route_violations``
     - Last count in ``logs/.../5_2_route.log``, which must equal the entries
       of ``reports/.../5_route_drc.rpt``
   * - ``derate_pct``
     - Lesser of the late and early derates in ``timing/CORNER/derate.rpt``,
       least over both corners
   * - ``logic_area_um2``
     - The one chip area line of ``reports/.../synth_stat.txt``, which must
       name ``pll_ctrl``

Results
-------

The figures below come from ``flow/run.sh`` on uncommitted work on commit
8157970 (the shared shift-add, ``TRIM_GAIN`` = 7450), timed on the routed
layout with extracted parasitics, with the floorplan at 40 % utilization and
0.50 placement density. The run took 442 s of wall time and 789 s of CPU on a
loaded host.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack
     - at least 0 ns
     - 1.262 ns
     - 2.621 ns
   * - Worst hold slack
     - at least 0 ns
     - 0.199 ns
     - 0.055 ns
   * - Violations after detailed routing
     - 0
     - 0
     -
   * - Derate, early and late
     - at least 5 %
     - 5 %
     - 5 %
   * - Cell area after synthesis
     - at most 53,683 µm²
     - 49,536 µm², 3912 cells
     -

At both corners the worst setup path runs from
``fcal_counter.counted_reset`` to ``fcal_counter.binary[10]`` in the 3.8 ns
``fcal`` domain, and the worst hold path starts at the input ``rst_n``.

The area limit is 1.1 times the 48,803 µm² (3897 cells) of the logic before
the scaled band step (CI run of commit 08ba406). The step check and the trim
scaled by band first took it to 75,682 µm² (6624 cells, CI runs of commits
cc089ca to 3271884), because synthesis built their five products as parallel
multipliers, with setup slack of 1.267 and 2.622 ns and hold slack of 0.147
and 0.034 ns. The products now share one adder (``doc/registers.rst``,
Shared shift-add). A synthesis of the shift-add with the gain at 7390, before
the auto_relock change, gave 51,204 µm², so the gain's constants move the
area by a few percent.
