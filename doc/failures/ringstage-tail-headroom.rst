Ring tail in triode
===================

Cause
-----
The first stage used a 4 µm input pair at 0.26 µm and a 6 µm tail at 1:3 to
the master. The outputs swung down to 0.1 V, the pair sources sat near 0.07 V
and the tail ran in triode. A 25 % step of master current moved the frequency
by only 4 %, far too little for a tail-current-tuned ring.

Fix
---
The pair is 7 µm at minimum length, the tail is 24 µm at 0.26 µm (1:8 to the
master), and the cross-coupled loads are five times the diode loads. The
ring now follows the tail current with a sensitivity of about 0.4.
