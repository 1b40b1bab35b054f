Trim code that changed between two calibrations
===============================================

Cause
-----
With ``TRIM_GAIN`` lowered from 7735 to 7450 to centre the bandwidth, the
trim's quotient G·N/span at tt and N = 16 came to 15.5, on a rounding edge.
The bring-up run's cold start counted a span of 30 and chose code 8, and its
return from N = 20 counted 31, one count more from the phase of ``fcal``
against the window, and chose code 7, so its check ``ratio_16_repeat``
failed. The logic bench and the model's cold starts did not see it, because
each calibrates once at a ratio.

Fix
---
The default gain is 7390 (28.87), near the low end of the range 7379 to 7521
that centres the bandwidth within 1 % of 2.0 MHz on the committed fits, and
the quotient at tt and N = 16 is then 15.4 for a span of 30 and 14.9 for 31,
so both calibrations choose code 7. A one-count change of the span moves the
quotient by about 3 %, so a corner and ratio whose quotient lies that close to
an edge can still change by one code between calibrations
(``doc/registers.rst``, Trim).
