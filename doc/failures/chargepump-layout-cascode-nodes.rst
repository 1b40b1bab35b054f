Cascode source nodes of the trim groups
=======================================

Cause
-----
The first drawing of the source rows placed one cascode finger straight over
each unit finger and joined the two with a short Metal1 strap. Each finger
pair then had its own node between unit and cascode, while the schematic has
one such node for each group (``dnfix``, ``dnbit3``, ``upfix`` and so on), and
netgen merges only devices in parallel. The group extracted 68 NMOS and 64
PMOS devices after merging against 28 and 26 in the schematic, with 76 nets
against 37, and did not match.

Fix
---
A Metal2 line for each node that more than one finger shares now runs between
the unit row and the cascode row, and every strap has a via onto its own line.
That is six lines on the down side and five on the up side, at 0.6 µm pitch.
The layout matches uniquely, 67 devices and 37 nets.
