CPU time of CI
==============

CI runs ``.ci/run`` on a clean clone, and that script runs ``make test``. The
Makefile starts the pytest suite beside ``signoff run`` on ``signoff/pll.toml``
and ``signoff/chargepump.toml``, and the two configurations at once, so that the short runs of one
configuration fill the cores that the last long runs of the other leave idle.
Each ``signoff run`` is wrapped in ``/usr/bin/time``, which writes
``build/signoff-NAME.time``, and CI prints that file after the configuration's
log. The figures of a whole CI run come from ``/usr/bin/time`` around
``.ci/run``.

The command benches print their own CPU time. Each ngspice run that a bench
starts, and each build and run of the model, goes through ``counted_run`` in
``model/run.py``, which takes the CPU seconds from the child's own rusage, so
runs made at once are told apart. The loop bench prints the CPU of its block
fit, settling run and transistor run separately.

Hosts
-----

The CPU seconds of one deck differ by about a factor of two between the hosts
that ran CI, and they also move with the load beside a run. CPU figures are
therefore compared only between runs on one host, or on hosts of one kind.

.. list-table::
   :header-rows: 1

   * - Host
     - CI runs
   * - 1
     - 78afe9e, and bd92cee on a host of the same kind (design review, row F17)
   * - 2
     - 7fcb82f, 69c43c8
   * - 3
     - 08ba406
   * - 4
     - cc089ca
   * - 5
     - fc99782
   * - 6
     - f9b7750, fdfdc66, 3271884

The records place 7fcb82f and 69c43c8 on another host than 78afe9e, and
08ba406 on another host than 69c43c8. The host of cc089ca (an eight-core
Intel Xeon at 2.60 GHz) is not recorded against the earlier ones, so it is
counted as a host of its own, and so is host 5 (an eight-core machine whose
transistor run at tt is compared with the review host's 357 CPU s below).
Host 6 is an eight-core Intel Xeon at 2.60 GHz, as host 4, but the two
were not compared, so it is counted as a host of its own. Neither 78afe9e nor bd92cee was run on
host 3, so it is not known whether host 3 is of host 1's kind, and
no figure of host 3 is set against the CI run of 78afe9e. The notes compare
the benches of 7fcb82f and 69c43c8 with each other
(``failures/ci-cpu-after-settling-and-pump.rst``).

Target
------

CI aims at 30 minutes of wall time on the host of the design review of
commit cb32f7f, on which the transistor run of the loop bench at tt took 357
CPU s. A run on another host is scaled to that host by its own transistor run:
the target is met when the run's wall time times 357 over that run's
``transistor_cpu_s`` at tt is at most 30 minutes. The whole run should also
stay near 200 CPU minutes, so that CI lands within its 120 minutes on a host
with two cores.

The earlier target, 60 % of the spec phase CPU of the CI run of 78afe9e, was
left out of reach after the three attempts of
``failures/ci-cpu-after-settling-and-pump.rst``. Its best figure came from
the CI run of bd92cee on host 1 (215 CPU minutes, 31.6 minutes of wall time,
72 % of that of 78afe9e).

Changes for the wall-time target
--------------------------------

The review's CI run of cb32f7f took 65.2 minutes of wall time and 316 CPU
minutes, and its logic bench, 13 Icarus suites one after another under the
single core that signoff gives a bench, ended 5 minutes after every other
bench of the spec phase. Three changes followed, each measured on one host
(host 5) against the figures before it.

#. The logic bench and the blocks bench's logic suites run in Verilator with
   ``--assert`` (``benches/logic_bench.sh``), compiled once into the bench's
   folder. The suite ``tt_fine_20`` took 177 CPU s in Icarus and 4.3 in
   Verilator, and the suite ``tt`` 48.8 and 1.1, both built from commit
   cb32f7f. The build takes about 45 CPU s. The whole logic bench then took
   68 CPU s and 48 s of wall time on eight cores, and the blocks bench at tt,
   run alone before the change to the fit below, 458 CPU s. The band-search
   fault, which reruns the logic bench, shrinks the
   same way.
#. The block fit, which the loop, blocks and gain benches each repeat, lost
   work that bought no accuracy. The pump, detector and divider decks skip
   gmin stepping, which failed before source stepping converged or took
   twice its iterations; the detector's aligned cycles run at half the
   period; the preset run starts its first step after 100 ns and takes a
   2 ns step. Each deck of the tt fit run alone, the old deck beside the new
   one, the thirteen decks took 238.7 CPU s before and 189.6 after: the two
   pump decks 17.0 and 18.9 against 6.9 and 5.8, the detector 26.6 against
   18.7, the divider 22.1 against 17.9 and the preset run 30.3 against 16.7,
   while the oscillator sweep (138 CPU s) did not change. The gain bench,
   old and new run back to back on four cores, printed 267.5, 291.7 and
   250.4 CPU s at tt, slow and fast before and 220.8, 257.1 and 209.5 after,
   although the same code varies by about 7 % between runs. Every fitted
   parameter stayed within 0.23 % (``preset_tau_s`` at slow), every band
   frequency was unchanged, and the gain bench's bandwidths, bands and codes
   were unchanged, with phase margins moved by at most 0.0001°. Shorter
   preset holds, coarser detector steps and shorter or coarser oscillator
   segments moved the fit beyond those bounds and were dropped.
#. Every deck bench prints its own CPU as ``cpu_s``
   (``benches/ngspice_cpu.sh``, called from the deck's control section, reads
   the ngspice process's user and system time), so that every bench of the
   spec phase can be summed below.

Third attempt
-------------

The CI run of f9b7750 on host 6 (below) scaled to 34.3 minutes. Its spec
phase took 2668 s of wall time, and it ended when the flow bench ended: the
flow started 1480 s into the phase, because signoff starts the runs that the
rows need in the order of the rows, the locked file's first, and the flow's
rows come after the pump's and the spur's, and it then ran 1185 s, 911 of
them in the detailed router. Every other run had ended by 2479 s, the last
being the pump at −40 °C, whose row is one of the project's own and so came
after every locked row. The runs' wall times summed to 18,877 s, 2360 s over
eight cores. The pytest suite ran before the signoff runs for 105 s of wall
time on one core. Four changes were measured on this host, each against the
figures before it:

#. The pump deck's tolerances, which the review named as the place to look.
   The deck of the tt sample 1 netlist of that run, with ``rusage all``
   after ``run``, as it stands (``abstol=1e-13``, ``vntol=1e-7``) and with
   the defaults (``1e-12``, ``1e-6``), side by side on a machine otherwise
   idle: 272.9 against 273.5 CPU s, 20,275 time points of which 2698
   rejected in both, 85,074 against 84,478 Newton iterations, and load time
   232.7 against 230.8 s. The timestep follows the truncation error, not
   these tolerances, so the deck keeps them. With trap and the default
   tolerances the same deck stopped on "timestep too small" at 3.67 µs on
   ``refin`` after 154 CPU s, as trap did before
   (``failures/pump-bench-timestep.rst``). The project was not changed.
#. The flow's floorplan (``flow/config.mk``). The flow of the tree of
   commit f959db3, run three times side by side with two threads each:
   at 50 % utilization and 0.60 placement density it took 910 s of wall time
   and 1665 CPU s, the detailed router starting from 2592 violations and
   taking 727 s; at 40 % and 0.50, 749 s and 1375 CPU s (2333 violations,
   569 s); at 30 % and 0.40, 622 s and 1099 CPU s (2209 violations, 441 s).
   Setup slack stayed at 1.267 and 2.622 ns at the slow and fast corners,
   and hold slack fell from 0.195 and 0.054 ns to 0.147 and 0.034 ns at 40 %
   (0.146 and 0.033 at 30 %). The flow takes 40 % and 0.50: the core grows
   by a quarter where 30 % would have made it two thirds larger for another
   127 s.
#. The order of the project's own rows in ``signoff/pll.toml``: the rows
   whose runs no locked row starts come longest first (the pump at −40 °C,
   then the temperature and gain benches), so that the pump at −40 °C no
   longer starts after the short bypass runs.
#. The pytest suite runs beside the signoff runs in ``make test``, and its
   log is printed before theirs; a failed test or a failed configuration
   each fail the target. A failing test and a configuration that ends
   SIGNOFF FAIL were each run through the target, with a stand-in for
   signoff, and each made it fail.

Outcome
~~~~~~~

The clean-clone CI run of commit fdfdc66, which holds the four changes,
passed with SIGNOFF PASS for both configurations, but it shared the host
with runs made for the next change: logic bench builds and runs with up to
eight suites at once, two copies of the logic and part of the pytest suite,
from about 7 to 28 minutes into its spec phase. It took 58.4 minutes of wall
time and 406 CPU minutes, the loop, pump, blocks, spur and clock benches printed 10 to
25 % more CPU than in the run of f9b7750, and the flow did not start until 1981 s into the spec phase.
Its figures are recorded in the table of whole runs but are not taken as a
measure of the changes.

The clean-clone CI run of commit 3271884 (the four changes and the band-step
suites of F25 to F28, which add about a second of CPU to the logic bench) ran
alone on host 6. It took 2603.8 s, 43.4 minutes, of wall time and 311 CPU
minutes against 51.2 and 345 for f9b7750 on the same host; the spec phase
took 2300 s against 2668, and the faults phase 290 s. The flow started
1355 s into the spec phase and took 943 s, its detailed routing step 651 s against
917 s, and it still ended the phase, 38 s after the pump at −40 °C. The
pytest suite, beside the signoff runs, took 421 s of wall time and ended
long before them. Every figure of the specification's rows equalled that of
the run of f9b7750 except the flow's hold slack (0.147 and 0.034 ns against
0.195 and 0.054 ns at the slow and fast corners).

Its tt transistor run took 426.4 CPU s against 533.2 in the run of f9b7750,
so by the target's measure it scales to 43.4 × 357 / 426.4 = 36.3 minutes,
above the 34.3 minutes of f9b7750. The measure divides by a transistor run
that itself speeds up when the host is less loaded, so it rewards a loaded
host; the 30 minutes are not met by either run, and the ``ci_cpu`` row keeps
the best figure by that measure, 34.3 minutes from f9b7750, with these three
attempts.

The clean-clone CI run of commit 5ccc2f8 (a refactor of the logic bench
after 3271884, with the same checks) ran alone on the same host and took
3091.7 s, 51.5 minutes, of wall time and 370 CPU minutes; its tt transistor
run took 523.3 CPU s, so it scales to 35.2 minutes, its spec phase took
2731 s and its faults phase 350 s, over the 5 minutes that the faults phase
aims at. The benches printed 11 to 43 % more CPU than in the run of 3271884
on the same code, and every figure of the rows was the same, so the host's
speed moved between the two runs by about as much as the changes gained.

Whole CI runs
-------------

Times are in minutes. The pll and chargepump columns are the two ``signoff
run`` commands, which run side by side, and the spec phase and faults are the
two phases of the pll configuration.

.. list-table::
   :header-rows: 1

   * - CI run
     - Host
     - Wall time
     - CPU
     - pll wall time
     - pll CPU
     - Spec phase wall time
     - Faults wall time
     - chargepump wall time
     - chargepump CPU
   * - 78afe9e
     - 1
     - not recorded
     - about 300
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
   * - bd92cee
     - 1
     - 31.6
     - 215
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
   * - 7fcb82f
     - 2
     - 86.0
     - 582
     - not recorded
     - not recorded
     - 65.7
     - 18.3
     - not recorded
     - not recorded
   * - 69c43c8
     - 2
     - 62.1
     - 427
     - 60.4
     - 399
     - 55.1
     - 5.3
     - 12.7
     - 26.5
   * - 08ba406
     - 3
     - 39.1
     - 258
     - 38.0
     - 242
     - 33.8
     - 4.2
     - 6.9
     - 14.8
   * - cc089ca
     - 4
     - 79.4
     - 389
     - 78.2
     - 373
     - 51.7
     - 26.5
     - 7.2
     - 14.9
   * - fc99782
     - 5
     - 40.0
     - 252
     - 38.1
     - 238
     - 33.4
     - 4.8
     - 5.6
     - 11.6
   * - f9b7750
     - 6
     - 51.2
     - 345
     - 49.2
     - 325
     - 44.5
     - 4.8
     - 8.1
     - 18.4
   * - fdfdc66 (host shared, see below)
     - 6
     - 58.4
     - 406
     - 58.2
     - 382
     - 51.6
     - 6.6
     - 9.8
     - 20.5
   * - 3271884
     - 6
     - 43.4
     - 311
     - 43.2
     - 293
     - 38.3
     - 4.8
     - 7.7
     - 15.9
   * - 5ccc2f8
     - 6
     - 51.5
     - 370
     - 51.4
     - 350
     - 45.5
     - 5.8
     - 7.8
     - 16.9
   * - a885010
     - 6
     - 47.5
     - 337
     - 47.3
     - 315
     - 41.3
     - 6.0
     - 8.8
     - 18.6

The faults phase of 7fcb82f was long because the pump reference fault reran
the blocks bench at three corners. That fault is now aimed at the bias bench.
08ba406 is the first of these runs that held the flow, bring-up and clock
benches and the band-bank fault. cc089ca added the fine sweeps of the ring's
speed across a band threshold to the logic bench and to each blocks bench's
logic suites, and the gain bench with the pump reference fault at three
corners. The logic bench runs its suites side by side in the spec phase, but
in the faults phase, where the band-search fault reruns it, its suites ran
one after another, and that run set most of the faults phase's 26.5 minutes.

Benches
-------

CPU minutes as the benches print them. The loop bench's total holds its block
fit, settling run and transistor run.

.. list-table::
   :header-rows: 1

   * - Bench
     - CI run (host)
     - tt
     - slow
     - fast
   * - loop
     - 69c43c8 (2)
     - 35.8
     - 34.7
     - 35.5
   * - loop, block fit
     - 69c43c8 (2)
     - 11.7
     - 12.1
     - 10.7
   * - loop, settling run
     - 69c43c8 (2)
     - 11.8
     - 12.1
     - 11.3
   * - loop, transistor run
     - 69c43c8 (2)
     - 12.2
     - 10.5
     - 13.5
   * - blocks
     - 69c43c8 (2)
     - 17.0
     - 16.9
     - 15.4
   * - spur
     - 69c43c8 (2)
     - 13.7
     - 12.5
     - 14.4
   * - loop
     - 08ba406 (3)
     - 19.2
     - 18.7
     - 18.9
   * - loop, block fit
     - 08ba406 (3)
     - 6.3
     - 6.6
     - 5.7
   * - loop, settling run
     - 08ba406 (3)
     - 6.2
     - 6.3
     - 6.0
   * - loop, transistor run
     - 08ba406 (3)
     - 6.6
     - 5.9
     - 7.2
   * - blocks
     - 08ba406 (3)
     - 8.5
     - 8.8
     - 8.6
   * - spur
     - 08ba406 (3)
     - 7.4
     - 6.7
     - 8.7
   * - loop
     - cc089ca (4)
     - 19.2
     - 19.0
     - 19.1
   * - blocks
     - cc089ca (4)
     - 16.0
     - 15.5
     - 16.5
   * - gain
     - cc089ca (4)
     - 6.7
     - 7.1
     - 6.4
   * - loop, transistor run
     - 78afe9e (1)
     - 5.8
     - not recorded
     - not recorded

Ratios between the parts of one run do not depend on the host. The settling
run costs 0.8 to 1.2 times the transistor run beside it, where it cost 2.0
before its oscillator became a phase accumulator (``loop.rst``). The pump
bench's decks of 78afe9e and 7fcb82f, run side by side on one host on the tt
sample 1 netlist of the CI run of 7fcb82f, took 784 and 551 CPU s, so the
newer deck takes 0.7 of the older one's CPU.

Runs outside CI
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Circuits
     - CPU minutes
   * - ``signoff sim signoff/chargepump.toml pumpcell --corner slow,fast
       --samples 6``, twelve samples
     - drawing of 8bfbe9a, run at commit ce6c7e5
     - 21.7
   * - ``make loop-full``, whole 2 µs transistor loop at tt, slow and fast
     - commit 26ecafd, extracted pump
     - 44.1, 37.2 and 45.3

Closing CI run
--------------

The clean-clone CI run of commit fc99782 on host 5 took 40.0 minutes of wall
time and 252 CPU minutes (``/usr/bin/time`` around ``.ci/run``). Its tt
transistor run took 302.4 CPU s, so the run scales to 47.2 minutes on the
review host, against the 30 minutes of the target, which stays unmet in
``signoff/pending``. The spec phase took 33.4 minutes of wall time and the
faults phase 285 s. That run failed its faults phase only because the
swapped-step copy stood as a fault: its bench stopped on the assertion
``band_step_toward_target``, which ``signoff run`` counts as an error and not
as a failed row. The fault entry was then taken out, and the configuration
was not run again.

CPU seconds of the spec phase's benches as each printed them. The logic,
reset, flow and bring-up benches print no CPU (the logic bench took 68 CPU s
in a run alone), and the pump bench's run at the slow corner at −40 °C
printed none.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - pump, six samples each
     - 1396
     - 1334
     - 1383
     - 4113
   * - loop
     - 855
     - 840
     - 854
     - 2549
   * - blocks
     - 447
     - 467
     - 435
     - 1349
   * - spur
     - 401
     - 362
     - 459
     - 1222
   * - clock, six samples each
     - 234
     - 247
     - 283
     - 764
   * - gain
     - 238
     - 261
     - 229
     - 728
   * - ring
     - 114
     - 106
     - 120
     - 340
   * - temperature
     - no row
     - 126
     - 135
     - 261
   * - bypass and bias
     - 4
     - 4
     - 4
     - 12

These sum to 11,338 CPU s, 189 CPU minutes, of the pll configuration's spec
phase. The flow bench, the reset test, the bring-up run and signoff's own
work are not counted in it.

CI run of f9b7750
-----------------

The clean-clone CI run of commit f9b7750 (the lock split, no change to a
bench) on host 6 took 3069.7 s, 51.2 minutes, of wall time and 345 CPU
minutes (``/usr/bin/time`` around ``.ci/run``), and both configurations
ended SIGNOFF PASS. Its tt transistor run took 533.2 CPU s, so the run
scales to 51.2 × 357 / 533.2 = 34.3 minutes on the review host, against the
30 minutes of the target. The transistor run's CPU on host 6 moves with the load: it took 426.4 CPU s
in the CI run of 3271884 on the same host (below). The spec phase
took 2668 s and the faults phase 286 s of wall time; the pll configuration
took 49.2 minutes and 325 CPU minutes, the chargepump configuration 8.1
minutes and 18.4 CPU minutes beside it.

CPU seconds of the spec phase's benches as each printed them. The logic,
reset, flow and bring-up benches print no CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - pump, six samples each, and the slow corner at −40 °C
     - 2362
     - 1959 and 294
     - 1924
     - 6538
   * - loop
     - 1378
     - 1347
     - 1388
     - 4113
   * - loop, block fit
     - 318
     - 347
     - 305
     - 970
   * - loop, settling run
     - 526
     - 529
     - 496
     - 1552
   * - loop, transistor run
     - 533
     - 471
     - 587
     - 1591
   * - spur
     - 493
     - 455
     - 606
     - 1554
   * - blocks
     - 493
     - 507
     - 485
     - 1485
   * - clock, six samples each
     - 256
     - 312
     - 419
     - 986
   * - gain
     - 286
     - 304
     - 271
     - 861
   * - ring
     - 160
     - 149
     - 167
     - 476
   * - temperature
     - no row
     - 190
     - 203
     - 393
   * - bypass and bias
     - 5
     - 5
     - 6
     - 15

The benches sum to 16,421 CPU s, 274 CPU minutes, of the pll
configuration's spec phase (the loop's three parts counted once, in its
total).

What the bench tables leave out
-------------------------------

The tables above count the CPU that each bench prints. They leave out the
``post.py`` runs that read the pump, ring and clock benches' logs (each ended
within a second of its start in the CI run of f9b7750, by its log's times),
the logic, reset, flow and bring-up benches, which print no CPU, the
chargepump configuration (whose total is in the table of whole runs), and
signoff's own work. ``benches/divider.sp`` runs only in
``benches/crossings.toml``, outside CI, so no CI table holds it; the divider
decks of the block fit are counted in the loop, blocks and gain benches,
which run each deck through ``counted_run``.

CI run of 3271884
-----------------

CPU seconds of the spec phase's benches as each printed them, in the
clean-clone CI run of commit 3271884 on host 6. The logic, reset, flow and
bring-up benches print no CPU (the flow's detailed router took 990 CPU s by
its own log).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - pump, six samples each, and the slow corner at −40 °C
     - 1970
     - 1851 and 277
     - 1965
     - 6064
   * - loop
     - 1201
     - 1188
     - 1200
     - 3589
   * - loop, block fit
     - 371
     - 393
     - 358
     - 1122
   * - loop, settling run
     - 403
     - 418
     - 366
     - 1187
   * - loop, transistor run
     - 426
     - 377
     - 476
     - 1279
   * - blocks
     - 524
     - 521
     - 490
     - 1535
   * - spur
     - 486
     - 448
     - 537
     - 1471
   * - gain
     - 275
     - 300
     - 259
     - 833
   * - clock, six samples each
     - 243
     - 265
     - 289
     - 796
   * - ring
     - 120
     - 110
     - 129
     - 359
   * - temperature
     - no row
     - 129
     - 141
     - 270
   * - bypass and bias
     - 4
     - 5
     - 5
     - 14

The benches sum to 14,930 CPU s, 249 CPU minutes, of the pll
configuration's spec phase (the loop's three parts counted once, in its
total).

CI run of a885010
-----------------

The clean-clone CI run of commit a885010 (the review repairs F21 to F24) ran
alone on host 6 and took 2852.5 s, 47.5 minutes, of wall time and 337 CPU
minutes. Its tt transistor run took 416.3 CPU s, so it scales to 40.8 minutes,
against 36.3 for 3271884 on the same host. The spec phase took 2476 s, the
faults phase 360 s and the pytest suite, beside them, 468 s (516 tests).

The commit added three runs or parts of runs to the spec phase: the gain
bench at the slow corner at −40 °C for the three slow and cold rows
(372 CPU s), the bring-up with its own Verilator build in each blocks bench
(the blocks bench took 614 to 666 CPU s against 490 to 524), and the flow's
area figure, which costs nothing. The phase ended with the pump bench at the
slow corner at −40 °C, which signoff started 2033 s into the phase, after
every run of the locked rows, and which ended it at 2472 s. The faults phase
took 360 s against 290 s, and its runs were not timed one by one.

CPU seconds of the spec phase's benches as each printed them. The logic,
reset, flow and bring-up benches print no CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - pump, six samples each, and the slow corner at −40 °C
     - 1958
     - 1856 and 298
     - 1965
     - 6076
   * - loop
     - 1196
     - 1198
     - 1230
     - 3623
   * - loop, block fit
     - 380
     - 408
     - 374
     - 1161
   * - loop, settling run
     - 400
     - 411
     - 376
     - 1186
   * - loop, transistor run
     - 416
     - 379
     - 479
     - 1275
   * - blocks
     - 662
     - 666
     - 614
     - 1942
   * - spur
     - 552
     - 505
     - 663
     - 1720
   * - gain, and the slow corner at −40 °C
     - 299
     - 334 and 372
     - 302
     - 1307
   * - clock, six samples each
     - 287
     - 297
     - 345
     - 929
   * - ring
     - 142
     - 129
     - 151
     - 422
   * - temperature
     - no row
     - 156
     - 166
     - 322
   * - bypass and bias
     - 5
     - 5
     - 5
     - 15

The benches sum to 16,356 CPU s, 273 CPU minutes, of the pll
configuration's spec phase (the loop's three parts counted once, in its
total). The longest bench was the loop bench at fast, 1230 CPU s.
