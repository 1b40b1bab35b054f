Gate contacts of the MOS PCells
===============================

Cause
-----
The kit's nmos and pmos PCells draw bare gate fingers that end 0.18 µm past
the active, and source and drain strips in Metal1 that end flush with the
active edge. The first drawing of the switch quads put a 0.3 µm poly landing
with its contact on the end of each finger, centred 0.3 µm above the active.
The Metal1 over that contact, 0.31 µm tall to meet the least Metal1 area,
then came 0.145 µm from the tops of the source and drain strips, against the
0.18 µm of M1.b.

Fix
---
Every gate contact is now centred 0.36 µm above the active, and a 0.13 µm
poly strip joins it to the finger end. Its Metal1 then keeps 0.205 µm from
the strips, and the contact keeps 0.28 µm from the active (Cnt.e asks
0.14 µm). The second gate bus sits 0.55 µm above the first, which leaves
0.22 µm of Metal1 space to the VDD rail of the gate row above.
