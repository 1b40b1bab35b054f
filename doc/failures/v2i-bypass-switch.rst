Offset low-pass bypass that did not conduct
===========================================

Cause
-----
The bypass across the 250 kΩ filter resistor was a single NMOS driven by
``byp``. The offset reference diode sits near 0.77 V, so with ``byp`` at
1.2 V the switch had about 0.43 V of gate drive against a body-raised
threshold and stayed off. An ac run from ``iofs`` to the filtered gate gave
a pole of 145 kHz with ``byp`` high, against 95 kHz with it low.

Fix
---
A PMOS driven from an inverted ``byp`` is placed in parallel with the NMOS.
With ``byp`` high the pole moves to 9.3 MHz.
