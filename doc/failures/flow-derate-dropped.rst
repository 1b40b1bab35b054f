Derate lost after synthesis in the stock flow
=============================================

Cause
-----
The derate was set in the SDC alone. The flow reads that SDC once and hands each
later stage a copy written by ``write_sdc``, which leaves ``set_timing_derate``
out. Floorplan, placement, clock-tree and routing repair therefore timed the
logic without the 5 % derate, while the final timing in its own session read the
SDC and applied it, so a miss would have shown only at the end.

Fix
---
The derate is kept in ``flow/derate.tcl``, which the SDC sources and which the
flow runs as ``PLATFORM_TCL`` each time a stage loads the design. The final
timing session also reports the worst register path with and without the derate,
and the bench takes the derate from the ratio of the two.
