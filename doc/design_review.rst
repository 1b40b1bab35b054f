Design review
=============

The plan was reviewed before any circuit was drawn, against the specification
alone. Each fault below was shown with a failing case worked by hand. A second
reading of the plan added S1 to S3, which were also found by hand and not by
simulation. A fix marked as built is in the circuits or benches of this
repository. A fix whose part is not built yet is carried as a rule for that part
and as a row in ``signoff/pending`` until it is built.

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
     - Logic bench around the model (pending row ``pll:spec:logic_bench``).
       The loop bench prints the settled ``vctrl_final_v``.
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
       (code + 8) times 6 uA with code = Icp/6 uA - 8.
     - Pump trim (code + 8) times 6 uA is built and swept by the pump bench.
       The counting logic is pending (``pll:spec:logic_bench``).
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
     - Ring bench prints ``v2i_pole_mhz``. The model's margin is pending
       (``pll:spec:phase_margin``).
   * - R6
     - Band 0 is never counted by the search, so a dead bias or an illegal
       ratio closes the loop with vctrl at a rail.
     - serious
     - Success is decided from the chosen band's Kvco counts, a zero count
       sets cal_error, and the ratio register refuses values outside 16 to 20.
     - Logic bench (pending).
   * - R7
     - A slip of under one cycle per 32-cycle window is never seen, so lock
       stays asserted while cycles are lost.
     - serious
     - A signed running sum of window errors drops lock at 2, and lock needs
       four exact windows.
     - Logic bench (pending).
   * - R8
     - Beta-multiplier noise in the ring's offset current gives about 12 ps
       rms of jitter, against 2 ps budgeted.
     - serious
     - The v2i low-passes its offset mirror gate at about 100 kHz, with a
       bypass during bias start-up.
     - Built in ``circuits/v2i.sp``. Jitter by source is pending
       (``pll:spec:random_jitter``).
   * - R9
     - A spur bench with the ring running takes hours a corner, and CI does
       not fit.
     - blocking
     - The spur bench sweeps codes on the pump alone and multiplies by each
       band's measured gain. The loop runs 2 us from a ring fit.
     - The loop bench records its CPU time (``cpu_s``). The spur bench is
       pending (``pll:spec:reference_spur``).
   * - R10
     - Cold start adds up to 17.7 us, not 16.5 us.
     - moderate
     - Lock windows start at release.
     - Model cold start (pending ``pll:spec:cold_start``).
   * - S1
     - A die calibrated at -40 C heats to 125 C with its band held. Most of
       the tail is offset current, so a drifting bias can push vctrl out of the
       window.
     - serious
     - The v2i adds a supply-derived current ahead of its offset low-pass
       that cancels the rise of the bias current with temperature. The band
       must be held from -40 C to 125 C and back with vctrl inside the window.
     - A scratch run of the vco outside the benches (tt, band 7, 0.60 V,
       schematic) gave 854, 842 and 854 MHz at -40, 27 and 125 C. The row
       itself is pending (``band_held_over_temperature``) until the logic and
       a loop across temperature exist.
   * - S2
     - The model agreement figure averages over 2 us, so a model with no
       phase error at all scores 14 % and passes the 20 % limit.
     - serious
     - Take the rms difference over the first five reference cycles after the
       step, where doubled loop gain scores about 22 %, and test that a model
       with doubled gain fails.
     - Pending row ``pll:spec:model_agreement`` until the model exists.
   * - S3
     - Nothing ends the v2i's start-up bypass. If ``pd`` controlled it, the
       band search would start with the offset mirror at 55 % of its travel.
     - serious
     - The v2i has its own ``byp`` input. The control logic must hold it high
       until the 64-cycle bias wait ends.
     - Pending row ``v2i_bypass_release`` until the logic and a start-up bench
       that releases ``pd`` exist.
