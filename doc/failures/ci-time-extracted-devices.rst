CI time with the extracted pump
===============================

Cause
-----
With the extracted pump in the pump, spur, blocks and loop benches, CI on a
clean clone of commit b8bcff6 took 132 minutes (pll spec 119, faults 11),
over the 120 minutes that CI may take. Magic extracts each gate finger as a
device of its own, and the buffer's large devices were drawn in 6 µm
fingers, so the extracted pump held 485 devices against the schematic's 99
instances. The simulation time of every run that holds the pump grows almost
in proportion to that count: 200 ns of the pump bench took 171 CPU seconds
with the 485 devices and 97 s when the fingers of equal nets were merged two
by two (285 devices, a test netlist only). The loop bench is dispatched only
once the 18 pump samples have started, and its settling run was the longest
single run, so the whole run was bound by CPU time.

Fix
---
The buffer's input pairs, cascodes and NMOS mirror pair are drawn in fingers
of 8 to 18 µm (``doc/layout.rst``), which leaves 388 extracted devices. The
mirrors keep their reference's finger width
(``chargepump-buffer-finger-width.rst``). In the CI run of commit 7e1a4bd the
loop bench took 54 to 55 CPU minutes a corner (72 before), the blocks bench
20 to 21 (23 to 25), the spur bench 16 to 18 (22 to 25), and the whole run
99.9 minutes (pll spec 89, faults 9, chargepump 18 at the same time).
