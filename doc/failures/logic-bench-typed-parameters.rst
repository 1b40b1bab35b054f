Logic verified on parameters that predate the block fit
=======================================================

Cause
-----
The logic bench ran only on the typed parameter files, whose pump currents
were 34 to 39 % above the fit, whose preset settled in 1.5 ns against 21 to
45 ns in the fit, and whose detector delay was 40 % short. The band search's
miss described in "Band search one band off near a threshold" showed only on
the fitted parameters of the fast corner, so no row covered it.

Fix
---
The blocks bench writes the suites of its corner (the suite named as the
corner and the variants written from its file) with its own ``model.params``
in place of the typed file and runs them through ``make logic-bench``. The
failed checks are printed as ``fit_logic_failures``, judged by the row
``logic_on_fit`` at every corner, and a suite that does not compile, stops or
prints no DONE line fails the bench. A crossing corner runs the suites of the
corner that shares its process. The typed files now hold the fits of blocks
bench runs, named in their first lines.
