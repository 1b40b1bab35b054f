Offset current drift over temperature
=====================================

Cause
-----
``iofs`` comes from the beta multiplier and measures 15.7 µA at −40 °C,
20.1 µA at 27 °C and 27.6 µA at 125 °C (tt). With most of the tail current
taken from it, a ring calibrated cold would run several percent fast when
hot, a large part of the 12 to 16 % tuning range. The same rise made the
tuning range at the hot slow corner the smallest of all corners.

Fix
---
A PMOS with its gate on ``vss`` (``xm2``, 2.6 µm / 2 µm) adds about 40 µA
into the offset reference diode. Its current falls with temperature, and the
sum stays within a few percent. It enters ahead of the low-pass, so its
supply noise is filtered with the rest of the offset. Band 7 at 0.60 V now
reads 852, 838 and 845 MHz at −40, 27 and 125 °C.
