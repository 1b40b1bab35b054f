Control voltage driven past the rails in the model
==================================================

Cause
-----
The first cold start in the model stopped on its range assertion 19 ns after
the loop was closed at tt, with vctrl at −0.016 V. The detector is enabled on
a reference edge and misses that edge, so its first comparison can leave down
on for most of a reference period. The model's pump was an ideal current
source, and Icp·R alone is 0.8 V at code 3, so vctrl was driven below ground.
In the circuit the pump's sources run out of headroom near the rails.

Fix
---
The filter model holds vctrl at a rail while the pump pushes into it harder
than C1 draws through R, and C1 then follows the rail through R. The rail is
reached at a time solved from the closed-form trajectory. Because that time
is rounded to the 1 fs step, vctrl is put exactly on the rail when the wake
was for the rail. Without that, the rounded wake could land a few tens of nV
short of it, find the same crossing again at zero delay and loop forever
(Verilator stopped with DIDNOTCONVERGE at N = 16, and Icarus hung). The cold
start now locks at every corner at N = 16 and 20.
