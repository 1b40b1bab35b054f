Pump bench measured the low level while the trim settled
========================================================

Cause
-----
The pump bench stepped the pump code every 300 ns and measured its first
level from 75 to 135 ns after each step. A trim bit that turns on pulls the
pump's reference aside for 60 to 120 ns while its gate line charges
(``spur-bench-trim-settling.rst``), so the first level was read before the
current had settled. In sample 1 at tt (extracted pump, ``signoff sim`` of
the old bench) the 0.35 V figure rose where bit 0 turns on, at codes 1, 3
and 7.

Fix
---
The bench now holds each code for 380 ns and lets the trim settle for 140 ns,
so the first level is measured from 155 ns after the step. The cycles in
which the trim settles carry no detector edges (``pump-bench-cpu.rst``), so
the longer wait adds little run time.

Static phase error at the low level in sample 1 at tt, extracted pump, from
``signoff sim`` of the old bench and of the new one (ps):

.. list-table::
   :header-rows: 1

   * - Code
     - Old bench, 0.35 V
     - New bench, 0.34 V
   * - 0
     - 15.29
     - 23.41
   * - 1
     - 22.30
     - 26.46
   * - 2
     - 20.97
     - 21.49
   * - 3
     - 20.02
     - 20.58
   * - 4
     - 16.55
     - 17.10
   * - 6
     - 14.92
     - 15.52
   * - 7
     - 19.75
     - 18.11
   * - 8
     - 16.93
     - 17.60

Most codes read about 0.5 ps higher at 0.34 V. Code 7 fell by 1.6 ps, so
about 2 ps of its rise was settling. The rise at code 1 is not settling. Two
short runs of the new bench over its first two codes in the same sample
showed this. With the low level at 0.35 V they read 15.28 and 22.36 ps for
codes 0 and 1, as the old bench did. With bit 0 turned on 160 ns earlier,
which gives code 1 315 ns to settle, code 1 read 26.45 ps against 26.46 ps.
Codes 0 and 1 carry the least pump current, and their static phase error
grows fast as the control voltage falls towards the window's low end
(``pump-bench-window.rst``).
