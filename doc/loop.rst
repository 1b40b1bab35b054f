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
       and v2i gate) from 10 kHz to 10 MHz, fitted to R and C1 in series with
       C2 and a shunt conductance across them. C2 therefore holds the vctrl
       wiring and gate loads. Above 10 MHz the spread capacitance of the
       rppd and the extracted couplings of vctrl bend the impedance away
       from the lumped form (5.3 % at 20 MHz at slow).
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
