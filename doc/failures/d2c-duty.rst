Duty error of the self-biased converter
=======================================

Cause
-----
The first converter was a self-biased complementary amplifier followed by
two inverters. At the ring's output level its rising edge was about 90 ps
slower than its falling edge, and the duty cycle of ``clk`` came out 32 to
44 % over corners.

Fix
---
Each ring output now drives its own inverter, and the two inverter outputs
are tied by a weak cross-coupled pair. The edges of both halves are pulled
together, so the differential crossing sets the timing. The input PMOS is
1.4 µm, which puts the trip point near the middle of the swing. Duty is 48.1
to 49.6 % at band 7 and 0.60 V over the three corners.
