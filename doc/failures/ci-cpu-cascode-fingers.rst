Source cascodes in fewer fingers
================================

Cause
-----
Every CI bench that holds the pump simulates its extraction, in which Magic
makes a device of each gate finger, and the CPU time of those runs grows with
the device count. The source rows had one cascode finger over each unit
finger, 4 µm wide in the down row and 12 µm in the up row, and a dummy cascode
at each end of both rows. That was 56 of the 379 transistors of the
extraction. Each group's cascode only has to hold the drains of its units at
the reference's drain voltage, so it can be one device in fewer, wider fingers
of the same total width and length.

The first redrawing took this as far as the rows allowed. The fix and bit3
cascodes had two fingers of 16 µm (down) and 48 µm (up), bit2 two fingers of
8 µm and 24 µm, and bit1, bit0 and the reference cascodes one finger each. The
up cascodes had to move to within four unit pairs of the well ring's columns to
pass LU.a. After that DRC and LVS passed, and the extraction held 342
transistors. The pump currents fell by 20 % to 44 %, however. The static phase
error of the pump alone rose from 59.6 ps to 480.7 ps (pumpcell, tt, no
mismatch), and the pump bench gave 513.8 ps with an idle error of 19.4 mV (tt,
no mismatch). The pumpcell deck, run outside signoff to 85 ns on both
extractions, showed the cause. ``upfix`` sat at 1.187 V against 1.067 V before,
which left 13 mV across the fixed up units, and ``vcasn`` had risen by 50 mV.

The kit's PSP model makes the current per width depend on the finger width
at these low overdrives. A DC run of single 0.5 µm devices at tt (ngspice 45,
Vgs 0.33 V for the NMOS, Vsg 0.42 V for the PMOS, 0.6 V across each) gave the
following:

.. list-table::
   :header-rows: 1

   * - Finger width
     - NMOS current per width
     - PMOS current per width
   * - 4 µm
     - 2.52 µA/µm
     - 0.590 µA/µm
   * - 8 µm
     - 3.18 µA/µm
     - 0.572 µA/µm
   * - 12 µm
     - 3.70 µA/µm
     - 0.564 µA/µm
   * - 16 µm
     - 4.11 µA/µm
     - 0.518 µA/µm
   * - 24 µm
     - 4.75 µA/µm
     - 0.121 µA/µm
   * - 48 µm
     - 5.91 µA/µm
     - 0.0035 µA/µm

From 4 µm to 12 µm the PMOS current per width stays within 5 %, and above that
it collapses, so the up cascodes cannot take wider fingers. The NMOS current
per width rises with finger width. An NMOS cascode in wider fingers than the
reference cascodes therefore runs at a lower Vgs, and its units see a different
drain voltage from the reference.

Fix
---
All down cascodes, both reference cascodes included, are drawn in 8 µm fingers.
The fix and bit3 cascodes have four fingers each, bit2 has two, and bit1,
``xmnrefcas`` and ``xmnprefcas`` have one. The bit0 cascode keeps its single
4 µm finger over its unit, because bit0 has no join track. Each group's cascode
is placed over the centre of one unit pair with its sources on the group's join
track, and the down cascode row is 8 µm tall. Every finger count of more than
one is even, so the drain strips on ``dnsrc`` are shared. The up cascodes keep
one 12 µm finger per unit finger. The four dummy cascodes at the row ends are
dropped, because no cascode is matched to another. The unit rows and their
order are unchanged, and the block stays 175.8 µm × 116.2 µm.

``signoff run signoff/chargepump.toml --only drc,lvs`` passed. The same
command with ``--only faults`` also passed, so LVS still catches the layout
fault. The remaining figures come from the extracted layout, in runs made on
one host with at most three runs at a time. The before runs used commit
2864929, where this branch leaves main, and the after runs used this drawing.
CPU seconds are user plus system time from ``/usr/bin/time -v`` around each
``signoff sim`` command, so they include the extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Extracted transistors (devices with the ladder bars and decap)
     - 379 (388)
     - 362 (371)
   * - ``dnsrc`` wiring, to ``vss`` and coupling
     - 9.4 fF and 18.5 fF
     - 6.6 fF and 13.5 fF
   * - ``upsrc`` wiring, to ``vss`` and coupling
     - 3.0 fF and 36.6 fF
     - 3.0 fF and 36.6 fF
   * - Cascode drain junction on ``dnsrc``
     - 20.5 µm²
     - 19.3 µm²
   * - pumpcell, tt, no mismatch: ``spe_max_ps``
     - 59.6 ps
     - 56.8 ps
   * - pumpcell, tt, no mismatch: CPU
     - 224.6 s
     - 217.0 s
   * - pump, tt, no mismatch: ``spe_max_ps``, ``idle_error_mv``
     - stopped at 1.83 µs
     - 32.0 ps, 1.29 mV
   * - pump, tt, no mismatch: CPU
     - 156.2 s up to the stop
     - 449.4 s
   * - pump, tt, 6 samples: ``spe_max_ps``, worst and least
     - 63.9 ps, 15.5 ps
     - 63.7 ps, 30.4 ps
   * - pump, tt, 6 samples: ``spe_max_ps``, mean
     - 38.6 ps
     - 48.7 ps
   * - pump, tt, 6 samples: ``idle_error_mv``, worst and least
     - 3.18 mV, 1.28 mV
     - 2.70 mV, 1.34 mV
   * - pump, tt, 6 samples: CPU, pinned to three cores
     - 3036.6 s
     - 2987.2 s
   * - pump, tt, samples 1 and 2 alone: CPU
     - 953.9 s
     - 904.4 s

In pumpcell, no code and level moved by more than 2.9 ps, and no pump
current moved by more than 1.3 %. On main, the pump bench without mismatch
stopped on "timestep too small" at 1.8281 µs (node ``xlowbuf.net1``), with
the same 2.5e-21 s step as the stop in ``pump-bench-timestep.rst``. Its cause
was not investigated. CI runs that bench only with mismatch samples, six at
each corner, so it was also compared on the six samples at tt. The worst sample, which is
the figure of the locked row, moved by 0.2 ps. The mean rose by 10.1 ps,
however, and single samples moved by up to 34.6 ps (sample 6, from 15.5 ps to
50.1 ps). The kit's mismatch model draws ``agauss`` values for each instance
(``sg13g2_moslv_mod_mismatch.lib``). A netlist with 17 fewer devices therefore
need not give any other device the same draws for the same seed, and a sample
of a given number need not carry the same mismatch before and after. Six
samples cannot tell such changed draws from a shift of the pump's mean error
by several ps. The pumpcell run without mismatch, where no draw is involved,
moved by 2.9 ps at most.

The saving is small. It is 17 devices, or 4.5 % of the count. Pumpcell used
3.4 % less CPU, and the pump bench used 1.6 % less over six samples and 5.2 %
less over two, which is within the spread of CPU readings on a shared host.
The up row, which holds 25 of the remaining cascodes, cannot shed any fingers
while the kit's PMOS model behaves as above.
