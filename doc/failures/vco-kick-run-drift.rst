Kick run buried by the offset gate's drift
==========================================

Cause
-----
The first kick run for the impulse sensitivity held ``byp`` high, as the ring
bench does. With the bypass closed, the offset gate's MOS capacitor (about
5 pF) follows the ``iofs`` diode through the switches within some 50 ns. The
ring's kickback moves ``iofs`` once it starts, so the period drifted by 0.4 ps
over the 200 ns run, and the excess period after each kick followed every
kick for several cycles. The phase shift of a 0.1 fC kick is only 0.1 to
0.3 ps, so the extracted sensitivity changed sign with the order of the
detrending fit.

Fix
---
The kick run holds ``byp`` low, as in lock, so the 250 kΩ resistor isolates
the gate for the length of the run. Each kick's shift is taken from the
periods that hold the kick and its response, less a polynomial through the
clean periods between kicks. The remaining drift is smooth (about 2 fs a
cycle), and fits of degree 2 to 6 agree within a few percent.
