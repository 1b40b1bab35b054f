Band step never taken by the logic bench
========================================

Cause
-----
The check after the Kvco counts steps one band when the target lies outside
the band's window, but the search keeps the band nearest the target at the
middle tap, and the measured tuning curves are wide enough that its window
almost always holds the target. No start of the logic bench's fine sweeps
stepped, because the slow N = 20 sweep was centred on the band 1 and 2
threshold and not on the band 0 and 1 threshold near a ring scale of 0.940,
where the slow fit's curves leave a gap. A copy of the logic with the step
sent the wrong way passed every suite.

Fix
---
Two suites write variants of the tt file whose tuning is bent about 0.60 V
(``gain`` below it and ``gain_above`` above it) and anchor one band, so that
the search's band misses the target once on each side and the check steps
toward it. Each case reads the stepped bit over APB and checks the final band,
the trim code on the scaled span and the lock. The slow N = 20 sweep now runs
across the band 0 and 1 threshold. The assertion ``band_step_toward_target``
in ``rtl/pll_ctrl.sv`` holds every step to one band toward the target. The
copy made by ``tests/faults/band-step-swapped.patch`` is stopped by that
assertion, so it is run by hand and not as a fault of ``signoff run``, which
counts a bench that stops as an error and not as a failed row (the CI run of
commit fc99782, where it stood as a fault, failed its faults phase so).
