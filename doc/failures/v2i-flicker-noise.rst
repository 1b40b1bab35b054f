Tail flicker noise from the v2i mirrors
=======================================

Cause
-----
The noise budget gave 18.8 ps of random jitter at tt against the
specification's 12 ps, and 17.1 ps of it came from the bias path through the
ring tails. Over 300 kHz to 3 MHz about 93 % of the tail current noise came
from three v2i devices after the offset low-pass: the tail master ``xm9``
(3 µm / 0.26 µm at 1:8 to each tail) and the summing mirror ``xm7`` and
``xm8`` (24 µm / 0.26 µm), mostly their flicker noise. The summing mirror
carried the offset and the control current together, so all of its flicker
reached the ring, and the filter's zero near 320 kHz lets such noise through
from about 100 kHz to 10 MHz.

The master cannot simply be made longer. It sets the gate line of the
0.26 µm ring tails, and the current ratio between a long device and a
0.26 µm one at the same gate voltage moves by about 25 % between -40 and
125 °C. With a 2 µm master the tail current at 0.60 V rose from 1.30 to
1.72 mA between -40 and 125 °C, where it must fall from 1.42 to 1.14 mA
for the band to hold. At 0.26 µm its input-referred flicker falls only with
gate area, that is with its current.

Fix
---
The offset reaches the master through a PMOS pair (``xm13``, ``xm14``, 3 µm
long) whose gate carries the low-pass, so only ``xm14`` sits after the
filter. The control mirror (``xm7``, ``xm8``, 0.5 µm) carries only the
control current and a small part of the offset (``xm15``), which keeps its
pole near 250 MHz at 0.35 V at the slow corner. The master is six 3 µm
fingers at 0.26 µm and carries about 480 µA at tt. The control device and
its resistor are scaled with it, and ``xm2`` and the offset ratio are set so
that the tail current over control voltage and temperature follows the
previous v2i within about 2 %. The v2i draws about 0.45 mA more at tt
(0.54 mW).

The bias term falls from 17.1, 15.6 and 16.4 ps to 6.1, 5.5 and 5.6 ps
(tt, slow, fast), and the total from 18.8, 17.9 and 17.5 ps to 9.1, 10.2
and 8.2 ps. The lock points moved with the small change in tail current, and
the ring's own term moved with them.

The master still gives about half of the remaining tail noise, and the ring
tails themselves about a fifth. A longer ring tail would let the master grow
longer instead of wider.

Results
-------
The figures are estimates from schematic sensitivities and device noise,
from ``noise_budget`` run outside signoff with the typed parameters of
``tests/cases/model_<corner>.params``. Each corner was run at the control
voltage where the noise bench's vco runs at 1.0 GHz with this v2i.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - Ring (ps)
     - Bias (ps)
     - Pump (ps)
     - Filter (ps)
     - Total (ps)
   * - tt
     - 4, 0.473 V
     - 6.6
     - 6.1
     - 0.50
     - 0.72
     - 9.1
   * - slow
     - 1, 0.542 V
     - 8.6
     - 5.5
     - 0.51
     - 0.70
     - 10.2
   * - fast
     - 9, 0.499 V
     - 5.9
     - 5.6
     - 0.43
     - 0.63
     - 8.2

The ring bench (schematic) gives the rows below. The tt row comes from
``signoff sim``, the others from the same deck run outside signoff on the
corner's header.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Least overlap
     - Tuning
     - v2i pole (MHz)
   * - tt
     - 512
     - 1598
     - 27.8 %
     - 13.9 to 15.9 %
     - 443
   * - slow
     - 366
     - 1203
     - 15.6 %
     - 12.8 to 14.4 %
     - 353
   * - fast
     - 719
     - 2098
     - 35.1 %
     - 13.9 to 16.4 %
     - 549

A scratch run of the vco (tt, band 7, 0.60 V, schematic) gives 855, 844 and
849 MHz at -40, 27 and 125 °C, against 853, 841 and 853 MHz with the
previous v2i. The temperature bench holds every ratio's band inside the
window with at least 95.5 mV to spare at slow and 128.2 mV at fast. The
bypass bench's tail settling after release is 0.02, 0.01
and 0.04 % (tt, slow, fast).
