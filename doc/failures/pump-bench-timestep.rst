Pump bench stopped on a clock edge
==================================

The 48-segment transient stopped with "timestep too small" at a reference edge
after 2.2 to 2.6 us, with trap at the slow corner and with gear at the fast and
slow corners. A 1 kohm source resistance on the clock and a smaller minimum
breakpoint spacing did not help. The bench now runs with gear and a 2 ns step
limit, which completes at all three corners. The bench also checks that the
transient reached its stop time, because the measurements after an aborted run
had read as zero instead of failing.
