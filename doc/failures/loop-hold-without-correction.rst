Held cycles counted a loop that never corrected
===============================================

Cause
-----
``hold_cycles`` counted the reference cycles at the end of a run whose phase
error stayed within 20 ps of its final value, whatever that final value was.
With the pump's switches stuck off, the settling run's behavioural oscillator
stays on its fitted table at exactly 1.000 GHz, so the 1 ns starting error
held for every cycle of the run and rows lock and lock_typical passed.

Fix
---
Held cycles are counted only when the final error lies within the 150 ps
static phase error of the specification, and read 0 otherwise. The settling
run and the whole transistor loop use the same function, and the settling run
prints its final error beside the held cycles. Test cases hold a constant 1 ns
error at 0 cycles, a loop that settles to ±40 ps at its exact count and one
that settles to ±200 ps at 0.
