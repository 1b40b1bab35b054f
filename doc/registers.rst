Control logic
=============

``pll_ctrl`` (``rtl/pll_ctrl.sv``) runs on the 50 MHz reference clock. It holds
an APB register block, the start-up sequencer, the band search, the Kvco
measurement with the pump-current trim, and the lock detector. Every output that
drives the analog blocks comes from a flip-flop. ``rst_n`` is asserted
asynchronously and released synchronously by the system.

Frequency is counted on ``fcal`` (fvco/8, meaningful with ``p = 0``) during
calibration and on ``fdiv`` in lock. Each is counted in its own clock domain by a
12-bit Gray counter. The Gray value is sampled on the falling edge of the
reference, half a period away from the locked edges, and a second falling-edge
flop gives the sample a full period to resolve before it is decoded. Because
only one bit of a Gray count changes at an edge, a sample taken during a change
reads either neighbour, so a window count is off by at most one and exact in
lock.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Use
   * - ``clk``, ``rst_n``
     - input
     - Reference clock, active-low reset
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - input
     - APB access
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - output
     - APB response; ``pready`` is always high
   * - ``fcal``, ``fdiv``
     - input
     - Divider's third-cell output and divider output
   * - ``pd``
     - output
     - Bias power-down
   * - ``byp``
     - output
     - v2i filter bypass during the bias start-up
   * - ``pfd_en``
     - output
     - Detector enable (loop closed)
   * - ``preset``, ``preset_sel[1:0]``
     - output
     - Filter preset from the ladder tap 0, 1 or 2 (vdd/3, vdd/2, 2vdd/3)
   * - ``band[3:0]``, ``icp[3:0]``, ``p[3:0]``
     - output
     - Band, pump code, ratio code (N = 16 + p)
   * - ``lock``, ``cal_error``
     - output
     - Status, also in STATUS

Registers
---------

Byte addresses. Writes to a read-only or unused address are ignored without an
error, and unused addresses read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 12 52

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - RATIO
     - read/write
     - 20
     - [4:0] N, 16 to 20. Any other value is answered with PSLVERR and leaves
       the ratio unchanged.
   * - 0x04
     - CONTROL
     - read/write
     - 0
     - [0] enable, [1] auto_relock, [2] cal_start (a one-cycle pulse, reads 0)
   * - 0x08
     - STATUS
     - read-only
     - 0
     - [0] lock, [1] cal_error, [2] cal_done, [3] stepped (the check
       stepped one band, so COUNT_LOW and COUNT_HIGH belong to the
       neighbouring band on the far side of the target)
   * - 0x0C
     - BAND
     - read-only
     - 0
     - [3:0] chosen band
   * - 0x10
     - ICP
     - read-only
     - 0
     - [3:0] chosen pump code
   * - 0x14
     - COUNT_LOW
     - read-only
     - 0
     - [11:0] last fcal count over 128 cycles at tap 0
   * - 0x18
     - COUNT_HIGH
     - read-only
     - 0
     - [11:0] last fcal count over 128 cycles at tap 2
   * - 0x1C
     - COUNT_BAND
     - read-only
     - 0
     - [11:0] last fcal count of the band search, over 32 cycles, or 64
       when that trial was extended

Sequencer
---------

In reset and while enable is low the bias is powered down and the v2i's
filter is bypassed (``pd`` and ``byp`` high), the filter is preset from tap 1,
the detector is disabled, ``p = 0`` and ``lock`` is low. The ring keeps
running from the v2i's offset current, so ``clk_out`` keeps toggling,
unlocked. Every output is known from the assertion of ``rst_n``. Setting
enable starts the sequence below. The cycle counts are those of the default
parameters.

.. list-table::
   :header-rows: 1
   :widths: 14 56 15 15

   * - Step
     - Action
     - Cycles
     - Time
   * - Bias
     - ``pd`` falls; ``byp`` falls exactly 64 cycles later.
     - 64
     - 1.28 µs
   * - Band search
     - Tap 1, ``p = 0``. After 8 cycles of preset settling, four binary steps
       from the MSB, each with 4 cycles of settling and a 32-cycle count of
       ``fcal``, extended to 64 cycles when the count lies within one of its
       threshold. A trial band is kept when its count reaches the threshold
       below.
     - 152 to 280
     - 3.04 to 5.6 µs
   * - Kvco
     - Tap 0, then tap 2, each with 4 cycles of settling and a 128-cycle
       count (COUNT_LOW, COUNT_HIGH).
     - 264
     - 5.28 µs
   * - Check
     - The target 16N must lie between COUNT_LOW − span/8 and
       COUNT_HIGH + span/8, with span = COUNT_HIGH − COUNT_LOW. Otherwise the
       band is stepped once toward the target, and the step is judged on the
       counts scaled to the new band (below), three products of the shared
       shift-add of 7 cycles each.
     - 1 (22 with a step)
     - 0.02 µs (0.44 µs)
   * - Close
     - Tap 1 for 100 cycles, so that C1 settles through R (0.5 µs time
       constant). The trim runs in the first 39 cycles of the close. Then
       ``preset`` falls, ``p = N − 16`` and ``pfd_en`` rises together, and
       the lock windows start.
     - 100
     - 2.0 µs
   * - Lock
     - ``lock`` rises after four consecutive 32-cycle windows each holding
       exactly 32 ``fdiv`` edges.
     - 128
     - 2.56 µs

``pd`` falls one cycle after the write that sets enable. A cold start from that
write to ``lock`` therefore takes 710 cycles (14.2 µs) when no trial of the
search is extended, no band is stepped and the first lock window is exact.
The sequence has no loop, so its longest path is the sum of the longest steps:

.. list-table:: Cycle budget of a cold start, longest path
   :header-rows: 1
   :widths: 40 15 45

   * - Step
     - Cycles
     - Longest case
   * - Enable to ``pd`` and bias wait
     - 65
     - fixed
   * - Band search
     - 280
     - all four trials extended
   * - Kvco counts
     - 264
     - fixed
   * - Check and band step
     - 22
     - a step
   * - Close with the trim
     - 100
     - fixed
   * - Lock
     - 160
     - the first window not exact
   * - Total
     - 891
     - 17.82 µs

That leaves 1.18 µs to the 19 µs that the design allows itself and 2.18 µs to
the 20 µs of a cold start. The counts are not taken again after a band step,
so a step adds 21 cycles of arithmetic rather than a second pair of Kvco
counts (265 cycles). A start that needs more than four exact windows after
the first inexact one is the loop's own settling, which the ``cold_start``
rows and the fine sweep of the logic bench measure.

The lock timeout is not sized to the 20 µs of a cold start. It runs 16
windows from the close, which ends at most 731 cycles after the enable write,
so the logic accepts a first lock up to 1243 cycles (24.86 µs) after that
write without ``cal_error``. A first lock later than the 891 cycles above
therefore means a loop that needs more than one inexact window. No case of
the logic bench or of ``make cold-start`` needed more, and the longest lock
of the logic bench is printed as ``longest_lock_us`` and held to 20 µs by the
``cold_start_sweep`` row. The timeout exists to end a calibration whose
stepped band cannot lock.

Band search
~~~~~~~~~~~

The target over a 32-cycle window is 4N counts. A band code runs from 0
(fastest) to 15, and the bank's binary capacitors add linearly to the fixed
capacitance C0 of a stage, so the step from trial band c to the faster band
c − 1 is s = Cu/(C0 + (c − 1)·Cu). The trial band c is kept (the search goes on
slower) when its count reaches 4N/(1 + s/2), so the search ends on the band
nearest to the target. With ``BAND_C0_HALVES`` = 2·C0/Cu = 19,
s/2 = 1/(17 + 2c), which is 5.3 % at band 1 and 2.1 % at band 15.

A 32-cycle count is off by less than one count, which is 1.4 % of the target
at N = 18. A trial whose count lies within one count of its threshold could
therefore fall on the wrong side of it, and a search that took such a count at
face value could end two counts (2.8 % at N = 18) further from the target than
the nearest band. Such a trial is counted on for a second 32-cycle window
without a new start sample, and the 64-cycle count is compared with twice the
threshold. The search then ends on a band no further from the target than the
nearest band plus one count in 4N, apart from the error of the step model
below.

Half a step is taken from the bank's capacitance ratio rather than as one
fraction, because the steps in the model's parameter files (from the ring
bench) fall from about 11 % at band 1 to 4 to 5 % at band 15. The law
follows them within the errors given under Band step.

Band 0 is never counted by the search. Whether it serves is decided, like any
other band, by the Kvco counts and the check.

Check window
~~~~~~~~~~~~

In control voltage, the check accepts a band whose lock voltage lies between
the voltages at which that band runs at COUNT_LOW − span/8 and at
COUNT_HIGH + span/8. For a straight tuning curve and settled taps at vdd/3 and
2·vdd/3 this is 7·vdd/24 to 17·vdd/24 (0.35 to 0.85 V at 1.2 V), so the window
follows the supply. The bend of each band and the settling of the preset move
its ends by a few millivolts. Note that a Kvco window opens 1.5 reference
cycles after its tap is switched rather than after the 4 settling cycles,
because the Gray sample that starts it is 2.5 cycles old.

The blocks bench computes this window from each corner's fit with the model's
tap voltages and preset settling, takes the lowest and the highest end over
the 16 bands, and compares it with the window that the pump, spur and ring
benches verify at that supply. That window is 0.35 to 0.85 V, widened to
7·vdd/24 − 10 mV and 17·vdd/24 + 10 mV where those reach further.

.. list-table:: Accepted and verified control window on each corner's fit (model, blocks bench runs of commit e44841d)
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - vdd (V)
     - Accepted (V)
     - Verified (V)
     - Low margin (mV)
     - High margin (mV)
   * - tt
     - 1.20
     - 0.357 to 0.841
     - 0.340 to 0.860
     - 16.9
     - 19.1
   * - slow
     - 1.14
     - 0.343 to 0.797
     - 0.3225 to 0.850
     - 20.3
     - 53.0
   * - fast
     - 1.26
     - 0.374 to 0.888
     - 0.350 to 0.9025
     - 23.5
     - 14.9

The row ``accepted_window`` requires the lesser margin (``window_margin_mv``)
to be at least 0 at every corner.

Band step
~~~~~~~~~

When the check steps from the counted band c to c' = c ± 1, the counts of the
new band are scaled from those of band c by the bank's capacitance ratio,
(C0 + c·Cu)/(C0 + c'·Cu), which is (19 + 2c)/(19 + 2c') with
``BAND_C0_HALVES`` = 19. The step is kept when the scaled counts hold the
target without the extension of span/8:

.. math::

   \mathrm{COUNT\_LOW} \cdot (19 + 2c) \le 16N \cdot (19 + 2c') \le \mathrm{COUNT\_HIGH} \cdot (19 + 2c)

and ``cal_error`` is set otherwise. The ratio is the same one that the band
search uses for its half steps. The trim of a stepped band uses the span
scaled in the same way.

The blocks bench prints, on its corner's fit, the largest error of the fitted
step against this law between 0.8 and 1.0 GHz (``doc/loop.rst``, Bank ratio).
On the committed fits 19 gives +0.55, +1.34 and −0.33 % at tt, slow and fast,
where a positive error means a fitted step larger than the law's, and 17
would make the largest error least (−0.57 %).

With 19 the law underestimates the steps at tt and slow. A stepped band can
then lock up to 1.34 % beyond a tap, about 42 mV at slow, which stays inside
the span/8 (about 45 mV) that the check grants a band that was not stepped,
and the accepted window of the blocks bench, taken on the fitted curves,
includes these steps: beyond a band's extended counts it takes the scaled
count on the neighbouring band's curve. At fast the law overestimates the
steps, which narrows a stepped band's window.

17 was tried through the whole logic bench on the committed files. The check then judged the step from
band 1 to 0 at slow and N = 20 nearly on band 0's true speed, and the start at
ring scale 0.9397 with ``fcal`` 3 and 6 ns late ended in ``cal_error``, where
19 steps to band 0 and locks inside the window. The forced step from band 7
to 8 also no longer found band 7 in the search. ``BAND_C0_HALVES`` therefore
stays 19, and the row ``accepted_window`` holds the window that its errors
allow inside the verified one at every corner.

The counts were taken again on the new band before, which cost 265 cycles and
let a start with one extended trial and a step reach 20.5 µs.

Trim
~~~~

.. math::

   n = \mathrm{round}\left(\frac{G \cdot N \cdot (19 + 2c')}{(\mathrm{COUNT\_HIGH} - \mathrm{COUNT\_LOW}) \cdot (19 + 2c)}\right),
   \qquad \mathrm{ICP} = \min(\max(n - 8,\, 0),\, 15)

Here c is the band that was counted and c' the band that is kept, which are
the same unless the check stepped. G is the parameter ``TRIM_GAIN`` in units
of 2^−8 (``TRIM_FRACTION_BITS`` = 8), so the default 7450 stands for 29.10.
The counts span a third of vdd over 128 reference cycles of fvco/8, so
Kvco·vdd = 3·ΔCOUNT/(16·Tref), and the pump unit is V/R on a resistor of the
filter resistor's width, so Icp·R = n·β·vdd. With
fc = Icp·R·Kvco·(C1/Ct)/(2π·N), a crossover fc needs
G = 32π·Tref·fc/(3·β·C1/Ct), which is 30.21 for fc = 2.0 MHz, β = 0.0455 (the
unit's Icp·R/vdd at the three corners, schematic) and C1/Ct = 0.975.

At G = 30.21 the model's cold starts at the three committed corner fits and
ratios 16 to 20 chose codes at which the loop equations gave 1.899 to
2.223 MHz, centred at 2.061 MHz, so the loop runs 3.8 % above the equation
for a plain crossover. Every gain from 7380 to 7520 (28.83 to 29.38) gives
the same codes on the committed fits, at 1.899 to 2.124 MHz with a phase
margin of at least 61.5° (centre 2.012 MHz), and 7360 and 7540 move the
centre to 1.962 and 2.021 MHz. These figures come from the model's cold
starts at gains 7300 to 7580 in steps of 20, run on uncommitted work on
commit 8157970. The default 7450 lies in the middle of that range.

Repeat calibrations
~~~~~~~~~~~~~~~~~~~

One count of span moves the quotient by about 3 %, and the count of a window
depends on the phase of ``fcal`` against it, so any gain leaves some corner
and ratio whose quotient lies within one count of a rounding edge. Two
calibrations there can choose neighbouring codes. On the tt fit, the bring-up's
cold start at N = 16 counts a span of 30 and chooses code 8 (quotient 15.5),
and its return from N = 20 counts 31 and chooses code 7. Both follow the law
on their own counts, and both bandwidths lie inside the specification. A rule
in the logic that kept the code in use near an edge would not help here,
because the code in use on the return is that of N = 20. The driver's check
therefore accepts a repeat code within one of the first, and the blocks bench
runs the bring-up on each corner's own fit and holds the bandwidth of every
code that it met to 1.5 to 2.5 MHz (``doc/bringup.rst``).

The band search has the same edge. Its extended window decides a count within
one of its threshold on twice the count, which can still fall on either side
of twice the threshold. On the fit of the ``fast_hot_low`` crossing the
bring-up's cold start at N = 16 ended on band 11 (counts 246 and 274) and the
return on band 12 (235 and 262), both holding the target 256 inside their
counts. The driver's check accepts a neighbouring band as well, and compares
the codes only when the band is the same.

Shared shift-add
~~~~~~~~~~~~~~~~

The products of the step check and the trim are made on one adder, one bit of
the halves (19 + 2c) a cycle, most significant bit first, so each takes six
cycles and one more to use its result. The same adder subtracts the divisor
register, and its carry is the comparison.

.. list-table::
   :header-rows: 1
   :widths: 14 56 15

   * - State
     - Work
     - Cycles
   * - STEP
     - COUNT_LOW·(19 + 2c) into the divisor register, then 16N·(19 + 2c')
       compared with it and kept in its place, then COUNT_HIGH·(19 + 2c)
       compared with that. Either comparison that fails sets ``cal_error``.
     - 21
   * - CLOSE
     - span·(19 + 2c) into the divisor register D. Then, on the same
       product, one doubling and six steps of G·N over (19 + 2c'), which
       gives 2^7·D + G·N·(19 + 2c'). That is shifted right by 8, and D is
       subtracted while the rest holds it, up to 23 times.
     - 7 + 8 + at most 24

Because floor(floor(x/2^8)/D) = floor(x/(2^8·D)), the count of subtractions is
exactly the rounded quotient n above. G·N is taken from a table of the five
ratios. The product register holds 26 bits and the divisor 18, which the
assertion ``products_fit`` checks against the parameters at time 0.

The trim ends within the first 39 cycles of the close. Its products were
parallel multipliers before and took the logic from 48,803 to 75,682 µm²
of cells after synthesis. With the shift-add the flow's synthesis gives
49,536 µm² (``doc/flow.rst``), and the row ``logic_area`` holds the area to
1.1 times the first figure.

Lock detector
~~~~~~~~~~~~~

The windows start when the loop is closed. ``lock`` rises after four exact
windows in a row, and it must first do so within 16 windows
(``LOCK_TIMEOUT_WINDOWS``, 10.24 µs) of closing, or the calibration fails.
Without that limit, a band that a step accepted on scaled counts but that
misses the bank's ratio by more than the check allows would leave the loop
unlocked without an error. While locked, the signed error of each window (count − 32) is
added to a running sum, which starts at zero when ``lock`` rises, and ``lock``
falls when the sum reaches +2 or −2. A steady frequency error of 0.5 % is
therefore seen within 13 windows.

Recalibration and errors
~~~~~~~~~~~~~~~~~~~~~~~~

The calibration runs again from the band search, with the bias left on, when
one of these occurs while enabled and past the bias wait: a write of a ratio
that differs from the one in use, a write of cal_start, or a loss of lock with
auto_relock set. Without auto_relock the loop stays closed after a loss of
lock, and ``lock`` rises again after four exact windows. If auto_relock is
written while the loop is unlocked after such a loss, the calibration also
runs again, so a loop with auto_relock set never stays unlocked.

``cal_error`` is set when a Kvco count is zero (a dead bias or oscillator), when
COUNT_HIGH is not above COUNT_LOW, when the check fails after its one band step,
when the step would leave the band range, or when ``lock`` does not rise
within 16 windows of closing. The loop then stays open, with the
filter preset from tap 1, and ``lock`` stays low. ``cal_error`` clears when a
new calibration starts. It is kept while enable is low and through the bias
wait that follows enable, so a driver that restarts after a failed calibration
must not read it before the band search has begun, 65 reference cycles after
enable (``sw/pll_driver.c`` waits 66).

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Parameter
     - Default
     - Meaning
   * - ``TRIM_GAIN``
     - 7450
     - Trim gain G in units of 2^−``TRIM_FRACTION_BITS`` (29.10)
   * - ``TRIM_FRACTION_BITS``
     - 8
     - Fraction bits of ``TRIM_GAIN``
   * - ``BAND_C0_HALVES``
     - 19
     - 2·C0/Cu of the ring stage's band bank
   * - ``BIAS_CYCLES``
     - 64
     - Bias wait, ``pd`` fall to ``byp`` fall
   * - ``PRESET_CYCLES``
     - 8
     - Extra settling before the first band step
   * - ``SEARCH_SETTLE_CYCLES``, ``SEARCH_WINDOW_CYCLES``
     - 4, 32
     - Band search step
   * - ``KVCO_SETTLE_CYCLES``, ``KVCO_WINDOW_CYCLES``
     - 4, 128
     - Kvco count at each tap
   * - ``CLOSE_CYCLES``
     - 100
     - Preset from tap 1 before the loop closes
   * - ``LOCK_WINDOW_CYCLES``, ``LOCK_WINDOWS``
     - 32, 4
     - Lock window and exact windows for lock
   * - ``LOCK_TIMEOUT_WINDOWS``
     - 16
     - Windows after closing within which ``lock`` must first rise

Verification
------------

``make -s logic-bench`` runs ``benches/logic_tb.sv`` in Verilator, with
assertions on, around the real-number model (``model/pll_analog.sv``), once for each line of
``tests/cases/logic_suites.txt``, through ``benches/logic_bench.sh``, which
runs the suites side by side (``LOGIC_JOBS`` at once, every core by default). A line names a corner's parameter file or a
variant of it, which the bench writes into its build folder (tuning gain
scaled about 0.60 V, or every band scaled). Each check prints PASS or FAIL
with its figures. Each suite prints ``stepped_starts``, the number of its
starts whose check stepped a band, and the bench prints their sum before its
last line, ``failures = N``; a suite without that line stops the bench. The bench exits
non-zero when it does not compile or when the model stops. It is compiled
once into its build folder and again only when a source, a flag, the
Verilator version or the C++ compiler's version changes. The suites file is
``tests/cases/logic_suites.txt`` unless ``LOGIC_SUITES`` names another.

The bench's parameter files (``tests/cases/model_tt.params``,
``model_slow.params`` and ``model_fast.params``) hold the fits of blocks bench
runs, one at each corner, named in their first lines. The blocks bench also
runs the suites of its own corner (the suite named as the corner and the
variants written from its file) with the parameter file that the run has just
fitted in their place. A corner without a file of its own, such as a crossing
corner, runs the suites of the corner that shares its process. The failed checks are printed as
``fit_logic_failures``, the starts that stepped as ``fit_logic_stepped``, and
a suite that does not compile, stops or prints no DONE line fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Check
     - Passes when
   * - ``cold_start_*``
     - Lock within 20 µs of the enable write at N = 16 and 20, the search
       ends on the nearest band, vctrl settles inside 0.35 to 0.85 V and
       fvco is N·50 MHz within 0.1 %
   * - ``R1_*``
     - With ``fvco_scale`` stepped from 1.000 to 0.910 at N = 18, the search
       ends on the band nearest the target (within one count in 4N plus
       0.5 %) and the loop locks with vctrl inside 0.35 to 0.85 V
   * - ``F14_*``
     - At N = 16 and 20 and ``fcal`` delays of 0, 3 and 6 ns, with every band
       scaled in 26 steps of 0.04 % over 1.00 % about the scale at which the
       search's threshold between two bands meets the target (for slow at
       N = 20 the band 0 and 1 threshold, where the check steps), every start
       locks within 20 µs without ``cal_error``, on the nearest band, with
       vctrl inside 0.35 to 0.85 V and fvco right within 0.1 %. The suite
       prints the longest lock that it met as ``longest_lock_us``, and the
       bench prints the longest over its suites. For slow at N = 20 the
       sweeps at 3 and 6 ns also fail when none of their starts steps.
   * - ``F19_*``
     - On variants of the tt file bent about 0.60 V (``gain`` below,
       ``gain_above`` above) with one band anchored, the search's band misses
       the target once on each side at N = 20: from band 1 to 0 and 0 to 1,
       and between middle bands, 7 to 8, 8 to 7, 11 to 12 and 12 to 11. The
       search ends on the named band, STATUS reads ``stepped``, the
       band ends one step from the search's band toward the target, ICP is
       the trim law's code on the span scaled to the new band, and the loop
       locks within 20 µs with vctrl inside 0.35 to 0.85 V and fvco right
       within 0.1 %
   * - ``F26_tt_20_step_misses``
     - With the tuning scaled by 0.1 about 0.60 V and band 7 at 1020.4 MHz,
       band 7's window misses the target and so do its counts scaled to band
       8: the check steps to band 8, STEP sets ``cal_error`` within 40 µs,
       ``pfd_en`` never rises, ``lock`` stays low for 20 µs more, and STATUS
       reads 0xa (stepped and ``cal_error``)
   * - ``R3_*``
     - At the lowest and highest gain variants, with ``fcal`` delayed by 0,
       2, 4 and 6 ns, ICP is within one of the code that the trim law gives
       from the exact fvco/8 frequencies at the two taps
   * - ``R6_*``
     - Writes of 24, 15 and 21 get PSLVERR and leave RATIO at 20, a write of
       18 does not; with the model's bias held dead, ``cal_error`` is set,
       the loop stays open and ``lock`` stays low; band 0 reaching 1.0 GHz
       only at 0.725 V locks at N = 20
   * - ``R7_*``
     - With the loop held open at the model's detector enable and the
       oscillator 0.5 % and 3 % off, ``lock`` falls within 13 windows
   * - ``lock_timeout_tt_20``
     - With the oscillator made 50 % slow as the loop closes, ``lock`` never
       rises, and ``cal_error`` is set 16 windows after closing with the
       loop open
   * - ``hold_*``
     - After that loss of lock, without auto_relock and with the loop closed
       again, ``lock`` returns within 20 windows with no new calibration
   * - ``S3_tt``
     - ``byp`` falls exactly 64 reference cycles after ``pd``
   * - ``relock_tt_18``, ``ratio_change_*``, ``cal_start_tt_18``
     - After a loss of lock with auto_relock, a write of a new ratio and a
       write of cal_start, the calibration runs again and the loop relocks
       at the right frequency within 20 µs
   * - ``relock_set_later_tt_18``
     - After a loss of lock without auto_relock and with the loop held
       open, a write of auto_relock starts a new calibration (a new preset)
       and the loop relocks at the right frequency within 20 µs of the
       write
   * - ``unreachable_*``
     - With every band scaled so that band 0 reaches only 0.95 GHz at
       0.85 V, N = 20 ends in ``cal_error`` with ``lock`` low

``make -s reset-test`` asserts ``rst_n`` in Icarus with every input at a legal
level, reads every register through APB, and prints the number of output bits
that were unknown at any point as ``unknown_outputs``.

``rtl/pll_ctrl.sv`` carries immediate assertions, sampled at every rising edge
of ``clk`` from the second edge after reset is released. They sit inside
```ifndef SYNTHESIS``, and the flow defines ``SYNTHESIS``, so synthesis never
sees them. A failed assertion calls ``$fatal`` with its name, because
``$error`` would leave the simulator's exit code at zero, so the logic bench,
the reset test, the bring-up run and the model's runs stop with a non-zero
exit. The Icarus build of ``make reset-test`` uses ``-gassertions``, and the
Verilator builds of ``make logic-bench``, ``sw/run.sh`` and ``model/run.py``
use ``--assert``. Verilator is two-state, so ``outputs_known`` acts in the
reset test only. ``tests/test_assertions.py`` runs
``tests/cases/assertions_tb.sv`` and requires a legal run to pass and four
broken cases to stop with the named assertion.

.. list-table:: Assertions
   :header-rows: 1
   :widths: 28 72

   * - Assertion
     - Holds
   * - ``waits_fit_timer``, ``lock_timeout_fits``
     - Every wait fits the 10-bit timer, and ``LOCK_TIMEOUT_WINDOWS`` lies
       above ``LOCK_WINDOWS`` and below 32 (at time 0)
   * - ``outputs_known``
     - The state and every output to the analog blocks are known
   * - ``lock_closed_loop``
     - ``lock`` only in RUN with ``pfd_en`` high and ``preset`` low
   * - ``closed_only_in_run``
     - ``pfd_en`` and ``cal_done`` high and ``preset`` low exactly in RUN,
       ``p`` = N − 16 in RUN and 0 otherwise
   * - ``power_follows_state``
     - ``pd`` high exactly in OFF, ``byp`` high exactly in OFF and BIAS
   * - ``cal_error_loop_open``
     - ``cal_error`` only in FAULT, OFF or BIAS
   * - ``preset_tap``
     - Tap 0 in the low Kvco count, tap 2 from the high count to the band
       step, tap 1 otherwise, never tap 3
   * - ``search_trial``
     - One search bit, set in the trial band, with no lower bit set
   * - ``counts_ordered``
     - COUNT_HIGH above a non-zero COUNT_LOW in STEP, CLOSE and RUN
   * - ``ratio_range``
     - RATIO and the ratio in use within 16 to 20
   * - ``products_fit``
     - The largest trim product fits the shared shift-add for the gain,
       ``BAND_C0_HALVES`` and ``TRIM_FRACTION_BITS`` given (at time 0)
   * - ``trim_quotient_range``
     - Trim quotient at most 23
   * - ``shift_add_in_step_or_close``
     - The shared shift-add works on the step check only in STEP and on the
       trim only in CLOSE, and is idle otherwise
   * - ``trimmed_before_closing``
     - The trim has ended when the loop closes
   * - ``timer_range``
     - Timer at most its longest wait
   * - ``lock_detector_range``
     - Exact windows below ``LOCK_WINDOWS``, running error within −1 to 1,
       and fewer than ``LOCK_TIMEOUT_WINDOWS`` windows without a first lock
   * - ``pslverr_bad_ratio``
     - PSLVERR exactly on a write to RATIO outside 16 to 20
   * - ``ratio_kept_on_error``
     - A refused write leaves RATIO unchanged
   * - ``codes_held_closed``
     - Band, pump code and ``p`` unchanged from edge to edge in RUN, so also
       while locked
   * - ``band_held_kvco``
     - Band unchanged through the two Kvco counts up to the check
   * - ``band_step_toward_target``
     - A step from CHECK moves the band by exactly one, to the slower band
       when COUNT_LOW lies above the target and to the faster band when
       COUNT_HIGH lies below it

Cold-start sweep
~~~~~~~~~~~~~~~~

``make cold-start`` runs ``benches/cold_sweep.py``, which repeats the model's
cold start (``model/cold_tb.sv``, ``pll_ctrl`` with ``pll_analog`` in
Verilator) at every ratio from 16 to 20 on the three committed fits, with the
ring's speed and the phase of ``fcal`` varied. Every band's table is scaled by
0.940 to 1.060 in steps of 0.005, in files written by the variant writer of
``benches/logic_tb.sv`` (``+gain=1.0``, anchored at band 0 and 0.60 V). The
``fcal`` edges reach the logic 0 to 9.5 ns late in steps of 0.5 ns
(``+fcal_delay_ns`` of ``model/cold_tb.sv``, 0 by default). That gives 7,500
cases. At scale 1.000 the committed file itself is used, so the case without
delay is the cold start that the blocks bench runs in CI. ``CORNER`` limits
the run to a comma-separated list of corners.

Each case is one line of ``build/cold-start/cases.tsv`` (corner, ratio, scale,
delay, lock time, band, pump code, vctrl at lock, cal_error, lock still high
2 µs later, result), and the summary goes to ``build/cold-start/summary.txt``.
A case fails when the model stops with an error, when it does not lock within
40 µs, locks later than 20 µs, ends with ``cal_error`` or loses lock within
2 µs. Every failure is printed and recorded. The script exits non-zero only
when it cannot run (a missing tool or file, a failed build or variant).

The figures below come from the model. They were recorded with
``make cold-start`` on uncommitted work on commit 8157970 (the shared
shift-add, ``TRIM_GAIN`` = 7450), on the fits of the blocks bench runs of
commit e44841d. The run took 643 s of CPU on one core, and its table is the
same as that of the run before the shift-add (commit b3852b8, gain 7390).

.. list-table:: Longest cold start over ring scale and fcal delay (µs, model)
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - tt
     - slow
     - fast
   * - 16
     - 15.48
     - 15.48
     - 16.12
   * - 17
     - 15.48
     - 15.48
     - 15.48
   * - 18
     - 15.48
     - 15.48
     - 15.48
   * - 19
     - 14.84
     - 15.48
     - 15.48
   * - 20
     - 14.84
     - 15.48
     - 15.48

Every case locked within 20 µs and held lock, with no ``cal_error``. The
longest start took 16.12 µs (fast, N = 16, scale 0.970, fcal 7.5 ns late),
within the 17.82 µs of the cycle budget. The two cases that passed 20 µs
before the check stepped on scaled counts, slow at N = 20 with scale 0.940
and fcal 5.0 and 5.5 ns late, keep the extended trial of band 1 and step to
band 0, and lock after 15.26 µs on band 0 with vctrl at 0.374 V (14.86 µs
before the shift-add, whose step check takes 20 cycles more). The sequence
that counted again after the step locked there after 20.54 µs.
