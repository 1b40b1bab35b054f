Duty error of the clock driver
==============================

Cause
-----
The first chain had too little drive for the wire and the ``sg13g2_buf_16``
gate, and its edges were 78 ps at the slow corner. A later change of the
input stage from 1.6 µm / 0.7 µm to 1.4 µm / 0.8 µm moved the duty cycle by
1.6 %, because the edge from the d2c is slow and the input threshold sets
where it is sliced.

Fix
---
The output stage was widened to 42 µm / 17.5 µm and the stage before it in
proportion. The input stage keeps 1.6 µm / 0.7 µm, and rise and fall are
balanced on the later stages only. The duty error is now below 0.4 % at the
tt, slow and fast corners.
