Repeated time points in the band sweep's table
==============================================

Cause
-----
In the 80-segment band sweep of ``benches/fit.py``, ngspice wrote the same time
point several times at a step of the vctrl and band sources (at 1.025 us at
tt), where it had cut the time step to almost nothing. The table reader of the
measurements rejects a time scale that does not rise, so the first full sweep
gave no frequencies after 3.5 CPU minutes.

Fix
---
The fit reads its tables with its own reader, which drops a repeated time point
and still fails on a time that goes backwards, a short row or a value that is
not a number.
