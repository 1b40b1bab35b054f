Beta multiplier without a diode-connected PMOS
==============================================

Cause
-----
The first netlist drew the drain of ``xm2`` and of ``xm4`` to a separate
node, so neither core PMOS was diode-connected. The operating point still
converged, because the start-up device ``xmsu4`` set the PMOS gate, and the
outputs carried 10 µA instead of 20 µA with a sense node at 0.35 V.

Fix
---
``xm2`` and ``xm4`` now share the drain ``vp``, which is also the gate of
every PMOS mirror. With the loop closed the sense node falls to 20 mV and
``xmsu4`` is off.
