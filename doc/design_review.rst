Design review
=============

The plan was reviewed before any circuit was drawn, against the specification
alone. Each fault below was shown with a failing case worked by hand. A second
reading of the plan added S1 to S3, which were also found by hand and not by
simulation. The first closed loop was then reviewed by reading its netlists,
benches, logs and lock transient and by running the ring bench at two
crossings and two supplies, which gave F1 to F7. The loop with the extracted
pump was reviewed by reading its netlists, benches and logic, by a CI run, by
DC sweeps of the extracted pump and by the logic bench on each corner's fit,
which gave F8 to F13. The loop after the CI-time repairs was reviewed by a
clean-clone CI run, by reading the changes since the drawn pump entered the
loop and by running the logic bench around the model, which gave F14 to F18.
The completed specification was reviewed by a clean-clone CI run, by
printing the check's stepped bit over the logic bench's fine sweeps and by
running the bench on a copy of the logic with the step reversed, which gave
F19 and F20. The band step and CI-time changes were reviewed by running
copies of the logic with the step broken in several ways through the whole
logic bench, which gave F25 to F28. F21 to F24 came from the review of the
completed specification and were repaired after F25 to F28.
A fix marked as built is in
the circuits or benches of this repository. A fix whose part is not built yet
is carried as a row in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The binary band search truncates and ends one band above the target.
       With 8 % tuning one step plus one count in 64 needs 0.43 V of control,
       so lock lands near 0.23 V or 0.93 V, outside the window.
     - blocking
     - Count fvco/8 during calibration, compare each count with the target
       less half a band step, and confirm with the Kvco counts that the target
       lies inside the chosen band's window.
     - Logic bench (row ``logic_bench``): targets stepped across one band at
       each corner's parameters, the search must end on the nearest band and
       the settled vctrl inside the window. The blocks bench prints the
       model's lock vctrl for each ratio.
   * - R2
     - Binary band capacitors give steps of 8 % at code 0 and 3.6 % at code 15.
       With 8 % tuning, bands 0 and 1 overlap by 0 to 4 %.
     - serious
     - Tuning of at least 12 % of f over 0.35 to 0.85 V in every band, with
       the 4-bit bank kept.
     - Ring bench, row ``band_overlap``, and its ``tuning_min_pct``.
   * - R3
     - Kvco counted on fdiv over 128 cycles is too coarse, so the trim can set
       Icp 35 % high.
     - serious
     - Count fvco/8, at least 24 counts of difference, and trim
       Icp = (code + 8) units with code = Icp/unit - 8. The unit was 6 uA
       and is 4.40 uA since F7.
     - Logic bench at the lowest and highest Kvco with the divider's start
       phase stepped (chosen code within one of the ideal). Model rows
       ``bandwidth_low`` and ``bandwidth_high`` at every corner and ratio.
   * - R4
     - Both pump currents end in the idle branch in lock, so the buffer sinks
       Iup - Idn. A weak buffer gives 21 to 34 mV of idle error.
     - blocking
     - Buffer gm of at least 2 mS with one input pair on, and up and down
       currents matched within 4 % over the window.
     - Pump bench, rows ``idle_tracking`` and ``static_phase_error``, 16 codes
       at 0.35, 0.60 and 0.85 V, 6 mismatch samples a corner.
   * - R5
     - Phase margin is 53 degrees at the slow corner with a 50 MHz v2i pole,
       loop delay and vctrl parasitics counted.
     - moderate
     - b = 40 and a v2i pole of 150 MHz or more.
     - Ring bench prints ``v2i_pole_mhz``. Row ``phase_margin`` (model, every
       corner and ratio, the v2i pole and the detector's and divider's delays
       included).
   * - R6
     - Band 0 is never counted by the search, so a dead bias or an illegal
       ratio closes the loop with vctrl at a rail.
     - serious
     - Success is decided from the chosen band's Kvco counts, a zero count
       sets cal_error, and the ratio register refuses values outside 16 to 20.
     - Logic bench cases: band 0 barely reaching 1 GHz at slow, writes of
       24, 15 and 21, the model's bias held at zero, and a band set that
       cannot reach the target (``cal_error``, lock low).
   * - R7
     - A slip of under one cycle per 32-cycle window is never seen, so lock
       stays asserted while cycles are lost.
     - serious
     - A signed running sum of window errors drops lock at 2, and lock needs
       four exact windows.
     - Logic bench: the model's oscillator forced 0.5 % and 3 % off after
       lock. Lock drops within 13 windows.
   * - R8
     - Beta-multiplier noise in the ring's offset current gives about 12 ps
       rms of jitter, against 2 ps budgeted.
     - serious
     - The v2i low-passes its offset mirror gate at about 100 kHz, with a
       bypass during bias start-up.
     - Built in ``circuits/v2i.sp``. The noise budget of the blocks bench
       prints the bias term apart (``bias_ps``), row ``random_jitter``.
   * - R9
     - A spur bench with the ring running takes hours a corner, and CI does
       not fit.
     - blocking
     - The spur bench sweeps codes on the pump alone and multiplies by each
       band's measured gain. The loop runs 2 us from a ring fit.
     - The loop bench records its CPU time (``cpu_s``). The spur bench is
       built (row ``reference_spur``).
   * - R10
     - Cold start adds up to 17.7 us, not 16.5 us.
     - moderate
     - Lock windows start at release.
     - Row ``cold_start`` (model, every corner, ratios 16 to 20).
   * - S1
     - A die calibrated at -40 C heats to 125 C with its band held. Most of
       the tail is offset current, so a drifting bias can push vctrl out of the
       window.
     - serious
     - The v2i adds a supply-derived current ahead of its offset low-pass
       that cancels the rise of the bias current with temperature. The band
       must be held from -40 C to 125 C and back with vctrl inside the window.
     - Project row ``band_held_over_temperature`` (bench ``temperature``, at
       the slow and fast processes): the band nearest the target at vdd/2,
       chosen at one end of the temperature range, must hold every ratio
       inside the window at the other end.
   * - S2
     - The model agreement figure averages over 2 us, so a model with no
       phase error at all scores 14 % and passes the 20 % limit.
     - serious
     - Take the rms difference over the first five reference cycles after the
       step, where doubled loop gain scores about 22 %, and test that a model
       with doubled gain fails.
     - Row ``model_agreement`` (loop bench, first five cycles after the
       step). ``tests/test_lock.py`` checks that a response of doubled loop
       gain scores over 20 %.
   * - S3
     - Nothing ends the v2i's start-up bypass. If ``pd`` controlled it, the
       band search would start with the offset mirror at 55 % of its travel.
     - serious
     - The v2i has its own ``byp`` input. The control logic must hold it high
       until the 64-cycle bias wait ends.
     - Logic bench: ``byp`` falls exactly 64 reference cycles after ``pd``.
       Project row ``v2i_bypass_release`` (bench ``bypass``): the ring's tail
       current lies within 1 % of its final value from 1.3 us after ``pd``
       falls, with ``byp`` released at 1.28 us.
   * - F1
     - CI took 79 minutes, because each whole transistor loop of 2 us runs
       about an hour a corner.
     - blocking
     - Two runs take its place: a settling run with the oscillator and
       divider behavioural and fitted at the corner, and ten reference cycles
       on transistors alone from lock. The whole loop is ``make loop-full``.
     - The CI wall time in each closing note.
   * - F2
     - Two pump mismatch samples (seeded 3 at tt, 4 at slow) stopped with
       "timestep too small".
     - blocking
     - The preset ladder no longer floats while preset is low, the bench
       holds the detector in reset for its first nanosecond so that the
       operating point is unique, and the charge is taken over several
       cycles.
     - Rows ``static_phase_error`` and ``idle_tracking``, 6 samples at every
       corner.
   * - F3
     - The static phase error was divided by the nominal pump current, so at
       slow it read 14 % low.
     - serious
     - Each segment runs at two phase offsets. The zero crossing of the net
       charge gives the error and the slope gives the measured current.
     - ``tests/test_pump.py`` (a pump 14 % weak reads the same error) and row
       ``static_phase_error``.
   * - F4
     - The ring bench's segment for band 15 at 0.35 V was too short at ss,
       1.14 V, -40 C, so no frequency was printed there.
     - moderate
     - ``benches/ring_segments.py`` writes the segment times from the expected
       period at the slowest crossing.
     - The ring bench at ss, 1.14 V, -40 C measured every point (band 15 at
       0.35 V, 363 MHz). ``tests/test_ring_segments.py`` keeps the deck in
       step with its generator.
   * - F5
     - The ring moves by about 1.3 GHz/V of supply at tt, four times its
       control gain.
     - noted
     - No row of the specification covers it. A regulator for the oscillator
       is the first step beyond it.
     - Measured by the ring bench at 1.14 and 1.26 V at tt (schematic, 0.60 V):
       661 to 1879 MHz/V over the bands, 3.7 to 4.5 times the control gain
       (``doc/datasheet.rst``, supply pushing).
   * - F6
     - The static phase error was mostly systematic, 40 to 127 ps in every
       sample.
     - serious
     - Its cause was the steering drive, whose complement inputs lagged, so
       each switch pair broke before it made on one edge. Both gates of a pair
       now come from identical, equally loaded cells.
     - Row ``static_phase_error``, 6 samples at every corner.
   * - F7
     - The trim sat near its bottom code, because the pump and filter were
       sized for a Kvco of 225 MHz/V and the ring measures 277 to 359 MHz/V.
     - moderate
     - The pump unit is 4.40 uA instead of 6 uA (a longer reference
       resistor), and the logic's trim gain follows it. A 2.0 MHz loop then
       needs codes 2 to 10 over the corners and ratios.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` at every corner and ratio.
       The blocks bench prints the chosen code of each ratio (``icp_N``).
   * - F8
     - The lock rows could pass with a loop that never corrects. Held cycles
       counted the cycles within 20 ps of the final error without asking that
       the error had gone, so with the pump's switches stuck off the settling
       run's oscillator stays on its fitted table and a 1 ns error holds for
       every cycle. The transistor run's count was also described per
       reference period, which moves by the step's own correction whatever
       the loop does.
     - serious
     - A held cycle counts only when the final error lies within the 150 ps
       static phase error. ``count_error`` counts oscillator cycles in each
       divider period after the step, less the ratio.
     - ``tests/test_lock.py``: a constant 1 ns error holds 0 cycles, a loop
       that settles to 40 ps holds its cycles and one that settles to 200 ps
       holds 0. Rows ``lock_typical`` and ``lock``; the settling run prints
       its final error beside them.
   * - F9
     - The logic bench ran on typed parameter files that predate the fit
       (pump currents 34 to 39 % high, preset settling 1.5 ns against 21 to
       45 ns). On the fit of the fast corner the search at N = 18 with the
       tuning scaled by 0.94 ended on band 10, 3.5 % from the target, where
       band 11 lies 1.6 % away, because a 32-cycle count can miss by two.
     - serious
     - The blocks bench runs its corner's logic suites on its own fit. A
       trial whose count lies within one count of its threshold is counted
       again over 64 cycles.
     - Project row ``logic_on_fit`` at every corner. Row ``logic_bench`` on
       the parameter files, which now hold a fit of the blocks bench.
   * - F10
     - CI took about 100 of its 120 minutes on eight cores, so the flow,
       bring-up and clock benches could not enter it.
     - blocking
     - The settling run's oscillator and divider are an analog phase
       accumulator stepped finely only around the reference edges, and the
       run ends once its held cycles are well past the row. The pump bench
       pulses only in the cycles that it measures.
     - CPU of each bench and the CI wall time in each closing note and in
       ``doc/cpu.rst``.
   * - F11
     - The band search's check window follows the supply (ladder taps at 2/6
       and 4/6 of vdd, extended by an eighth of their span), so it accepts
       0.338 to 0.792 V at the slow corner and 0.372 to 0.883 V at the fast
       corner, while the benches verified 0.35 to 0.85 V. No window that is a
       fraction of the supply lies inside 0.35 to 0.85 V at both 1.14 and
       1.26 V and still covers the band steps at the slow corner.
     - moderate
     - The pump, spur and ring benches verify 0.35 to 0.85 V widened, with
       10 mV to spare, to the window that the search accepts at their
       supply (``verified_window`` in ``benches/spur.py``).
     - Project row ``accepted_window`` (blocks bench: the accepted window of
       every band on the corner's fit lies inside the verified one). Rows
       ``static_phase_error``, ``idle_tracking`` and ``reference_spur`` at the
       verified ends. Project row ``ring_tunes_over_accepted_window`` (ring
       bench, least frequency step between adjacent levels across the
       verified window).
   * - F12
     - The pump bench measured its first level 75 to 135 ns after each code
       change while the trim still settled, so the 0.35 V figure jumped where
       bit 0 turns on.
     - minor
     - The trim settles for 140 ns after each code change. Runs with bit 0
       turned on 160 ns earlier showed that the rise at code 1 is not
       settling, while that at code 7 was.
     - Row ``static_phase_error``. Per-segment figures before and after are
       in ``doc/failures/pump-bench-trim-settling.rst``.
   * - F13
     - The noise budget in ``model/`` imported the bench runs, and the benches
       imported it back.
     - minor
     - ``model/noise.py`` takes numbers, and ``benches/noise_runs.py`` runs
       the simulations and hands them over.
     - ``tests/test_noise.py`` runs the model with no simulator.
   * - F14
     - A cold start with a band step took about 990 cycles, and each
       extended search trial added 32. On the slow fit at N = 20 with the
       ring scaled by 0.940 and fcal 4 ns late, the extended band-1 trial was
       kept and the check then stepped to band 0, so lock came at 20.55 µs
       (21.17 µs with a 2 ns delay and an inexact first lock window).
     - blocking
     - A step no longer takes the Kvco counts again. It is judged on the
       measured counts scaled by the bank's ratio, without the span/8
       extension, and the trim runs during the close. The longest path is
       871 cycles (17.42 µs) by the cycle budget in ``doc/registers.rst``.
       A calibration whose loop does not lock within 16 windows of closing
       ends in ``cal_error``, so a stepped band that misses the bank's ratio
       is not left unlocked without an error.
     - Fine sweeps of the ring's speed across a band threshold in the logic
       bench (0.04 % steps over 1.00 %, three fcal phases, N = 16 and 20, at
       each corner), printed as ``longest_lock_us``, and
       ``lock_timeout_tt_20``. Project rows
       ``logic_bench``, ``logic_on_fit`` and ``cold_start_sweep`` at every
       corner. ``make cold-start`` outside CI.
   * - F15
     - The specification asks for two circuit faults, one of which moves a
       row of the model, and neither planted circuit fault did.
     - serious
     - The gain bench fits only what the loop equations need and gives the
       trimmed bandwidth and phase margin over ratios 16 to 20. The pump
       reference resistor drawn at half its width halves Icp, which the
       trim does not measure.
     - Fault ``tests/faults/pump-reference-narrow.patch`` fails row
       ``trimmed_bandwidth_low``. Rows ``trimmed_bandwidth_low``,
       ``trimmed_bandwidth_high`` and ``trimmed_phase_margin``.
   * - F16
     - The trimmed bandwidth over corners and ratios lay at 1.90 to
       2.23 MHz, centred at 2.07 MHz, with 0.27 MHz to the upper limit and
       0.40 MHz to the lower.
     - minor
     - ``TRIM_GAIN`` from 7735 (30.21) to 7390 (28.87), which centres the
       span of the model's cold starts on the three corner fits within 1 %
       of 2.0 MHz (``doc/registers.rst``, Trim).
     - Rows ``bandwidth_low`` and ``bandwidth_high`` and the gain bench's
       rows at every corner.
   * - F17
     - The pending ``ci_cpu`` row compared CPU from two hosts about twice
       apart. The pump's figures also depend on how its fingers are
       netlisted, so the README's schematic-against-extraction shifts could
       come from more than the source-node capacitance that it named.
     - moderate
     - CPU is compared only between runs on one host (``doc/cpu.rst``). The
       pump bench ran at tt and fast on the schematic, the extraction and the
       extraction without its capacitors. The capacitance and the device form
       move the static phase error by similar amounts in opposite
       directions, the device form mostly through the kit's ``pre_layout``
       flag, a kit matter that the project cannot settle.
     - The three runs side by side in ``doc/layout.rst`` (Schematic against
       extraction). CI CPU in the closing note from one host.
   * - F18
     - The model and the logic had input guards and one lock check, but no
       assertions that Verilator's ``--assert`` or a formal tool would read.
     - minor
     - Immediate assertions in ``rtl/pll_ctrl.sv`` for the invariants that
       the benches rely on, which stop a run with ``$fatal``
       (``doc/registers.rst``, Verification).
     - Logic bench and reset test with ``-gassertions``, bring-up run and the
       model's Verilator runs with ``--assert``, and
       ``tests/test_assertions.py``.
   * - F19
     - No suite of the logic bench took the band step. Over every start of
       the fine sweeps the stepped bit stayed low, and a copy of the logic
       with the step reversed (``band_code - 1`` and ``+ 1`` swapped in
       CHECK) passed every suite. On the slow fit at N = 20 the check steps
       band 1 to band 0 near a ring scale of 0.940, but the slow N = 20 sweep
       was centred on the band 1 and 2 threshold near 1.044.
     - moderate
     - Two suites on variants of the tt file force a step each way at
       N = 20. In ``tt_step_faster`` the tuning is scaled by 1.5 below
       0.60 V and by 0.2 above it, and band 1 runs at 961 MHz at 0.60 V, so
       the search keeps band 1 and its window ends below the target. In
       ``tt_step_slower`` the gains are 0.1 and 2.0 and band 0 runs at
       1035 MHz, so the window of band 0 begins above the target. Each anchor
       lies in the middle of the range that steps on the committed file and
       on the tt block fit (947.5 to 975.5 MHz and 1020.5 to 1049 MHz). The
       cases require the stepped bit read over APB, a final band one step
       from the search's band toward the target, the pump code of the trim
       law on the scaled span (computed by the bench from the counts and the
       halves of both bands), and lock within 20 µs without ``cal_error``,
       vctrl inside 0.35 to 0.85 V and fvco within 0.1 % of the target. The
       slow N = 20 sweep is centred on the band 0 and 1 threshold (0.9355 to
       0.9449), and every sweep prints how many of its starts stepped. The
       assertion ``band_step_toward_target`` requires a step of exactly one
       band toward the target, judged on the counts.
     - Logic bench suites ``tt_step_faster``, ``tt_step_slower`` and
       ``slow_fine_20`` (one start of 26 steps at fcal delays of 3 and 6 ns),
       in Verilator on the committed files, and in the blocks bench on the
       block fit of the suite's corner (the tt suites on the tt fit,
       ``slow_fine_20`` on the slow fit); the gain bench runs no logic
       suite. Case
       ``band_step_swapped`` of ``tests/test_assertions.py``. With
       ``tests/faults/band-step-swapped.patch`` the assertion stops these
       three suites, and with the assertion removed they fail
       ``F19_tt_20_step_faster``, ``F19_tt_20_step_slower`` and the sweeps at
       3 and 6 ns, while every other suite passes. Those checks are now named
       ``F19_tt_20_step_1_to_0`` and ``F19_tt_20_step_0_to_1``, and each also
       requires the search's band (1 and 0).
   * - F20
     - CI outgrew its budget. The clean-clone CI run of cb32f7f took 65.2
       minutes of wall time and 316 CPU minutes, and its logic bench, 13
       Icarus suites run one after another on the one core that signoff
       gives a bench, ended 5 minutes after every other bench of the spec
       phase. The band-search fault reran it the same way in the faults
       phase (19.8 minutes).
     - serious
     - The logic bench and the blocks bench's logic suites in Verilator with
       ``--assert``, compiled once a run; a cheaper block fit; every bench
       printing its CPU. The target is CI's wall time scaled to the review
       host by the tt transistor run's CPU (``doc/cpu.rst``).
     - CI wall time and the CPU of every bench of the closing CI run in
       ``doc/cpu.rst``, and the ``ci_cpu`` row of ``signoff/pending`` while
       the target is not met.
   * - F21
     - Five parallel multipliers of the step check and the trim took 41 % of
       the logic (synthesis went from 3,897 cells of 48,803 µm² to 6,624
       cells of 75,682 µm²) for products used in one cycle of STEP and 24
       of the close.
     - minor
     - One shared shift-add over the halves (19 + 2c): the three products of
       the step check in 21 cycles of STEP, and the trim's product, gain
       product and division in at most 39 cycles at the start of the close.
       The trim's quotient is the same as before for every input. G·N comes
       from a table of the five ratios. The cycle budget grows to 891
       cycles (17.82 µs). Synthesis gives 3,912 cells of 49,536 µm².
     - Row ``logic_area`` (at most 53,683 µm², 1.1 times 48,803) on the
       flow bench. The logic bench's forced-step, step-miss and trim checks
       on the same RTL; assertions ``shift_add_in_step_or_close`` and
       ``trimmed_before_closing``.
   * - F22
     - The bank-ratio error was about three times what ``doc/registers.rst``
       said: on the committed slow fit the steps near 0.8 to 1.0 GHz missed
       (19 + 2c')/(19 + 2c) by up to +1.27 %, against the 0.4 % stated.
     - minor
     - The blocks bench prints the largest error on its corner's fit
       (``bank_ratio_error_pct``) and the halves value that makes it least
       (``bank_ratio_best_halves``). On the committed fits 19 gives +0.55,
       +1.34 and −0.33 % at tt, slow and fast, and 17 would give at most
       −0.57 %. 17 was run through the whole logic bench and failed the slow
       N = 20 sweeps at 3 and 6 ns with ``cal_error`` at ring scale 0.9397
       and the forced step from band 7, so 19 stays, and
       ``doc/registers.rst`` states the errors and why.
     - Blocks bench figures at every corner; row ``accepted_window``;
       ``tests/test_bank_ratio.py``.
   * - F23
     - The model could not be fitted at ss, 1.14 V, −40 °C, so bandwidth,
       phase margin, cold start and jitter at the slow and cold crossing were
       unknown. The fit's pump decks lacked the ``rshunt`` that mended the
       pump bench there.
     - moderate
     - The fit's pump and detector decks carry ``rshunt``, its divider run is
       long enough for two periods of N = 20 wherever the operating point
       leaves the cells (``fast_slow`` stopped there too), and the filter
       fit ends at 5 MHz, because the pump's output on vctrl at the slow and
       cold crossing departs from the lumped filter by 6 % at 10 MHz
       (``doc/failures/fit-slow-cold-operating-point.rst``). The blocks
       bench was run at the six crossings (``doc/crossings.rst``).
     - Rows ``trimmed_bandwidth_low_slow_cold``,
       ``trimmed_bandwidth_high_slow_cold`` and
       ``trimmed_phase_margin_slow_cold`` of the gain bench at the slow corner
       at −40 °C; the crossings table; ``tests/test_fit.py``.
   * - F24
     - A calibration repeats its pump code only to within one code, and the
       bring-up asked for exactly the same code. The trim gain of 7390 had
       been chosen to keep the typed tt file's quotient off a rounding edge,
       so the check passed by the choice of a design parameter.
     - moderate
     - The driver's ``ratio_16_repeat`` accepts a code within one of the
       cold start's, or a neighbouring band (seen on the fit of the
       ``fast_hot_low`` crossing), and the blocks bench runs the bring-up on each corner's
       own fit with the bandwidth of every code that it met from the loop
       equations. A rule in the logic that kept the code in use would not
       serve the return from N = 20 (``doc/registers.rst``, Repeat
       calibrations). ``TRIM_GAIN`` is 7450, the middle of the gains 7380
       to 7520 that give the committed fits the same centred codes (F16).
       On the tt file the bring-up now meets the edge: code 8 at the cold
       start and 7 on the return.
     - Rows ``bringup_on_fit``, ``bringup_bandwidth_low`` and
       ``bringup_bandwidth_high`` at every corner; ``make bringup`` on the
       typed tt file; ``tests/test_bringup.py``.
   * - N1
     - The lock timeout lets a first lock come up to 24.86 µs after the
       enable write without ``cal_error``, against the 20 µs of a cold
       start. Without auto_relock a loop that lost lock stayed closed and
       unlocked with no error, and setting auto_relock afterwards did not
       restart it.
     - note
     - The timeout's reach and the budget's longest legal path (891 cycles,
       one inexact window) are stated in ``doc/registers.rst``. auto_relock
       written while the loop is unlocked after a loss now starts a new
       calibration.
     - ``cold_start_sweep`` row (longest lock of the logic bench's suites on
       each corner's fit); logic bench check ``relock_set_later_tt_18``.
   * - F25
     - Every forced step lay between bands 0 and 1, where flipping the lowest
       bit of the band is the right step. A copy of the logic with
       ``band_code ^ 4'd1`` in place of the step in CHECK passed all 76
       checks; only the assertion unit case of ``tests/test_assertions.py``
       (band 4 to 3) stopped it.
     - moderate
     - Four suites on variants of the tt file force steps between middle
       bands at N = 20, each way and from odd to even bands and back:
       ``tt_step_7_8`` and ``tt_step_11_12`` (tuning scaled by 0.1 and 0.05
       below 0.60 V, band 7 at 1025.6 MHz and band 11 at 1020.4 MHz at
       0.60 V, so the search keeps the band and its window begins above the
       target), ``tt_step_8_7`` and ``tt_step_12_11`` (tuning scaled by 1.5
       below and 0.1 and 0.05 above, band 8 at 975.6 MHz and band 12 at
       980.4 MHz, so the window ends below the target). Each has the checks
       of the F19 suites and also requires the search's band.
     - Logic bench suites ``tt_step_7_8``, ``tt_step_8_7``,
       ``tt_step_11_12`` and ``tt_step_12_11`` on the committed tt file, and
       in the blocks bench on the tt fit. A copy of the logic with the flip
       of the lowest bit, run once by hand through the whole logic bench on
       the tree of this change: the assertion ``band_step_toward_target``
       stopped ``tt_step_7_8`` (band 7 to 6), ``tt_step_8_7`` (8 to 9),
       ``tt_step_11_12`` (11 to 10), ``tt_step_12_11`` (12 to 13) and
       ``tt_step_misses`` (7 to 6), and every other suite passed.
   * - F26
     - No suite reached the path from STEP to FAULT. A copy with
       ``if (!step_holds_target)`` in STEP replaced by ``if (1'b0)`` passed
       every check, so a band whose scaled counts miss the target would close
       the loop on the wrong band until the lock timeout.
     - moderate
     - Suite ``tt_step_misses``: the tuning is scaled by 0.1 on both sides
       and band 7 runs at 1020.4 MHz at 0.60 V, so band 7's window (counts
       324 to 328) misses the target 320 and the counts scaled to band 8 miss
       it too. The case requires ``cal_error`` within 40 µs, ``pfd_en`` never
       high from the start to 20 µs after the error, no lock, STATUS read over
       APB as stepped and ``cal_error`` without lock or ``cal_done`` (0xa),
       and a final band one step from the search's band toward the target.
     - Check ``F26_tt_20_step_misses`` of the logic bench on the committed tt
       file, and in the blocks bench on the tt fit. The copy with the check
       removed, run once by hand through the whole logic bench on the tree of
       this change: ``F26_tt_20_step_misses`` failed (``pfd_en`` seen high,
       ``cal_error`` only after 22.55 µs, from the lock timeout), and every
       other check passed.
   * - F27
     - The slow N = 20 sweep printed how many of its starts stepped but
       passed when none did, so a change that moved its starts off the step
       would go unseen.
     - minor
     - The sweeps of ``slow_fine_20`` at fcal delays of 3 and 6 ns fail when
       none of their 26 starts steps (the committed slow file steps one
       start in each). Every suite prints ``stepped_starts``, the logic bench
       prints their sum, and the blocks bench prints it for its corner's
       suites on its own fit as ``fit_logic_stepped``; a suite without the
       line stops the bench. This file now says where each suite runs (F19).
     - Checks ``F14_slow_20_phase_3.0ns`` and ``F14_slow_20_phase_6.0ns``;
       ``tests/test_blocks_logic.py`` for the reading of the figure.
   * - F28
     - The CPU table of ``doc/cpu.rst`` summed the benches' printed CPU
       without saying what it left out, and the logic bench's rebuild stamp
       held Verilator's version but not the C++ compiler's, so a compiler
       change would reuse an old build.
     - minor
     - ``doc/cpu.rst`` names the CPU that its tables leave out. The stamp
       holds the first line of ``${CXX:-g++} --version``, as ``sw/run.sh``
       holds its compiler's.
     - ``doc/cpu.rst``; ``benches/logic_bench.sh``.
   * - F29
     - Power-down, the bypass row and the band held over temperature were
       described beyond what the circuit and testbenches show.
     - minor
     - The datasheet, register, bring-up, model and crossings documents state
       each limit.
     - Documents only, no run.
