Pump bench stopped on a clock edge
==================================

The 48-segment transient stopped with "timestep too small" at a reference edge
after 2.2 to 2.6 us, with trap at the slow corner and with gear at the fast and
slow corners. A 1 kohm source resistance on the clock and a smaller minimum
breakpoint spacing did not help. The bench now runs with gear and a 2 ns step
limit, which completes at all three corners. The bench also checks that the
transient reached its stop time, because the measurements after an aborted run
had read as zero instead of failing.

The mismatch sample seeded 2 at tt still stopped the same way at 65 ns, on the
node between the 1 kohm source resistance and the two reference buffers, which
carried only their gate capacitance. A 10 fF wire estimate on that node
(``xwire_clk``) lets the same sample run through. It was rerun to 150 ns only.

With that wire, the sample seeded 3 at tt stops at 2.545 us instead, at a
reference edge. It still stopped, there or earlier, with a sine reference source, with
trap, with the ladder tied down and with rshunt. Looser tolerances
(abstol 1e-10, reltol 2e-3) let it finish, but then the phase errors of that
sample moved by up to 30 ps against the tolerances of the other runs, because
the charge is integrated over a single reference cycle. The bench keeps the
default tolerances, and the two pump rows stay open until the charge is taken
over a longer window.

The CI run with these settings also lost the sample seeded 4 at the slow
corner, which stopped at its first time point.
