Charge sharing in the TSPC input stage
======================================

Cause
-----
The clocked PMOS of each input stage sat at the supply end of its stack. In
the last cell the clock is one eighth of the input rate, and during the
long high phase the stack nodes shared their charge with the held-low
output ``x1``, which rose to 0.43 V. That discharged the precharged node
``y1`` within 3 ns, flipped ``r1`` before the next edge, and the last cell
passed its clock through. The divider counted 8 instead of 16.

Fix
---
The clocked PMOS is now next to the stage output in both registers, so it
isolates ``x1`` and ``xm`` from the stack while the clock is high. The
chain then divides by 16 + p at every corner and from random start states.
