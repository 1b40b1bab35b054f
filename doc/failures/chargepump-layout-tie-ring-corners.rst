Contacts at the corners of a tie ring
=====================================

Cause
-----
The n-well tie ring around the up rows was first drawn from four ntap1 PCells
that abut at the corners. Each PCell spreads its contacts over its own length
and leaves whatever is over at its ends, so the last contact of a column and
the first of a row came 0.17 µm apart, against the 0.18 µm of Cnt.b. The deck
reported 12 markers, three at each corner. Whether a corner passes depends on
the lengths, and the substrate ring of the down rows passed by chance.

Fix
---
The ring columns now stop 0.1 µm short of the rows, and a plain active
rectangle over the full column joins them. Every contact keeps at least
0.07 µm of active to the end of its PCell, so the contacts at a corner are then
at least 0.24 µm apart, whatever the lengths.
