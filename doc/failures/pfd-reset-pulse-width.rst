Reset pulse too long
====================

With the outputs taken from the flops and two buffers in the reset path the
pulse was 554 ps typical and 785 ps slow. The kit flop's own reset-to-Q delay is
about 270 ps typical, so no reset chain can bring the slow corner under 400 ps.
The outputs are now gated by the delayed reset (and2 and nand2 of Q with the
delayed reset), so the pulse is set by the nand2 and the delay cells alone. The
pulse is 247 ps typical, 352 ps slow and 177 ps fast.
