Static phase error from the steering drive
==========================================

Cause
-----
The first pump bench gave 40 to 80 ps of static phase error at 0.60 V and 90
to 127 ps at 0.35 V in every mismatch sample, largest at the low codes, so
most of it did not come from mismatch. A run without mismatch at tt, code 0
and 0.35 V with ref and fdiv aligned drew 5.4 fC a cycle from the filter, and
9.5 fC at code 15. The up and down currents matched within 1 % at dc, so the
charge came from the switching.

Each switch pair was driven by a NAND and a NOR (``upoff`` from ``up``,
``upon`` from ``upb``, ``dnon`` from ``dnb``, ``dnoff`` from ``dn``), and the
complement inputs ``upb`` and ``dnb`` lagged by up to 18 ps. The gate that
followed a complement therefore crossed its partner 60 to 80 ps late on both
edges of a pulse. One edge of each pair then made before it broke and the
other broke before it made. While both switches of a pair are off, the source
node (``upsrc`` or ``dnsrc``, with the drains of five cascodes on it) takes
the current, and it gives that charge to whichever switch closes next. At the
start of a down pulse ``dnsrc`` fell by 55 mV and then drew it back from
``vctrl``. The output switch of the up pair follows ``up`` and that of the
down pair follows ``dnb``, so the lag shortened the effective up pulse and
lengthened the down pulse, which reads as a lagging fdiv.

Fix
---
Both gates of a pair now come from identical cells (two ``nand2_2`` for the
up pair, two ``nor2_2`` for the down pair, the spare input tied), and each
gate carries the same load, with a dummy on ``idle`` matching the one on
``vctrl``. Both edges of a pulse then cross at the same level, and the charge
that the source node takes on one edge it returns on the other. Preset now
turns the output switches off and leaves the idle switches to follow
``upb`` and ``dnb``.

The pass gates that hold back ``upb`` and ``dnb`` in the detector were
shortened from 0.5 µm to 0.13 µm, because with the new load the complement
lagged by 11 to 32 ps. At 1 µm width it led by 30 ps, and the error changed sign.
The steering switches were halved (4 µm PMOS, 2 µm NMOS), which halves their
channel charge and the gate load, and they still carry 104 µA at code 15.

Without mismatch, at code 0 and ref and fdiv aligned, the charge a cycle is
now 0.84, −0.08 and −0.38 fC at 0.35, 0.60 and 0.85 V at tt, against 5.4, 4.3
and 2.8 fC before. At slow and fast it stays within 1.9 fC, except 3.1 fC at
slow, code 15 and 0.85 V (runs of the detector, pump and filter in a
five-cycle transient, schematic).
