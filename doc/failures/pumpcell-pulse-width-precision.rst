Pulse widths read to a picosecond late in the run
=================================================

Cause
-----
The first version of the ``pumpcell`` testbench took each pulse's width as the
difference of two ``meas ... when`` results, the rising and the falling
crossing of ``up`` or ``dn``. ngspice keeps a measured value to about seven
significant digits, so a crossing time near 5 µs carries 1 ps of rounding and
one near 100 ns carries 0.1 ps. The lags printed by the first run at tt
(sample 1) came out as whole picoseconds in the last segments, for example
−148 ps for a lead of 150 ps. The static phase error of a segment moves one for
one with the lag, so it carried up to about 1 ps of rounding at the high codes.

Fix
---
Each width is now one ``meas ... trig ... targ`` measure, which returns the
difference of the two crossings at full precision. The lag is the up width less
the down width. The pump bench of the loop (``benches/pump.sp``) still reads
its ``ref`` and ``fdiv`` edges with ``when`` up to 4.8 µs, so its lags carry the
same rounding.
