Bring-up code
=============

The bring-up code in ``sw/`` is plain C99 that drives the registers of
``pll_ctrl`` (``doc/registers.rst``). The driver reaches the block only through
a hardware access layer of three functions, so the same driver runs on silicon
over a memory-mapped layer and in simulation over the Verilator harness, which
joins ``pll_ctrl`` to the real-number model ``pll_analog``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - ``pll_ctrl_regs.h``
     - Register offsets, fields, and the logic's default parameters that the
       code needs (bias wait, trim gain)
   * - ``pll_hal.h``
     - The hardware access layer
   * - ``pll_driver.h``, ``pll_driver.c``
     - The driver
   * - ``bringup.h``, ``bringup.c``
     - The bring-up program ``pll_bringup()`` and its checks
   * - ``bringup_top.sv``, ``harness.cpp``
     - The Verilator harness
   * - ``run.sh``
     - Build and run, called by ``make bringup``

Hardware access layer
---------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Action
   * - ``uint32_t pll_hal_read(uint32_t offset)``
     - APB read at a byte offset
   * - ``int pll_hal_write(uint32_t offset, uint32_t value)``
     - APB write, non-zero when answered with PSLVERR
   * - ``void pll_hal_wait(uint32_t cycles)``
     - Wait of a number of reference cycles

Driver
------

A firmware start calls ``pll_cold_start()`` once with the wanted ratio, reads
the outcome with ``pll_read_status()``, and later moves the output frequency
with ``pll_set_ratio()``. Every function that waits for lock returns an
``enum pll_result`` and adds the reference cycles it waited to ``*waited``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Sequence
   * - ``pll_cold_start(ratio, &waited)``
     - Writes CONTROL = 0, RATIO = N and CONTROL = enable | auto_relock, waits
       66 cycles, then calls ``pll_wait_lock()``
   * - ``pll_set_ratio(ratio, &waited)``
     - Writes RATIO = N, which starts a new calibration, then calls
       ``pll_wait_lock()``. The PLL must be enabled.
   * - ``pll_wait_lock(&waited)``
     - Up to 40 polls (``PLL_LOCK_POLLS``), each a read of STATUS after a wait
       of 32 cycles (``PLL_POLL_CYCLES``), so it gives up after 25.6 µs of
       waits. It returns at the first poll that shows ``cal_error`` or ``lock``.
   * - ``pll_read_status(&status)``
     - Reads RATIO, CONTROL, STATUS, BAND, ICP and the three counts into
       ``struct pll_status``
   * - ``pll_power_down()``
     - Writes CONTROL = 0, which powers the bias down and opens the loop.
       The clock keeps running, unlocked.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Result
     - Meaning
   * - ``PLL_OK``
     - ``lock`` was read high
   * - ``PLL_CAL_ERROR``
     - ``cal_error`` was read high, and the loop stays open
   * - ``PLL_TIMEOUT``
     - Neither within 40 polls
   * - ``PLL_BAD_RATIO``
     - N outside 16 to 20, nothing was written
   * - ``PLL_BUS_ERROR``
     - The RATIO write was answered with PSLVERR

A power-down leaves ``cal_error`` of a failed calibration set, and the logic
clears it only when the band search starts, 65 cycles after the enable. The
cold start therefore makes its first poll after the bias wait, because an
earlier poll would report the old error. A scratch run on the short-band
parameters (a failed start at N = 20, then a power-down and an enable at
N = 16) read ``cal_error`` high through the bias wait, and a cold start by the
driver after it locked.

``pll_set_ratio()`` never reads STATUS right after its write, because ``lock``
falls only on the cycle after RATIO changes.

Harness
-------

``sw/bringup_top.sv`` joins ``pll_ctrl`` and ``pll_analog`` as
``model/cold_tb.sv`` does, with ``fvco_scale`` at 1.0 and ``bias_dead`` low. It
makes the 50 MHz reference and the power-on reset, and brings out the APB
signals as ports. ``sw/harness.cpp`` is the C++ main of a Verilator 5.046 build
with ``--cc --exe --timing`` and the model's ``--sched-zero-delay``. It steps the
model one time slot at a time (``eventsPending()``, ``nextTimeSlot()``) and
implements the access layer on those ports. An access drives its setup and
access phases from falling edges of the reference and samples ``prdata`` and
``pslverr`` in the access phase, half a period before the rising edge that
completes it, so each access takes about two and a half reference cycles. A
model that stops (a ``$fatal`` of a parameter file or an assertion) or runs out
of events ends the run with exit code 1.

``sw/run.sh PARAMS`` compiles the C files with ``gcc -std=c99 -pedantic -Wall
-Wextra -Werror -O2``, links them into the Verilator build, and runs it with
``+params=PARAMS``. The build lies in ``$SIGNOFF_DIR/obj`` (``build/bringup``
without it) and is made again only when a source, a flag or a tool version
changes. The script prints the check lines and ``failures = N``, and exits
non-zero when the parameter file is missing, the build or the run fails, or
the last line is not the failures line. A failed check is counted in N and
is not an exit error. ``make -s bringup`` runs it with ``PARAMS`` defaulting
to ``tests/cases/model_tt.params``.

Checks
------

The program makes a cold start at N = 16 (``cold_16``), changes the ratio to 20
(``ratio_20``) and back to 16 (``ratio_16``), and powers down. Every check
prints one line, PASS or FAIL with its values.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Check
     - Passes when
   * - ``<step>_lock``
     - The driver returned ``PLL_OK`` and STATUS shows ``lock`` and
       ``cal_done``
   * - ``<step>_ratio``
     - RATIO reads the N written
   * - ``<step>_band``
     - The target 16N lies between COUNT_LOW − span/8 and COUNT_HIGH + span/8,
       so that the lock voltage of the band is inside the check window
       (7·vdd/24 to 17·vdd/24 for a straight tuning curve). When STATUS
       shows ``stepped``, the counts belong to the neighbouring band, and
       scaled by the bank's ratio they must hold 16N without the extension
   * - ``<step>_icp``
     - ICP equals the trim law of ``doc/registers.rst`` applied to COUNT_LOW
       and COUNT_HIGH (scaled to the kept band after a step), and lies in 1
       to 14, away from both clamps
   * - ``<step>_cal_error``
     - ``cal_error`` is low
   * - ``ratio_20_band_order``
     - The band at N = 20 is the band at N = 16 or a faster one (a lower code)
   * - ``ratio_16_repeat``
     - After the return to 16 the band is that of the cold start and ICP
       lies within one of the cold start's code, or the band is a
       neighbour of the cold start's band
   * - ``power_down``
     - Two cycles after ``pll_power_down()``, enable, ``lock`` and
       ``cal_done`` read low

Results
-------

The figures come from the model. ``sw/run.sh`` ran ``pll_ctrl`` with its
default parameters (``TRIM_GAIN`` = 7450, the shared shift-add) and
assertions on around ``pll_analog`` on each of the three typed parameter
files ``tests/cases/model_tt.params``, ``model_slow.params`` and
``model_fast.params`` (the blocks bench's fits of commit e44841d), on
uncommitted work on commit 8157970. Each run printed ``failures = 0`` with 18
checks. The wait is the driver's own count of waited cycles up to the poll
that saw ``lock``, so it is a multiple of the poll interval and leaves out
the APB accesses.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 9 9 14 14

   * - Fit
     - Step
     - Wait (µs)
     - Band
     - ICP
     - COUNT_LOW
     - COUNT_HIGH
   * - tt
     - ``cold_16``
     - 14.12
     - 8
     - 8
     - 238
     - 268
   * - tt
     - ``ratio_20``
     - 13.44
     - 4
     - 7
     - 313
     - 353
   * - tt
     - ``ratio_16``
     - 13.44
     - 8
     - 7
     - 238
     - 269
   * - slow
     - ``cold_16``
     - 14.12
     - 3
     - 9
     - 251
     - 278
   * - slow
     - ``ratio_20``
     - 12.80
     - 1
     - 10
     - 305
     - 337
   * - slow
     - ``ratio_16``
     - 12.80
     - 3
     - 9
     - 250
     - 278
   * - fast
     - ``cold_16``
     - 14.12
     - 15
     - 6
     - 236
     - 269
   * - fast
     - ``ratio_20``
     - 12.80
     - 10
     - 6
     - 296
     - 338
   * - fast
     - ``ratio_16``
     - 12.80
     - 15
     - 6
     - 235
     - 269

No band was stepped. On the tt file the return to N = 16 counted a span of 31
against the cold start's 30 and chose code 7 against 8, the case of
``doc/registers.rst`` (Repeat calibrations), which ``ratio_16_repeat``
accepts. A run took about 25 s of CPU with a fresh Verilator build, most of it
the build.

In CI the bring-up runs twice over. ``make bringup`` runs it on the typed tt
file as a bench of its own, and the blocks bench runs it on the fit that it
has just made at each corner, with the bandwidth of every step's code from the
loop equations (rows ``bringup_on_fit``, ``bringup_bandwidth_low`` and
``bringup_bandwidth_high``).

On ``tests/cases/bringup_short_bands.params``, the logic bench's
``tt_short_bands`` variant in which band 0 reaches only 0.95 GHz at 0.85 V, the
same program printed ``failures = 4``. At N = 20 the search ended on band 0,
whose counts of 268 and 301 lie below the target of 320, and no faster band
exists, so the driver returned ``PLL_CAL_ERROR`` after 8.32 µs of waits and
``ratio_20_lock``, ``ratio_20_band``, ``ratio_20_icp`` and
``ratio_20_cal_error`` failed. The cold start and the return to N = 16 locked
on band 1 with ICP 8 (run of the same tree).

``tests/test_bringup.py`` runs ``sw/run.sh`` on both files and checks these
outcomes, and checks that a missing or garbled parameter file ends the run
with a non-zero exit and no failures line.
