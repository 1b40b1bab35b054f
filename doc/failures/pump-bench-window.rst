Pump bench verified a narrower window than the band search accepts
==================================================================

Cause
-----
The band search accepts a band whose lock point lies between its ladder taps
at 2/6 and 4/6 of vdd, extended by an eighth of their span. That window
follows the supply and reaches 0.3225 V at the slow corner (1.14 V) and
0.9025 V at the fast corner (1.26 V), with the 10 mV that the benches keep
to spare. The pump bench held its operating points at 0.35, 0.60 and 0.85 V
at every corner, so a lock point at either end of the accepted window was
never checked for static phase error or idle tracking.

Fix
---
The bench computes its low and high levels from its own supply parameter,
which signoff sets for each corner, as min(0.35, 7·vdd/24 − 0.01) and
max(0.85, 17·vdd/24 + 0.01). The middle level stays at 0.60 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Low level
     - High level
   * - slow
     - 1.14 V
     - 0.3225 V
     - 0.85 V
   * - tt
     - 1.2 V
     - 0.34 V
     - 0.86 V
   * - fast
     - 1.26 V
     - 0.35 V
     - 0.9025 V

Because the ends move with the corner, the per-segment figures are named by
position (``spe_C_low``, ``spe_C_middle``, ``spe_C_high`` for code C). The
bench also prints the control voltage averaged over each segment, and the
reader reports the window that every code reached as ``window_low_mv`` and
``window_high_mv``.
