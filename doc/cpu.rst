CPU time of CI
==============

CI runs ``.ci/run`` on a clean clone, and that script runs ``make test``. After
the pytest suite, the Makefile starts ``signoff run`` on ``signoff/pll.toml``
and ``signoff/chargepump.toml`` at once, so that the short runs of one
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

The records place 7fcb82f and 69c43c8 on another host than 78afe9e, and
08ba406 on another host than 69c43c8. The host of cc089ca (an eight-core
Intel Xeon at 2.60 GHz) is not recorded against the earlier ones, so it is
counted as a host of its own. Neither 78afe9e nor bd92cee was run on
host 3, so it is not known whether host 3 is of host 1's kind, and
no figure of host 3 is set against the CI run of 78afe9e. The notes compare
the benches of 7fcb82f and 69c43c8 with each other
(``failures/ci-cpu-after-settling-and-pump.rst``).

Target
------

The spec phase's CPU was to fall to 60 % of that of the CI run of 78afe9e,
which took about 300 CPU minutes, so to about 180. On host 1 the clean-clone
CI run of bd92cee took 215 CPU minutes and 31.6 minutes of wall time, 72 % of
that of 78afe9e. This is the best figure against the target from one host.
Like 78afe9e, bd92cee held neither the flow, bring-up and clock benches nor
the band-bank fault. The CI run of cc089ca (389 CPU minutes) ran on host 4,
where 78afe9e was not run, so it is not set against the target. The target is
not met, and ``ci_cpu`` stays in
``signoff/pending`` with the three attempts that
``failures/ci-cpu-after-settling-and-pump.rst`` records.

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
