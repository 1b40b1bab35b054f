Coarse range too narrow at the fast corner
==========================================

Cause
-----
The bank was first sized for a coarse range near 2.2 : 1 at tt. The frequency
at one band and control voltage differs by about 1.6 times between the fast
and slow corners, so the slowest band of the fast corner stayed at 791 MHz at
0.35 V, above the 760 MHz that the band set must reach.

Fix
---
The unit capacitor is 1.78 µm square (4.8 fF), which gives a coarse range of
about 2.7 : 1 at tt. The fast corner now reaches 710 MHz at band 15 and
0.35 V, and the slow corner reaches 1206 MHz at band 0 and 0.85 V. The
larger step at code 0 is covered by the tuning range, which is at least 12 %
at every corner.
