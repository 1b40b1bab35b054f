Loop gain and model parameters
==============================

The loop is type II and third order. Its bandwidth is the open-loop unity-gain
frequency fc, and its phase margin is 180° plus the phase of the open-loop gain at
fc. Both are computed by ``model/loopgain.py`` from the parameters that
``benches/fit.py`` measures on the blocks at each corner.

Open-loop gain
--------------

With s = j2πf, the gain from the detector's phase input back to the divider's
output is

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{s}\, \frac{1}{N}\,
          H_{v2i}(s)\, e^{-s T_d}

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Meaning
   * - Icp
     - Mean of ``icp_up_C`` and ``icp_dn_C`` at the pump code C (A).
   * - Z(s)
     - Filter impedance, (1 + sRC1) / (s (C1 + C2) (1 + sRCs)) with
       Cs = C1 C2 / (C1 + C2).
   * - Kvco
     - Slope of the chosen band's table at vctrl (Hz/V), on the segment
       between the two table levels that hold vctrl. A vctrl on a level
       takes the segment above it, and 0.85 V takes the top segment. Below
       0.35 V and above 0.85 V the end segments carry on, as in the model's
       oscillator.
   * - N
     - Divide ratio, 16 + p.
   * - H_v2i(s)
     - One-pole lag of the v2i, 1 / (1 + s / (2π ``v2i_pole_hz``)).
   * - Td
     - Half a reference period for the detector's sampling, plus
       ``pfd_delay_s`` and ``div_delay_s``.

The sampling term takes 360°·fc/(2·fref) off the phase margin, 7.2° at 2 MHz.
Without the pole and the delays, the filter's phase lead is largest,
atan((b − 1)/(2√b)) with b = 1 + C1/C2, at fc = √b/(2πRC1); b = 40 gives 72.0°.
The pole of the v2i takes atan(fc/fpole) more.

``loop_figures()`` finds fc on a logarithmic grid from 1 kHz to 1 GHz and refines
it by bisection. It fails when the gain does not cross 0 dB exactly once in that
span, when vctrl lies outside the supply, and when a parameter is missing,
not a number or out of range.

Parameters from the block runs
------------------------------

``fit_blocks()`` runs each block at the corner that signoff sets, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and writes ``model.params`` in the
run folder. The block runs are independent and run at once, each in an
ngspice of its own; only the detector's run waits for the pump_low run, whose
current it needs. The pump's currents and every other figure are measured from the
netlist at run time. Every block is driven through kit cells or a resistive
source, and loaded by the stage that follows it in ``circuits/pll.sp``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Run
     - Measurement
   * - ``f_B_MV``
     - oscillator
     - The vco with its bias, loaded by the divider's first 2/3 cell, in four
       transients run at once, four bands each, over 16 bands times 350, 475,
       600, 725 and 850 mV. A short
       probe run first measures bands 0 and 15 at 0.60 V, and scales a guess
       of the tt band set to the corner. Each segment then settles for 1 ns
       and one guessed period, and holds five rising edges of ``clk`` at
       1/1.15 of the scaled guess. The frequency is the mean over the rising
       edges in the segment. The table must rise with vctrl in every band and
       fall with the band code at every level.
   * - ``v2i_pole_hz``
     - v2i
     - AC run from vctrl to the ring's tail line at 0.60 V, at the ring's
       balanced operating point; the −3 dB frequency.
   * - ``icp_up_C``, ``icp_dn_C``
     - pump_low, pump_high
     - Operating points of bias, pump, filter and v2i with vctrl held at
       0.60 V; the current into vctrl with only up on, and out of vctrl with
       only dn on, at each code. Both must rise with the code. Codes 0 to 7
       and 8 to 15 are two runs at once, because each operating point of the
       extracted pump takes several seconds.
   * - ``filter_r``, ``filter_c1``, ``filter_c2``
     - filter
     - AC impedance, with both switches off at code 15, of the vctrl node (filter, extracted wiring, pump output
       and v2i gate) from 10 kHz to 5 MHz, fitted to R and C1 in series with
       C2 and a shunt conductance across them. C2 therefore holds the vctrl
       wiring and gate loads. Above 5 MHz the impedance bends away from the
       lumped form: at ss, 1.14 V, −40 °C the pump's output holds about
       0.28 pF behind 48 kΩ (6.0 % at 10 MHz), and the spread capacitance of
       the rppd and the extracted couplings of vctrl give 1.8 % at 10 MHz
       and 5.3 % at 20 MHz at slow.
   * - ``preset_v0`` to ``preset_v2``
     - preset
     - Transient of bias, pump, filter and v2i with preset high, selecting
       0, 2 and 1 in turn for 2 µs each; the settled vctrl at each tap.
   * - ``preset_tau_s``
     - preset
     - The area under the remaining error over the step's size, the largest
       of the three steps. The buffer settles most of a step in a few
       nanoseconds and the rest through R and C1, and this time constant
       weighs the two by their shares.
   * - ``bias_start_s``
     - startup
     - Transient of bias and v2i with the three ring tails as load; pd
       falls, byp is held for 64 reference cycles, and the time is taken
       from the fall of pd until the tail current stays within 1 % of its
       final value, the mean over the last 10 % of an 8 µs run.
   * - ``pfd_reset_s``, ``pfd_delay_s``
     - detector
     - The detector driving the pump into the filter, ref and fdiv through
       kit buffers. Two cycles with coincident edges give the time that up
       and dn are both high, and two with ref 2 ns ahead give the time from
       the ref edge to the pump current into vctrl reaching half of
       ``icp_up`` at code 6.
   * - ``div_delay_s``, ``cal_delay_s``
     - divider
     - Two dividers at 1 GHz through kit buffers, p = 0 and p = 4, with a
       detector flip-flop on fdiv and a counter flip-flop on fcal. Each
       output edge is traced back through the rising edges of the cells to
       the clock edge that started it. The larger fdiv delay is kept, and the
       fcal delay with p = 0, the only setting in which it is counted.

Blocks bench
------------

The blocks bench fits the blocks at its corner, lets ``pll_ctrl`` choose the
band and pump code in the model's cold starts at N = 16 to 20 on that fit, and
takes the bandwidth and phase margin at those codes. On the same fit it runs
the logic bench's suites of its corner, the control window of the band search
(``doc/registers.rst``) and the noise budget at N = 20 (``doc/noise.rst``),
and it runs the bring-up program and compares the bank's steps with the
logic's law as below. Each group of figures is printed under a line that names
it.

Bring-up on the fit
~~~~~~~~~~~~~~~~~~~

After the logic suites the bench runs ``sw/run.sh`` (``doc/bringup.rst``) on
the parameter file it has just fitted. ``SIGNOFF_DIR`` points to ``bringup`` in
the run folder, so the Verilator build is private to the run, and the printout
is kept as ``bringup_on_fit.log``. For each step (``cold_16``, ``ratio_20``,
``ratio_16``) the band is read from the step's ``_band`` line and the pump code
from its ``_icp`` line, and ``loop_figures()`` gives the bandwidth and phase
margin at that band's lock voltage for the step's ratio. A repeat calibration
can choose a code one away from that of the cold start, so the bandwidth rows
hold every code that the program met and not only the first.

The bench stops with an error when the script exits non-zero, when the
failures line is missing or disagrees with the FAIL lines, or when a step has
no readable band or icp line. A failed check is a figure, not an error.

.. list-table::
   :header-rows: 1
   :widths: 36 46 18

   * - Figure
     - Meaning
     - Row
   * - ``fit_bringup_failures``
     - Failed checks of the program
     - ``bringup_on_fit``, at most 0
   * - ``fit_bringup_checks``
     - Checks printed
     -
   * - ``fit_bringup_bw_min_mhz``
     - Least bandwidth over the three steps
     - ``bringup_bandwidth_low``, at least 1.5 MHz
   * - ``fit_bringup_bw_max_mhz``
     - Greatest bandwidth over the three steps
     - ``bringup_bandwidth_high``, at most 2.5 MHz
   * - ``fit_bringup_pm_min_deg``
     - Least phase margin over the three steps
     -
   * - ``fit_bringup_<step>_band``, ``_icp``, ``_bw_mhz``
     - Band, pump code and bandwidth of each step
     -

Bank ratio
~~~~~~~~~~

The logic takes the speed ratio of bands c − 1 and c as
(h + 2c)/(h + 2c − 2) with h = ``BAND_C0_HALVES`` = 19, in its band search and
its band step. ``bank_ratio_error()`` in ``benches/loop.py`` compares this law
with the fitted ratio f(c − 1)/f(c) at every control voltage at which both
bands run between 0.8 and 1.0 GHz, and returns the largest error in percent
with its sign, the band c and the voltage where it falls. A positive error
means that the fitted step is larger than the law's. The model's curve is
straight between the table's levels, and the ratio of two straight pieces is
monotonic, so the ratio is taken at the table's levels and where either band's
curve meets 0.8 or 1.0 GHz, which also finds the extremes between the levels.
A fit on which no two adjacent bands run together inside that range, or a
table with a missing entry, stops the bench. ``best_halves()`` gives the
integer h from 15 to 23 that makes the largest error over a list of fits
least. The figures have no row.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - ``bank_ratio_error_pct``
     - Largest error at h = 19, signed (%)
   * - ``bank_ratio_band``, ``bank_ratio_vctrl_v``
     - Band c and control voltage of that error
   * - ``bank_ratio_best_halves``
     - The h that makes the largest error on this fit least
   * - ``bank_ratio_best_error_pct``
     - Largest error at that h, signed (%)

The table below gives the largest error of each committed parameter file (the
model fits of the blocks bench runs of commit e44841d), computed by
``bank_ratio_error()`` on uncommitted work on commit 8157970. h = 17 makes the
largest error over the three corners least, 0.57 % against 1.34 % at 19,
and 19 stays for the reason given in ``doc/registers.rst`` (Band step).

.. list-table:: Largest bank-ratio error (%) on the committed fits (model)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - h
     - tt
     - slow
     - fast
     - All three
   * - 15
     - −0.92 (band 8, 0.850 V)
     - −1.31 (band 2, 0.546 V)
     - −0.83 (band 12, 0.822 V)
     - −1.31
   * - 16
     - −0.71 (band 8, 0.850 V)
     - −0.73 (band 2, 0.546 V)
     - −0.70 (band 12, 0.822 V)
     - −0.73
   * - 17
     - −0.50 (band 8, 0.850 V)
     - +0.57 (band 3, 0.452 V)
     - −0.57 (band 12, 0.822 V)
     - −0.57
   * - 18
     - +0.32 (band 7, 0.449 V)
     - +0.97 (band 3, 0.452 V)
     - −0.45 (band 12, 0.822 V)
     - +0.97
   * - 19
     - +0.55 (band 5, 0.350 V)
     - +1.34 (band 3, 0.452 V)
     - −0.33 (band 12, 0.822 V)
     - +1.34
   * - 20
     - +0.80 (band 5, 0.350 V)
     - +1.67 (band 3, 0.452 V)
     - +0.26 (band 11, 0.475 V)
     - +1.67
   * - 21
     - +1.04 (band 5, 0.350 V)
     - +1.99 (band 3, 0.452 V)
     - +0.38 (band 11, 0.475 V)
     - +1.99
   * - 22
     - +1.25 (band 5, 0.350 V)
     - +2.28 (band 3, 0.452 V)
     - +0.49 (band 11, 0.475 V)
     - +2.28
   * - 23
     - +1.46 (band 5, 0.350 V)
     - +2.55 (band 3, 0.452 V)
     - +0.60 (band 11, 0.475 V)
     - +2.55

Loop bench
----------

The loop bench fits the blocks at its corner, lets ``pll_ctrl`` choose the
band and pump code in the model's cold start on that fit, and takes the control
voltage at which the chosen band's table gives 1.0 GHz at N = 20. From that
preset three runs follow the same phase step, with the reference edge placed
1 ns ahead of a divider edge so that fdiv lags. The settling and transistor
runs start together once the fit is done, and the model run follows the
transistor run.

.. list-table::
   :header-rows: 1
   :widths: 14 46 16 24

   * - Run
     - Circuit
     - Length
     - Rows
   * - settling
     - Detector, pump, filter, bias and v2i on transistors, with the
       oscillator and divider as a phase accumulator fitted at the corner
     - 80 reference cycles (1.6 µs)
     - lock_typical, lock
   * - transistor
     - Every block on transistors, with the clock tree's buffer as load
     - 10 reference cycles
     - lock_count, lock_correction, power
   * - model
     - ``pll_analog`` on the corner's fit, from the transistor run's step
     - 10 reference cycles
     - model_agreement

Held cycles
~~~~~~~~~~~

A held cycle is a reference cycle at the end of a run whose detector phase
error stays within 20 ps of the run's final error. The count is 0 when the
final error lies beyond the 150 ps static phase error, because a loop whose
pump never acts holds its starting error for the whole run. ``hold_cycles`` in
``measure/lock.py`` applies this rule to the settling run and to the whole
transistor loop (the bench ``full`` of ``benches/long.toml``). The settling run prints its final error
as ``settling_final_error_ps`` beside ``hold_cycles``.

Oscillator and divider of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider's phase is the voltage of a 1 F capacitor, counted in divider
cycles. A B-source charges it with the current pwl(v(vctrl), v0, f0/N, ...)
built from the chosen band's fitted table at 350 to 850 mV, so the node rises
by 1 V in each divider period. Beyond the table the end segments carry on.
The divider output is vdd/2·(1 + tanh(120·sin(2π·v(phase)))), which rises
through mid-supply at each whole cycle with a 10 to 90 % time of 58 ps at
1.0 GHz. It reaches the detector's kit-cell input through 50 Ω and the 5 fF of
fdiv wiring, so the detector is driven by a real edge from a real source
impedance. The start phase is set by ``.ic`` to the fitted divider delay times
f/N at the preset voltage, taken negative, which places the first divider edge
one divider delay after the start.

Nothing marks the tanh edge as a breakpoint, so the time step must be held
short wherever a divider edge can fall. A dummy PWL source holds a point every
25 ps from 0.5 ns before to 1.5 ns after each reference source edge, and the
step may grow to 500 ps between these windows. The bench stops with an error
when a divider edge of the run lies outside its window. The probe run, which
finds the divider's phase with the detector held off, places its edges
anywhere in the cycle and therefore runs at a 25 ps step limit throughout.

The run ends 80 reference cycles after the step. At tt the error falls from
1 ns to −105 ps in 14 cycles and then decays slowly onto its final value,
entering the 20 ps band around it at cycle 46 (44 at slow and fast). That
leaves 35 to 37 held cycles where 20 are required.

Comparison with ``d_osc``
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``reference`` of ``benches/long.toml`` runs the settling deck twice from the same fit and
preset, once with the phase accumulator and once with XSPICE ``d_osc`` and
``d_fdiv`` behind a ``dac_bridge`` at a fixed 5 ps step, and prints the
largest difference of the two phase-error sequences, cycle by cycle from the
step. ``make loop-reference CORNER=tt`` runs it. It is not part of the
signed-off runs.

The comparison was run once at tt, through the bench's ``settling_run`` in
both forms on the block fit and preset of the tt loop bench run (band 4, code 7,
0.4739 V), not through ``signoff sim``. The phase accumulator's sequence
equals that of the signed-off run. The largest difference was 5.2 ps, at the
first cycle after the step, and 5.1 ps of it was already in the starting error
(994.9 ps against 1000.0 ps), which comes from the probe. Later cycles differ
by 2.1 to 4.9 ps. The ``d_osc`` run held 36 cycles with a final error of
−5.4 ps, against 35 cycles and −8.3 ps. It took 5135 CPU s against 1028 s for
the phase accumulator, both on the shared machine of the results below.

Results
~~~~~~~

The figures below come from ``signoff sim`` of the loop bench at each corner on
commit 73ee5dd, with the extracted pump and every other block from its
schematic. Benches of other branches shared the machine's eight cores
during these runs, which inflated every CPU time by about 2.5 against the CI
run of commit 7e1a4bd (the transistor run, whose deck did not change, took 843
to 1001 s against about 350 s there). The settling run's CPU is
therefore also given as a share of the transistor run of the same bench run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Band, pump code
     - 4, 7
     - 1, 11
     - 10, 6
   * - Held cycles (``hold_cycles``)
     - 35
     - 37
     - 37
   * - Final error (ps)
     - −8.3
     - −14.2
     - −22.4
   * - ``count_error``
     - 0
     - 0
     - 0
   * - ``wrong_corrections``
     - 0
     - 0
     - 0
   * - ``power_mw``
     - 4.03
     - 3.40
     - 5.26
   * - ``step_error_pct``
     - 0.64
     - 1.79
     - 2.22
   * - Block fit (CPU s)
     - 1125
     - 1117
     - 905
   * - Settling run with its probe (CPU s)
     - 950
     - 908
     - 835
   * - Transistor run with its probe (CPU s)
     - 900
     - 843
     - 1001
   * - Model run (CPU s)
     - 0.014
     - 0.016
     - 0.016
   * - Whole bench (CPU s)
     - 2976
     - 2869
     - 2742
   * - Settling over transistor run CPU
     - 1.06
     - 1.08
     - 0.83

In the CI run of commit 7e1a4bd, with ``d_osc`` at a 20 ps step over 100
cycles, the settling run held 56, 52 and 57 cycles under the earlier count and
took 11.7 CPU minutes at tt, twice its transistor run's 5.8. The whole bench
took about 23 CPU minutes a corner, and the model agreed within 0.64, 1.79 and
2.22 %. The transistor and model runs did not change, and the model agreement
repeats that run's figures. At the shares measured here, the settling run would take 4.8
to 6.3 CPU minutes in that run and the whole bench 16.4 to 17.9, or 71 to 78 %
of its earlier CPU. The settling run no longer outlasts the transistor run
that starts beside it.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

``make loop-full`` runs the bench ``full`` of ``benches/long.toml`` at the three
corners. It fits the blocks as the loop bench does, takes the band and pump
code of the model's cold start at N = 20, and runs the whole loop on
transistors for 2 µs from the preset codes and voltages with a 1 ns phase
step, the oscillator and divider included. Its figures follow the rules of the
settling and transistor runs: held cycles as ``hold_cycles``, the count error
over the held window as ``count_error`` and the supply power over the same
window.

The figures below come from ``make loop-full`` on the circuits and benches of
commit 26ecafd (extracted pump, every other block from its schematic). It is
not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Band and pump code
     - 4, 7
     - 1, 11
     - 10, 6
   * - Held cycles (at least 20)
     - 47
     - 29
     - 55
   * - Final phase error (ps)
     - −4.4
     - −23.1
     - −9.2
   * - Count error
     - 0
     - 0
     - 0
   * - Supply power (mW)
     - 4.02
     - 3.40
     - 5.24
   * - Frequency over the held window (MHz)
     - 999.98
     - 999.97
     - 999.98
   * - CPU (minutes)
     - 44.1
     - 37.2
     - 45.3

The three corners ran side by side in 42.9 minutes of wall time. The last
earlier run, in the CI run of commit d531dd9 on the first loop's pump, v2i and
bias, held 55, 45 and 67 cycles under the hold rule of that time, which did not
ask that the final error lie within the static phase error.

