Well ties next to the steering gates
====================================

Cause
-----
The first drawing of the switch group placed a 1 µm ntap1 at each end of the
row of steering gates, under the VDD rail, beside the ntap1 columns of the
PMOS switch well. The kit's DRC deck reported two NBL.b errors and one NBL.e
error. The ntap1 PCell draws nBuLay 0.24 µm around its active area, although
nothing else in the pump uses a buried layer. nBuLay regions must be 1.5 µm
apart (NBL.b), and 1 µm from any N+ active of another net (NBL.e). The row's
tie came 0.75 µm from the switch well's tie and 0.96 µm from the drain of the
NMOS dummy below it.

Fix
---
The row ends now carry plain ties drawn like the rail taps of the kit cells.
Each is a 1 µm strip of active under the rail with contacts at 0.48 µm pitch,
p+ (with pSD) under VSS and n+ under VDD, and the cell's n-well is extended
0.24 µm past the n+ strip. The ntap1 PCell is kept only where its nBuLay has
room, in the columns beside the PMOS switches and the PMOS pass gates. With
these ties the kit's deck, main and extra rules without density, reports no
error on the group.
