Buffer mirrors in wider fingers
===============================

Cause
-----
To cut the extracted device count, the buffer was first redrawn with every
large device in fingers two to three times wider, W and L unchanged. DRC and
LVS passed, but the static phase error of the pump alone at 0.85 V rose from
37 to 124 ps at tt on the schematic (pumpcell, no mismatch) and to 161 ps on
the extraction, and the pump bench read 116 ps at tt. The buffer's
operating point had moved (``diode`` from 0.35 to 0.26 V, ``foldl`` from 1.08
to 0.99 V at 0.85 V). Runs with one device group widened at a time each left
the error at 37 to 45 ps, so no single group was at fault. The NMOS tail, the
PMOS tail and the PMOS folding sources copy references drawn in single
fingers of 2, 6 and 5 µm, and in 8, 12 and 15 µm fingers the kit's PSP model
gives each a slightly different current for the same W/L ratio. The folded
cascode's output branch carries the difference of the folding and tail
currents, so these small ratio errors together shifted its balance.

Fix
---
Every mirror is drawn in fingers of its reference's width: the NMOS tail in
16 fingers of 2 µm and the PMOS tail in 16 of 6 µm, as before, and the
folding sources in 12 fingers of 10 µm each with their reference as one
10 µm finger. The input pairs, the PMOS cascodes and the NMOS mirror pair,
each matched only to its own twin, keep their wide fingers. The schematic
with these counts gives 37.5 ps at 0.85 V, as the first drawing did.
