Spur and ring benches verified a fixed control window
=====================================================

Cause
-----
The band search accepts a band when vctrl settles between its ladder taps at
2/6 and 4/6 of vdd, extended by an eighth of their span, so the window that it
accepts follows the supply. The spur and ring benches took their lock points
and band ends at 0.35 and 0.85 V alone. A lock point of up to 0.883 V is
accepted at the fast corner, and no bench ran the pump or the ring there.

Fix
---
``verified_window(vdd)`` in ``benches/spur.py`` gives the window that the
benches verify at a supply: from min(0.35, 7 vdd / 24 − 0.01) to
max(0.85, 17 vdd / 24 + 0.01) V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Verified window (V)
   * - tt
     - 1.20
     - 0.340 to 0.860
   * - slow
     - 1.14
     - 0.3225 to 0.850
   * - fast
     - 1.26
     - 0.350 to 0.9025

The spur bench sweeps the ring at the verified window's ends and at a quarter,
half and three quarters of it, and takes its lock points over that window. The
pump runs at every lock point found there, over every band and code as before.

The ring deck computes the window's ends from its own supply (signoff appends
the corner's ``.param vdd`` after the deck's) and runs each band at the low
end, 0.35, 0.60 and 0.85 V and the high end, in that order. The rows
``range_low``, ``range_high`` and ``band_overlap`` still come from the 0.35 and
0.85 V readings. The post script adds these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``window_step_min_mhz``
     - Least frequency step between adjacent levels in any band, over the
       verified window. Levels within 1 mV of each other count as one.
   * - ``window_step_min_band``
     - Band of that step
   * - ``window_fmin_mhz``, ``window_fmax_mhz``
     - Lowest and highest frequency of the band set over the verified window

The deck also prints the window's ends as applied (``window_low_v``,
``window_high_v``), read from the control source in band 0.

In the first run of the new deck, with 2 ns of settling, the reading at the low
end is the first after each band switch. At tt band 2 read 1.5 MHz below its
0.35 V point there, where bands 1 and 3 read 3.5 and 3.0 MHz below. At fast,
where the low end is 0.35 V, the low-end reading lay above the 0.35 V one in 14
of 16 bands, by up to 0.06 %. The first segment of each band now settles for
4 ns. The steps at the low end at tt then fall smoothly from band 0 to band 15
(4.05 to 1.74 MHz). At fast the two readings of 0.35 V agree within 0.01 % in
13 bands and within 0.11 % in all, about the band-to-band scatter of the steps
from 0.85 V to the high end there (about 1 MHz).

The 0.35 V points now follow a segment of the same band rather than a band
switch, so the row figures moved slightly. At fast the least overlap reads
34.8 % against 35.1 % in the last CI run.

Results
-------
The figures below come from ``signoff sim`` runs of commit f194d07, one
corner at a time, with the pump's extracted layout in the spur bench and the
schematic elsewhere. The machine was shared with other runs, so the CPU times
are about twice those of a quiet machine.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
     - CPU (s)
   * - spur, slow
     - -51.28 dBc (band 1, N = 19, code 13), 8 lock points, the lowest at
       0.3327 V (band 2, N = 17)
     - 1032
   * - spur, fast
     - -61.47 dBc (band 12, N = 17, code 13), 16 lock points, the highest at
       0.8575 V (band 15, N = 17)
     - 1334
   * - ring, tt
     - fmin 511.4 MHz, fmax 1598.5 MHz, overlap 27.77 %, least step
       1.54 MHz (band 15), 509.7 to 1602.3 MHz over the window
     - 457
   * - ring, slow
     - fmin 365.8 MHz, fmax 1202.7 MHz, overlap 15.70 %, least step
       3.39 MHz (band 15), 362.4 to 1202.9 MHz over the window
     - 426
   * - ring, fast
     - fmin 719.0 MHz, fmax 2098.2 MHz, overlap 34.78 %, least step
       12.14 MHz (band 15), 718.6 to 2122.4 MHz over the window
     - 265

Every lock point of the spur bench lies inside the verified window, and the
worst spur stays 16 dB or more below the -35 dBc limit at both corners. The
ring tunes upward between every pair of distinct levels in every band at all
three corners. The ring bench now runs 920.8 ns of transient against 541.1 ns,
so it costs about 1.7 times its former CPU time. The spur bench at tt was not
run.
