Pump bench stop on the detector's reset edge
============================================

Cause
-----
In the CI run of commit 7e1a4bd the pump bench's fifth mismatch sample at tt
stopped at 26.3 ns on "timestep too small", which ngspice blamed on
``refin``. The run, repeated on its own, stopped at the same time. The
largest step in its last time point is the detector's reset line
(``xpfd.rstb``) rising from 0 to 0.55 V half a nanosecond after the up and
down pulses end. Gear with ``maxord=2``, a tenfold ``itl4`` and a larger
``gmin`` all stopped at the same point.

Fix
---
The bench runs gear with ``abstol=1e-13`` and ``vntol=1e-7``, ten times
tighter than the defaults. The failing sample then ran through 200 ns in 66
CPU seconds, and the first sample at tt, which ran through before, took the
same 979 time points and 64 s against 65 s with the defaults over those
200 ns. A 0.2 ns step limit (77 s), trap (56 s) and ``reltol=1e-4`` (over
100 s) also got past the reset edge. Trap is not taken, because it stopped at
slow and fast before (``pump-bench-timestep.rst``).

Tolerances in force
-------------------
Each option of the bench's transient cured one stop, all on "timestep too
small":

.. list-table::
   :header-rows: 1

   * - Option
     - Stop that it cured
   * - ``method=gear``
     - The first bench with trap, at a clock edge after 2 µs at the slow and
       fast corners (``pump-bench-timestep.rst``).
   * - 2 ns step limit
     - The same stops, together with gear.
   * - ``abstol=1e-13``, ``vntol=1e-7``
     - Sample 5 at tt on the detector's reset edge at 26.3 ns, above.

The bench without edges in its unmeasured cycles (``pump-bench-cpu.rst``) keeps
all three. Its first detector edge comes at 165 ns, so the edge at 26.3 ns no
longer exists, but the default abstol and vntol were not run on it. Over the
first 200 ns of the old bench they took the same 979 time points and the same
CPU time, so loosening them would save no CPU.
