Clock path testbench
====================

The ``clock`` testbench (``benches/clock.sp``) gives the figure of the stretch
row ``duty_cycle``, the duty cycle at the clock tree's input as a distance from
50 %. The ring drives the clock path with its own outputs, so the edges that
reach the converter have the shape and the timing of the running oscillator.

Circuit
-------

The oscillator (``circuits/vco.sp``) is the three ring stages, the v2i and the
three converters, one of which drives ``clk`` while the other two are its
dummies. It is biased and started as in the ring testbench: the bias block is
powered up through a kit tie cell, the v2i bypass is released at 12 ns, and an
initial condition on the first stage kicks the ring off its balanced point.
The clock path is joined as in ``circuits/pll.sp``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Net
     - Load or drive
   * - ``vctrl``
     - A level source through the rppd source resistor of the ring testbench,
       with 15 fF of wire.
   * - ``b[3:0]``
     - Level sources through ``sg13g2_buf_1``.
   * - ``clk``
     - 8 fF of wire, the clock driver ``clkdrv`` and the divider's first 2/3
       cell with its program input tied low. That cell divides by two
       whatever its mod input, as it does at N = 16, and is the whole of the
       divider's load on ``clk``.
   * - ``clk_out``
     - 100 fF of wire and the input of ``sg13g2_buf_16``, the first buffer of
       the clock tree. The buffer's output, ``tree``, is not loaded.

Operating points
----------------

The deck finds a band and a control voltage for 800 MHz and for 1.0 GHz at
the corner and sample that it runs. Every run starts the ring afresh, so no
band switch is in a measured window.

#. A 29 ns run at band 8 and 0.6 V gives the frequency from two periods after
   23 ns.
#. The band for each target follows from the period law of the band set: the
   period grows by about 11 % of band 0's with each band. A second run at
   that band and 0.6 V gives its frequency.
#. The control voltage is set from the ring's tuning of about 28 % a volt and
   is held within 0.35 to 0.85 V. The measured run is stored from 24 ns, with
   a 10 ps step limit, and lasts 18 cycles after 25 ns.

Each measured run prints its band, control voltage and frequency
(``band_800``, ``vctrl_800``, ``freq_mhz_800`` and the same for 1000), and
writes ``clk``, ``clk_out`` and ``tree`` to ``clock_800.txt`` and
``clock_1000.txt``. The deck also prints ``supply_v``. A sample takes about
2 CPU minutes (1.9 to 2.4 over the corners).

Measurement
-----------

``benches/post.py clock`` reads the two tables with ``measure/duty.py``. The
edges are the crossings of half the printed supply, with a tenth of that as
hysteresis. The duty of a cycle is the time from a rising edge to the next
falling edge over the time to the next rising edge. Every whole cycle of the
stored window counts, and a run with fewer than 8 whole cycles, edges that do
not alternate, or a missing or unreadable table fails.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``duty_error_pct``
     - Largest distance of a cycle's duty from 50 % at ``clk_out``, over both
       frequencies (the row's figure).
   * - ``duty_800_pct``, ``duty_1000_pct``
     - Mean duty at ``clk_out`` at each frequency.
   * - ``d2c_...``, ``tree_...``
     - The same at the converter's output ``clk`` and at the buffer's output
       ``tree``.

Results
-------

The figures come from ``signoff sim signoff/pll.toml clock --corner C
--samples 0``, one run a corner on the schematic without mismatch. The
converter's output is about 1 % short of 50 % at every corner, and the clock
driver brings it closer.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Band and vctrl at 800 MHz
     - 8, 0.614 V
     - 3, 0.441 V
     - 14, 0.509 V
   * - Band and vctrl at 1.0 GHz
     - 5, 0.717 V
     - 1, 0.541 V
     - 10, 0.644 V
   * - Frequency (MHz)
     - 801.0, 1003.7
     - 798.3, 1001.3
     - 795.9, 1003.0
   * - Duty at ``clk``, 800 MHz and 1.0 GHz (%)
     - 48.85, 48.99
     - 49.11, 49.38
     - 49.11, 49.12
   * - Duty at ``clk_out``, 800 MHz and 1.0 GHz (%)
     - 49.10, 49.30
     - 49.30, 49.61
     - 49.37, 49.44
   * - ``duty_error_pct`` (%)
     - 1.04
     - 0.90
     - 0.76

With mismatch, ``signoff sim -j 1 signoff/pll.toml clock --corner C
--samples 6`` on the schematic gave the ranges below over the 6 samples of
each corner. Every sample found its two operating points within 0.6 % of the
targets, and the worst was sample 3 at every corner. The CI run of commit
08ba406, in which the ``clock`` bench runs the same 6 samples at each corner,
gave the same ranges.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 6 samples
     - tt
     - slow
     - fast
   * - Duty at ``clk_out``, 800 MHz (%)
     - 48.18 to 49.15
     - 48.11 to 49.38
     - 48.45 to 49.42
   * - Duty at ``clk_out``, 1.0 GHz (%)
     - 48.24 to 49.75
     - 48.23 to 49.73
     - 48.61 to 49.71
   * - ``duty_error_pct`` (%)
     - 1.01 to 1.97
     - 0.82 to 2.08
     - 0.71 to 1.68
