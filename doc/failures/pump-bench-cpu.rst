Pump bench pulsed in cycles that it never measured
==================================================

Cause
-----
The pump bench drove the detector with a reference and a divider edge in all
15 cycles of each code, but it measured only 9 of them. The three cycles in
which the trim settled and the first cycle of each level, which holds the
filter, carried up and down pulses like the others. Each detector and pump
edge costs the solver many short steps, so these 6 cycles took a large share
of the run, and with 18 runs the bench was the largest CPU item of CI.

Fix
---
The reference and divider sources are PWL sources with edges only in the
measured cycles. Both stay low in every other cycle, so the detector rests
with both flops reset, which is the state in which each measured cycle found
it before. Real edges still pass through the kit buffers and the real
detector. In sample 1 at tt the detector's reset pulse read 252.0 ps against
252.1 ps before. Over the first two codes, run with the low level at 0.35 V,
the low and middle levels moved by at most 0.06 ps. Four pulses added at the start
of that run moved code 0 by 0.08 ps, so the bench needs no warm-up cycles.

CPU time of ``signoff sim signoff/pll.toml pump --samples 6``, extracted
pump, on a shared 8-core machine (s):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Mean of a sample
     - Largest sample
   * - old
     - tt
     - 1330
     - 1400
   * - new
     - tt
     - 797
     - 905
   * - new
     - slow
     - 771
     - 831
   * - new
     - fast
     - 785
     - 892

The means are the run's total CPU time over its samples. The old bench's
figure comes from samples 1 to 3 only, and its largest sample is estimated
from ``ps`` readings taken before it ended. Those of the new bench are the
last ``ps`` readings, taken every 10 s. The old bench ran while the machine
was more heavily loaded, which may have raised its CPU time. At tt the new
bench takes 60 % of the old one's CPU time, although it runs 6.08 µs against
4.8 µs for its longer trim settling (``pump-bench-trim-settling.rst``).
