Pump bench stopped on two mismatch samples
==========================================

Cause
-----
The sample seeded 3 at tt stopped with "timestep too small" at 2.545 µs, and
the sample seeded 4 at slow at its first time point. ngspice named the node
``clk`` both times, but that node was innocent. It is the first node of the
old bench that no source sets, and ngspice names it when every node fails the
convergence test at once.

The slow sample had no operating point. A DC run of that sample gave NaN on
every node, and with rshunt of 1e9 to 1e11 Ω it converged. Comparing those
runs showed two groups of nodes left to leakage. The preset ladder (six rppd
segments between two off switches while preset is low) floated, and its
resistors reported voltages beyond their model's range during the iterations.
The detector's flops, with the reset loop through the NAND and delay cells,
have more than one DC state. Tying the ladder down gave that sample an
operating point, and so did holding the detector's enable low. The new bench
with the ladder tied still lost the sample seeded 4 at slow at its operating
point (the node named was then ``ref``, again the first free node). Shunting
only the internal nodes of the two flops, or holding enable low, made it
converge.

The sample seeded 3 at tt had no device out of range. A rerun with every
vector written showed its last accepted point exactly on the clock edge at
2.545 µs, with no NaN and no node more than 0.16 V outside the rails (the
floating stack nodes inside the flops and the reset NAND). The step that
failed was 2.5e-21 s, six floating-point steps of that time. The solver had
reached the clock source's breakpoint and was then asked to step to a second
one a few rounding steps later. Where that happens depends on the step
history, which the mismatch sets.

Fix
---
The ladder's bottom switch in the pump is now always on, so the ladder rests
at vss while preset is low and draws no current. The bench holds the
detector's enable low for the first nanosecond, through a kit buffer, so that
its flops start in reset at the operating point, as they do in the loop before
calibration closes it. The bench keeps the default tolerances.

The breakpoint rounding has no fix in the deck. The new bench has its clock
edges, holds and code steps at other times, and the sample seeded 3 at tt
completed there, as did every other sample at tt, slow and fast.
