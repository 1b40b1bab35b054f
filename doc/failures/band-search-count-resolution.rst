Band search one band off near a threshold
=========================================

Cause
-----
The logic bench's fast suite, run with the parameters that the blocks bench
fitted at the fast corner, failed one point of its band sweep. At N = 18 with
the tuning scaled by 0.94 the search ended on band 10, 3.5 % from the target,
although band 11 lies 1.6 % from it. Each trial compared a single 32-cycle
count of ``fcal`` with its threshold. That count is off by up to one, which is
1.4 % of the 4N target at N = 18, so a band lying that close to its threshold
was judged on the wrong side of it. The search then ends up to two counts
(2.8 %) further from the target than the nearest band, where the bench allows
one count in 4N plus 0.5 % for the bank's step model.

Fix
---
A trial whose count lies within one count of its threshold keeps counting for
a second 32-cycle window on the same start sample and is judged on the
64-cycle count against twice the threshold. The same point now ends on
band 11 and the fast suite passes on the fit. An extension costs 32 reference
cycles (0.64 µs), so four extended trials add 2.56 µs to a cold start.
