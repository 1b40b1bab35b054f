Metal2 area in a stacked via
============================

Cause
-----
The kit's via_stack from Metal1 to Metal3 with two cuts in a row holds a Metal2
landing of 0.70 µm × 0.20 µm, which is 0.140 µm² against the 0.144 µm² of M2.d.
Where no wire touched that Metal2, as on the supply strap over the vdd rail and
the n-well tie and under the vss pad on the ladder's substrate ring, the kit's
deck reported M2.d. A single cut holds less still. The Metal1 of a poly contact
(0.26 µm × 0.16 µm) is under the 0.09 µm² of M1.d in the same way.

Fix
---
Every Metal1 to Metal3 stack of the ladder group gets a 0.80 µm × 0.40 µm
Metal2 landing. Every gate contact gets a 0.32 µm square of Metal1, and a
0.40 µm square of Metal2 where it goes up to Metal3.
