Accepted control window outside the verified one
================================================

Cause
-----
The check after the Kvco counts accepts a band whose lock voltage lies
between its counts at the ladder taps (a third and two thirds of vdd),
extended by an eighth of their span. That window follows the supply, and at
the fast corner it reached above 0.85 V, while the pump, spur and ring benches
verified only 0.35 to 0.85 V. A lock point accepted there was never
simulated.

Fix
---
The benches verify a window widened with the supply (``verified_window`` in
the spur bench), since a check window kept inside 0.35 to 0.85 V at every
supply would cost the bands' coverage at the slow corner. The blocks bench
computes the window that the check accepts from the corner's fit, with the
model's tap voltages and preset settling and the 1.5-cycle lag of the counts
behind the tap switch, takes the lowest and highest end over the 16 bands,
and prints its margin inside the verified window as ``window_margin_mv``. The
row ``accepted_window`` requires it to be at least 0 at every corner.
