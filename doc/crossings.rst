Crossing corners
================

The sign-off corners tt, slow and fast move process, supply and temperature
together, and the passives follow the process. The specification's ranges also
allow corners that cross them. Each block's shortest testbench is run once at
six of these, outside CI. They are defined in ``benches/crossings.toml``, which
includes ``signoff/pll.toml`` and adds the divider testbench.

* ``slow_cold`` is ss at 1.14 V and −40 °C with wcs passives.
* ``fast_hot_low`` is ff at 1.14 V and 125 °C with bcs passives.
* ``typical_wcs`` and ``typical_bcs`` are tt at 1.2 V and 27 °C with wcs and
  with bcs passives.
* ``slow_fast`` and ``fast_slow`` are sf and fs at 1.2 V and 27 °C with
  typical passives.

Testbenches
-----------

The bias block is covered by ``bias``, the v2i by ``bypass`` and ``ring``, the
ring stages by ``ring``, the detector, pump and filter by ``pump``, the
converter and clock driver by ``clock``, and the 2/3 cells by ``divider``. The
``clock`` testbench also runs the ring stages and the v2i and is shorter than
``ring``, but it sets only two operating points and carries none of their rows.
The divider testbench has no row. It prints the period of ``fdiv`` and
``fcal`` in input cycles at N = 16 and 20, at 1.3 and 1.0 GHz, and the block
works when each single period equals the programmed ratio.

Run
---

The figures come from ``make crossings JOBS=2`` on commit 2633409. The target runs::

   signoff sim benches/crossings.toml pump ring clock bypass bias divider \
     --corner slow_cold,fast_hot_low,typical_wcs,typical_bcs,slow_fast,fast_slow \
     -j 2 --samples 0 --out build/signoff/crossings

The run was started on the working tree before that commit. The circuits,
decks, measurement code and layout scripts that it read are those of 2633409.
Every block is simulated from its schematic except the charge pump in the
``pump`` testbench, which is the Magic extraction (capacitance only) of
``build/gds/chargepump.gds``, because ``signoff/pll.toml`` gives the cell its
layout. No other testbench of the run contains the pump.

``--samples 0`` leaves out mismatch. The rows that the sign-off judges over 6
mismatch samples (``static_phase_error``, ``idle_tracking`` and
``duty_cycle``) are therefore compared with their nominal figure only, and
signoff printed no verdict for them. The table compares their printed figures
with the limits.

The logs print no CPU time. The runs were CPU-bound, and the sum of their
durations, taken from the times of each run's files, agrees with the 2965 s of
user CPU that ``/usr/bin/time`` gave for the whole make (1494 s of wall time).
A ``pump`` run took 242 to 291 s, ``ring`` 119 to 127 s, ``divider`` 95 to
103 s, ``clock`` 40 to 49 s, and ``bypass`` and ``bias`` 2 to 4 s.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Testbench, figure (row)
     - Limit
     - slow_cold
     - fast_hot_low
     - typical_wcs
     - typical_bcs
     - slow_fast
     - fast_slow
   * - ``bias``, Icp·R/vdd of one pump unit (``pump_unit_icp_r``)
     - 0.04095 to 0.05005
     - 0.04364 met
     - 0.04713 met
     - 0.04443 met
     - 0.04426 met
     - 0.04454 met
     - 0.04430 met
   * - ``bypass``, tail current deviation after the bypass release (``v2i_bypass_release``). The testbench holds each ring stage's inputs apart, so the tails carry only part of their running current.
     - at most 1 %
     - 0.013 % met. With the pump attached the tail current misses the row here, because the pump's bias starts late. No testbench of the project runs that case.
     - 0.053 % met
     - 0.024 % met
     - 0.019 % met
     - 0.034 % met
     - 0.014 % met
   * - ``ring``, lowest frequency of the band set (``range_low``)
     - at most 800 MHz
     - 364.5 MHz met
     - 639.2 MHz met
     - 467.9 MHz met
     - 563.3 MHz met
     - 510.9 MHz met
     - 511.2 MHz met
   * - ``ring``, highest frequency of the band set (``range_high``)
     - at least 1000 MHz
     - 1224.6 MHz met
     - 1806.8 MHz met
     - 1547.4 MHz met
     - 1655.3 MHz met
     - 1620.2 MHz met
     - 1575.9 MHz met
   * - ``ring``, least overlap of adjacent bands (``band_overlap``)
     - at least 10 %
     - 28.9 % met
     - 28.7 % met
     - 20.7 % met
     - 34.3 % met
     - 29.8 % met
     - 26.0 % met
   * - ``ring``, least step between control levels over the verified window (``ring_tunes_over_accepted_window``)
     - at least 0.5 MHz
     - 1.88 MHz met
     - 6.15 MHz met
     - 1.43 MHz met
     - 1.67 MHz met
     - 1.68 MHz met
     - 1.42 MHz met
   * - ``pump``, worst static phase error, no mismatch (``static_phase_error``)
     - at most 150 ps
     - 71.1 ps met (rerun with ``rshunt``)
     - 38.2 ps met
     - 41.8 ps met
     - 41.1 ps met
     - 31.4 ps met
     - 47.7 ps met
   * - ``pump``, worst idle branch error, no mismatch (``idle_tracking``)
     - at most 15 mV
     - 4.67 mV met (rerun with ``rshunt``)
     - 6.39 mV met
     - 1.22 mV met
     - 1.40 mV met
     - 1.49 mV met
     - 1.43 mV met
   * - ``clock``, duty error at the clock tree input, no mismatch (``duty_cycle``, stretch)
     - at most 3 %
     - 1.07 % met
     - 0.92 % met
     - 0.98 % met
     - 1.05 % met
     - 0.99 % met
     - 1.10 % met
   * - ``divider``, single periods of ``fdiv`` at N = 16 and 20 (no row)
     - the programmed ratio
     - 16 and 20, met
     - 16 and 20, met
     - 16 and 20, met
     - 16 and 20, met
     - 16 and 20, met
     - 16 and 20, met

Every single period of ``fdiv`` lay within 0.002 input cycles of the ratio, at
both frequencies and every crossing, and ``fcal`` divided by 8 and 10. Where
the ``pump`` testbench ran, its control levels spanned the window that the band
search accepts at the crossing's supply at every code, with at least 9 mV to
spare at each end.

Mended at a crossing
--------------------

In the run above the ``pump`` testbench found no operating point at
``slow_cold``, so the detector, pump and filter had no figure there. The
circuit itself has an operating point. The stack nodes inside the kit cells of
the detector and the pump, and the drains of the up trim sources that are off
at code 0, are held by leakage alone, which at −40 °C on ss is too small for
gmin and source stepping. At the other five crossings every ``pump`` run also
failed gmin stepping and was saved by source stepping.

``benches/pump.sp`` now carries ``rshunt=1e12`` in its options, as the divider
and clock testbenches do (``doc/failures/crossings-pump-operating-point.rst``).
``signoff sim benches/crossings.toml pump --corner slow_cold --samples 0`` at
commit 2633409 with that option gave 71.1 ps and 4.67 mV in 258 CPU s, the
figures in the table. The case is kept as two rows of ``signoff/pll.toml``,
``static_phase_error_slow_cold`` and ``idle_tracking_slow_cold``, which run the
pump testbench at the slow corner at −40 °C in CI. ``signoff sim
signoff/pll.toml pump --corner slow --at temp=-40 --samples 0`` met both with
the same figures. The other crossings of the ``pump`` testbench were not rerun
with the option. On a copy of the ``typical_wcs`` deck it moved no static phase
error by more than 0.05 ps.

Block fit
---------

The block fit (``benches/fit.py``), which the ``blocks``, ``gain`` and
``loop`` testbenches run first, finds the operating point of each of its
decks at all six crossings. Its pump and detector decks carry ``rshunt`` for
``slow_cold``, its divider run is long enough for two periods of N = 20
wherever the operating point leaves the cells, and its filter fit ends at
5 MHz, because at ``slow_cold`` the pump's output departs from the lumped
filter by 6 % at 10 MHz (``doc/failures/fit-slow-cold-operating-point.rst``).

The ``blocks`` testbench was then run once at the six crossings::

   signoff sim benches/crossings.toml blocks \
     --corner slow_cold,fast_hot_low,typical_wcs,typical_bcs,slow_fast,fast_slow \
     --samples 0 -j 6 --out build/signoff/crossings-blocks

This is the command of ``make crossings-blocks JOBS=6``. It ran on
uncommitted work on commit 8157970, the tree of the shared shift-add, with
its output in folders under ``/tmp``. The
runs at ``slow_fast`` and ``fast_slow`` stopped at first, because no logic
suites were named for the sf and fs processes, and were run again with the
tt suites, which the skewed processes now take. Every figure comes from the
model on the crossing's own block fit, which simulates the extracted pump and
the other blocks from their schematics. The logic suites of a crossing are
those of the corner of its process (tt for sf and fs). The whole run took
3990 s of user CPU and 595 s of wall time, and the second 1208 s and 300 s.

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 11 11 11

   * - Figure (row)
     - Limit
     - slow_cold
     - fast_hot_low
     - typical_wcs
     - typical_bcs
     - slow_fast
     - fast_slow
   * - least bandwidth (``bandwidth_low``)
     - at least 1.5 MHz
     - 2.008 MHz
     - 2.185 MHz
     - 1.854 MHz
     - 1.995 MHz
     - 1.928 MHz
     - 1.925 MHz
   * - greatest bandwidth (``bandwidth_high``)
     - at most 2.5 MHz
     - 2.245 MHz
     - 2.368 MHz
     - 2.044 MHz
     - 2.115 MHz
     - 2.179 MHz
     - 2.098 MHz
   * - least phase margin (``phase_margin``)
     - at least 55°
     - 61.3°
     - 61.1°
     - 62.6°
     - 62.2°
     - 62.2°
     - 62.5°
   * - longest cold start of the model (``cold_start``)
     - at most 20 µs
     - 15.48 µs
     - 14.84 µs
     - 15.48 µs
     - 14.84 µs
     - 14.84 µs
     - 15.48 µs
   * - random jitter at N = 20, estimate (``random_jitter``, stretch 9 ps)
     - at most 12 ps
     - 9.07 ps
     - 8.88 ps
     - 10.21 ps
     - 8.84 ps
     - 9.52 ps
     - 9.51 ps
   * - failed logic checks on the fit (``logic_on_fit``)
     - 0
     - 2
     - 0
     - 1
     - 0
     - 1
     - 1
   * - checks of the corner's suites
     - 
     - 24
     - 23
     - 35
     - 35
     - 35
     - 35
   * - longest lock of the suites (``cold_start_sweep``)
     - at most 20 µs
     - 15.49 µs
     - 15.49 µs
     - 15.49 µs
     - 15.91 µs
     - 15.91 µs
     - 15.91 µs
   * - stepped starts
     - 
     - 0
     - 0
     - 5
     - 6
     - 5
     - 5
   * - accepted window margin (``accepted_window``)
     - at least 0 mV
     - 22.3 mV
     - 20.8 mV
     - 16.2 mV
     - 17.5 mV
     - 16.3 mV
     - 16.9 mV
   * - failed bring-up checks (``bringup_on_fit``)
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - least bring-up bandwidth (``bringup_bandwidth_low``)
     - at least 1.5 MHz
     - 2.234 MHz
     - 2.047 MHz
     - 1.913 MHz
     - 1.877 MHz
     - 1.938 MHz
     - 1.951 MHz
   * - greatest bring-up bandwidth (``bringup_bandwidth_high``)
     - at most 2.5 MHz
     - 2.245 MHz
     - 2.368 MHz
     - 2.033 MHz
     - 2.115 MHz
     - 1.988 MHz
     - 2.087 MHz
   * - largest bank-ratio error at h = 19
     - 
     - +1.28 %
     - -0.52 %
     - +1.11 %
     - -0.54 %
     - +0.62 %
     - +0.60 %
   * - h of least error, and that error
     - 
     - 17, +0.52 %
     - 20, -0.35 %
     - 16, -0.34 %
     - 20, -0.38 %
     - 18, +0.36 %
     - 18, -0.39 %
   * - CPU of the whole bench (``cpu_s``)
     - 
     - 767 s
     - 660 s
     - 717 s
     - 705 s
     - 600 s
     - 620 s

Every start of every suite locked within 20 µs without ``cal_error``. The
failed logic checks are coverage checks that were set up on the typed
parameter files. At ``slow_cold`` the ``slow_fine_20`` sweeps at 3 and 6 ns
require at least one start that steps a band (F27), and none stepped on that
fit. At ``typical_wcs`` the forced step from band 8 to 7
(``F19_tt_20_step_8_to_7``), and at ``slow_fast`` and ``fast_slow`` that from
band 12 to 11 (``F19_tt_20_step_12_to_11``), found the target inside the
search's own band, so no step was taken. These rows are misses at the
crossings, outside CI, and the suites stay set up on the typed files.

The bring-up at ``fast_hot_low`` failed ``ratio_16_repeat`` in this run: the
cold start at N = 16 ended on band 11 and the return on band 12, both holding
the target within their counts. The driver's check now accepts a neighbouring
band (``doc/registers.rst``, Repeat calibrations), and ``sw/run.sh`` on that
crossing's fitted file then printed ``failures = 0``. The other five
crossings' figures above come from the run with the earlier check.

The random jitter misses the 9 ps stretch at ``typical_wcs``, ``slow_fast``
and ``fast_slow``, as it does at tt and slow.

Not covered
-----------

No testbench was run with mismatch at the crossings. The ``spur``, ``gain``,
``loop`` and ``temperature`` testbenches were not run there (the ``gain``
testbench is the ``blocks`` testbench's first part, and its rows at the slow
corner at −40 °C run in CI). Of the decks that
hold the pump outside ``benches/pump.sp``, only those of the block fit carry
the ``rshunt`` option. The divider was run at N = 16 and 20 only, at 1.3 and
1.0 GHz, so N = 17 to 19 and 800 MHz, where the last cell's clock phases are a
quarter longer than at 1.0 GHz, were not run. At ``slow_cold`` the ``clock`` testbench measured its
800 MHz case at 791.6 MHz (band 3, 0.446 V), because it sets the control
voltage from a fixed tuning of 28 % a volt in a single step.
