Offset of the ipump forcing amplifier
=====================================

Cause
-----
The first amplifier used a long, narrow PMOS pair (2 µm / 4 µm). Its source
gate voltage of 0.77 V left the tail device with 0.13 V across it, in
triode, and the loop settled ``vx`` 17 mV above ``vref``. ``ipump`` came out
6 % high.

Fix
---
The pair is 8 µm / 2 µm and the NMOS loads are 4 µm long. The tail keeps
0.37 V, the loop gain is 37 dB at tt with 81° of phase margin, and the
remaining offset is 5 mV. The rppd length of ``xrp`` absorbs that part at tt.
