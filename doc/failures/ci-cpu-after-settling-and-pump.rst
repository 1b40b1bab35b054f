CI time after the settling run and pump bench were cut
======================================================

Cause
-----
The settling run's oscillator became a phase accumulator stepped finely only
around the reference edges, and the pump bench now pulses only in the cycles
that it measures. The settling run fell from 2.0 to 0.8 to 1.2 times the CPU of
the transistor run beside it, and a pump bench sample to about 0.6 of its
earlier CPU (70 % when both decks later ran side by side on one netlist,
below). In the same change the blocks bench began to run its corner's
logic suites on its own fit, and the spur bench takes lock points over the
wider verified window, so both cost more than before. The CI run of commit
7fcb82f took 86.0 minutes of wall time and 582 CPU minutes in all (pll spec
65.7 minutes, faults 18.3), against 99.9 minutes for the CI run of 7e1a4bd on a
host of the same kind. The faults phase was long because the pump reference
fault reran the whole blocks bench, logic suites and noise runs included, at
three corners.

Fix
---
Three changes were made after the profile below. The pump reference fault is
aimed at the bias bench's row ``pump_unit_icp_r``, which runs the bias deck at
three corners in seconds, in place of the whole blocks bench. The down
cascodes of the pump's source rows are drawn in 8 µm fingers, one device a
group, which takes the extraction from 379 to 362 transistors
(``ci-cpu-cascode-fingers.rst``). Each configuration's ``signoff run`` is timed
by ``/usr/bin/time`` in the Makefile, so that CI prints the CPU of the pll
configuration, spec phase and faults together, beside that of the pump's own
configuration.

The CI run of commit 69c43c8 took 62.1 minutes of wall time and 427 CPU
minutes in all. The pll configuration took 60.4 minutes of wall time and 399
CPU minutes, its spec phase 55.1 minutes and its faults 5.3, and the
chargepump configuration 26.5 CPU minutes beside it. Against the CI run of
7fcb82f the loop bench's CPU stayed within 3 % at each corner, while the
blocks bench fell from 20.7 to 23.5 to 15.4 to 17.0 CPU minutes and the spur
bench from 16.5 to 19.7 to 12.5 to 14.4. Both hold the extracted pump, which
has 4.5 % fewer devices since commit 8bfbe9a, and their decks did not change
otherwise. CPU readings also vary with the load beside a run, so these runs
do not show how much of the fall is the pump's.

The target stays out of reach. The attempts, each with what it gained:

#. Settling run on a phase accumulator and pump pulses only in measured
   cycles (commit 7fcb82f): settling run 0.5 of its CPU, a pump sample 0.7,
   CI 582 CPU minutes in all.
#. Tolerances, integration method and step limit of the pump bench (the
   profile below): no variant saved CPU beyond the spread of the readings.
#. Source cascodes in fewer fingers (commit 8bfbe9a): six pump samples at tt
   took 2987 against 3037 CPU s, 1.6 %. The up cascodes cannot take wider
   fingers, because the kit's PMOS model loses most of its current per width
   above 12 µm fingers.

The pump bench's CPU is its measured cycles times the cost of a cycle. The
cycles are set by its row (every code, both window ends, three measured cycles
a segment, six samples at three corners), and the cost of a cycle by the
extracted device count, which the finger-width rules of the mirrors and now
the PMOS model hold where it is. The blocks and spur benches grew with review
repairs that their rows need. The item stays in ``signoff/pending`` as
``ci_cpu``. Its best figure comes from one host: on a host of the kind that
ran the CI run of 78afe9e, the clean-clone CI run of bd92cee took 215 CPU
minutes and 31.6 minutes of wall time, 72 % of that of 78afe9e against the
60 % that was set (design review, row F17). CPU is compared only between runs
on one host (``../cpu.rst``).

Profile of the pump bench and the block fit
-------------------------------------------
Runs made outside CI on the run folders that the CI run of commit 7fcb82f
left (tt, pump sample 1 and the blocks bench), each deck in its own ngspice
run, with six to eight other runs on the eight cores. CPU seconds are from
``/usr/bin/time``; timepoint counts from ``rusage all``.

The pump bench's first two codes (760 ns of its 6.08 µs), measurements left
out:

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU s
     - Accepted / rejected timepoints
   * - as in the bench: gear, abstol 1e-13, vntol 1e-7, step limit 2 ns
     - 77.9
     - 2187 / 324
   * - gear with the default tolerances
     - 73.5
     - 2187 / 324
   * - abstol 1e-12
     - 76.6
     - 2187 / 324
   * - vntol 1e-6
     - 85.5
     - 2187 / 324
   * - trapezoidal, tight tolerances
     - 74.4
     - 1795 / 112
   * - step limit 10 ns
     - 84.0
     - 2020 / 324
   * - schematic pump in place of the extraction
     - 37.6
     - 2294 / 391
   * - reference and divider held low (no measured cycle)
     - 28.3
     - 730 / 69

What these runs show:

- The tolerances are not where the time goes: every variant lies within the
  spread of CPU readings on a loaded machine, and the gear variants take
  the same timepoints. Loosening them would save nothing measurable and
  risk the stops that they cured.
- The extracted pump (379 transistors against 99 schematic instances, and
  about 800 parasitic capacitors) doubles the bench's CPU. The cost grows
  roughly with the transistor count, so fewer fingers cut the bench only in
  proportion: the groups that may take wider fingers without breaking a
  mirror's finger width (input pairs, cascodes, the NMOS mirror pair and
  the trim sources' cascodes) hold about 110 of the 379 transistors; in
  half as many fingers or fewer they would save about 70, about 12 % of the
  transistors in the bench.
- Each measured cycle costs about 2.8 CPU s, two thirds of the bench. The
  third measured cycle of a segment is not waste: the first and third
  cycles with the divider early drew charges that differ by up to 1.1 fC,
  about 30 ps of phase at the pump current, so a bench that measured only
  one of them could move a segment's static phase error by about 15 ps.

The block fit at tt, its decks run four at a time: oscillator sweeps 247 CPU s
(four parts and the probe), pump currents 134, preset 83, detector 57,
divider 44, startup 11, filter 4, v2i 1; in all about 580 CPU s against the
749 that the fit printed in CI with eight runs at once. The noise runs of the
blocks bench take another 287 CPU s, of which the two kick runs take 244.

The whole pump decks of commits 78afe9e and 7fcb82f, on the same tt sample 1
netlist and run side by side, took 784 and 551 CPU s: the newer deck takes 70 %
of the older one's CPU on this host, where the ``pump-bench-cpu.rst`` table
gave 60 % from runs under different loads.

None of these runs changed the project.
