Operating point of the divider at ss, −40 °C
=============================================

Cause
-----
At ss and −40 °C the operating point of the divider bench failed with
"timestep too small". Several TSPC stack and held nodes have no conducting
path at dc, and with the cold leakage the matrix is close to singular.

Fix
---
The divider bench sets ``.option rshunt=1e12``. A deck that includes
``divider`` (the loop deck among them) needs the same option at that corner.
The shunts carry about 1 pA, well below the leakage of the held nodes.
