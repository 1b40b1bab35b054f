Kit cells placed by their bounding boxes
========================================

Cause
-----
The first drawing of the tap select row placed each kit cell at the bounding
box width of the cell before it. That box includes the n-well, which reaches
0.24 µm past the cell boundary on both sides (0.27 µm on sg13g2_nor2b_1). The
sg13g2_nor2_1 then took 2.40 µm instead of 1.92 µm and the sg13g2_nor2b_1
2.91 µm instead of 2.40 µm, so the cells after them sat up to 0.99 µm east of
the pin positions that the wiring assumed. One PMOS tap switch gate contact
landed on the active edge of the ladder top switch, and the kit's deck reported
Cnt.b, Cnt.e, Cnt.f, Gat.d and M1.b there.

Fix
---
Each kit cell is now advanced by the width of its boundary shape (layer
189/4), which is the placement pitch of the row. The n-wells of neighbouring
cells overlap as they do in a placed row.
