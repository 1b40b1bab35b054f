Vias off the grid on kit cell pins
==================================

Cause
-----
The input pin of sg13g2_inv_1 spans 0.31 µm to 0.625 µm, so its centre lies at
0.4675 µm, off the 5 nm grid, and the lower part of the sg13g2_nor2b_1 output
has its centre at 1.4925 µm. Vias and a gate contact centred on those pins put
about 230 off-grid markers on poly, Cont, Metal1, Via1, Metal2, Via2 and Metal3
in the kit's deck.

Fix
---
Via centres on kit cell pins are rounded to the grid (0.47 µm and 1.49 µm). The
vias stay on the pins, and the Metal2 landings of the input and output vias of
an inverter keep the 0.21 µm of M2.b.
