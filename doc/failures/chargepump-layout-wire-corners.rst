Notches where two wires meet at a corner
========================================

Cause
-----
``Drawing.wire`` draws a path whose ends stop flush at its first and last
points. In the first drawing of the ladder group, each tap ran up the channel
beside the ladder in one wire and turned into the switch rows in another that
started at the same corner point. The two 0.2 µm wires then missed the outer
quarter of the corner, a 0.1 µm square notch, and the kit's deck reported M2.a
at the five corners.

Fix
---
The group draws its Metal2 and Metal3 wires with square ends that reach half
the wire width past each end point, so two wires that meet at a point fill the
corner. A single path through the corner point does the same, because the path
joins its own segments.
