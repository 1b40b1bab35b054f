Band search judged only by the settled control voltage
======================================================

Cause
-----
The first band sweep of the logic bench passed a point when the loop locked
with vctrl inside 0.35 to 0.85 V. With the planted fault
``tests/faults/band-search-no-half-step.patch``, which compares each trial
count with the target itself, that bench still printed ``failures = 0`` (a
scratch run on a copy of the model of that time). The check after the Kvco
counts moved the band back where the truncated search had left vctrl outside
its window, at the cost of a 19.8 µs cold start, and elsewhere the band one
step too fast still locked inside the window.

Fix
---
The bench reads the band table of the parameter file, finds the band nearest
the target at the middle ladder tap (times ``fvco_scale``), and requires the
band that the search hands to the Kvco counts to be as near within one count
in 4N plus 0.5 %. Every cold start and sweep point checks it. With the fault,
five of the 21 sweep points fail.
