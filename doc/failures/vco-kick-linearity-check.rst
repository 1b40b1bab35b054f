Linearity check on kicks where the ISF is near zero
===================================================

Cause
-----
The kick run placed two kicks of twice the charge half a cycle apart and
compared the larger expected shift with twice the fitted ISF there. At the
fast corner both landed where Γ is small (phases 0.66 and 0.16 after the
rising crossing), so the ratios read −0.33 and 2.1 from shifts of a few
femtoseconds, and the budget stopped although the kicks were small.

Fix
---
Four double kicks are placed a quarter cycle apart, and the check takes one
least-squares slope of their shifts against twice the fitted ISF at their
phases, so the kicks near the ISF's peak carry the figure.
