Cold start over 20 µs after a band step
=======================================

Cause
-----
When the check after the Kvco counts rejected the band, the sequencer stepped
one band and took both Kvco counts again, 265 more cycles, and each band search
trial counted over a second window added 32. On the slow fit at N = 20 with
the ring scaled by 0.940 and fcal 4 to 5.5 ns late, the extended band-1 trial
was kept and the check then stepped to band 0, so lock came at 20.55 µs
(``make cold-start``, 2 of 7,500 cases). The budget of the sequence did not
hold its longest path, and the logic bench ran no ring speed near a band
threshold closely enough to meet it.

Fix
---
A band step no longer counts again. The counts of the measured band are
scaled to the new band by the bank's capacitance ratio, the step is kept when
the scaled counts hold the target without the span/8 extension, and the trim
runs during the close instead of before it. The longest path (every trial
extended, a step, an inexact first lock window, the bias wait included) is
871 cycles, 17.42 µs, by the cycle budget in ``doc/registers.rst``. The logic
bench sweeps the ring's speed across a band threshold in 0.04 % steps at three
fcal phases and N = 16 and 20 at each corner and prints its longest lock.
