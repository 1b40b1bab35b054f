#include <stdarg.h>
#include <stdio.h>

#include "bringup.h"
#include "pll_ctrl_regs.h"
#include "pll_driver.h"
#include "pll_hal.h"

static int failures;

static void check(int ok, const char *step, const char *name, const char *format, ...)
{
  va_list args;

  if (!ok)
    failures++;
  printf("%s %s_%s: ", ok ? "PASS" : "FAIL", step, name);
  va_start(args, format);
  vprintf(format, args);
  va_end(args);
  putchar('\n');
}

static double microseconds(uint32_t cycles)
{
  return cycles * 1e6 / PLL_REFERENCE_HZ;
}

/* ring capacitance of a band in halves of the bank's unit capacitor, c0 / cu = 9.5 */
static unsigned band_halves(unsigned band)
{
  return PLL_BAND_C0_HALVES + 2u * band;
}

/* the taps sit at 0.40 and 0.80 V, so the target 16N within the two counts widened by
   an eighth of their span puts the lock voltage inside 0.35 to 0.85 V */
static int counts_bracket(unsigned ratio, unsigned count_low, unsigned count_high)
{
  unsigned target = 16u * ratio;
  unsigned extension;

  if (count_high <= count_low)
    return 0;
  extension = (count_high - count_low) / 8u;
  return target + extension >= count_low && target <= count_high + extension;
}

/* after a band step the counts belong to the neighbour on the far side of the target */
static unsigned measured_band(unsigned ratio, unsigned band, unsigned stepped, unsigned count_low)
{
  if (!stepped)
    return band;
  return 16u * ratio < count_low ? band - 1u : band + 1u;
}

/* after a step the counts scaled by the bank's ratio must hold the target without extension */
static int step_holds(unsigned ratio, unsigned band, unsigned measured, unsigned count_low,
                      unsigned count_high)
{
  uint32_t target = 16u * ratio * band_halves(band);

  return (uint32_t)count_low * band_halves(measured) <= target
         && target <= (uint32_t)count_high * band_halves(measured);
}

/* the logic's trim law on the span scaled to the final band:
   n = round(G N h(band) / (span h(measured))) up to 23, code n - 8 from 0 */
static unsigned trim_code(unsigned ratio, unsigned band, unsigned measured, unsigned count_low,
                          unsigned count_high)
{
  uint32_t divisor, n;

  if (count_high <= count_low)
    return 0;
  divisor = ((count_high - count_low) * band_halves(measured)) << PLL_TRIM_FRACTION_BITS;
  n = ((uint32_t)PLL_TRIM_GAIN * ratio * band_halves(band) + divisor / 2u) / divisor;
  if (n > PLL_TRIM_LIMIT)
    n = PLL_TRIM_LIMIT;
  return n < PLL_TRIM_OFFSET ? 0 : n - PLL_TRIM_OFFSET;
}

static void check_locked(const char *step, unsigned ratio, enum pll_result result, uint32_t waited,
                         struct pll_status *status)
{
  unsigned expected, measured;

  pll_read_status(status);
  check(result == PLL_OK && status->lock && status->cal_done, step, "lock",
        "%s, lock %u cal_done %u after %lu cycles of waiting (%.2f us)", pll_result_name(result),
        status->lock, status->cal_done, (unsigned long)waited, microseconds(waited));
  check(status->ratio == ratio, step, "ratio", "RATIO reads %u, %u written", status->ratio, ratio);
  measured = measured_band(ratio, status->band, status->stepped, status->count_low);
  check(status->stepped ? step_holds(ratio, status->band, measured, status->count_low, status->count_high)
                        : counts_bracket(ratio, status->count_low, status->count_high),
        step, "band", "band %u, COUNT_LOW %u COUNT_HIGH %u of band %u around 16N = %u", status->band,
        status->count_low, status->count_high, measured, 16u * ratio);

  expected = trim_code(ratio, status->band, measured, status->count_low, status->count_high);
  check(status->icp == expected && status->icp >= 1 && status->icp <= PLL_ICP_MASK - 1, step, "icp",
        "icp %u, trim law %u, unclamped range 1 to %u", status->icp, expected, PLL_ICP_MASK - 1);
  check(!status->cal_error, step, "cal_error", "cal_error %u", status->cal_error);
}

int pll_bringup(void)
{
  struct pll_status cold, fast, back, off;
  enum pll_result result;
  uint32_t waited;

  failures = 0;

  result = pll_cold_start(16, &waited);
  check_locked("cold_16", 16, result, waited, &cold);

  result = pll_set_ratio(20, &waited);
  check_locked("ratio_20", 20, result, waited, &fast);
  check(fast.band <= cold.band, "ratio_20", "band_order", "band %u at N = 20, band %u at N = 16",
        fast.band, cold.band);

  /* A count within one of a search threshold or a trim rounding edge can fall either way, so
     a repeat calibration may end one band or one code away. Each result passes the band and
     trim checks on its own counts, and the blocks bench checks the bandwidth of each. */
  result = pll_set_ratio(16, &waited);
  check_locked("ratio_16", 16, result, waited, &back);
  check(back.band == cold.band ? back.icp + 1u >= cold.icp && back.icp <= cold.icp + 1u
                               : back.band + 1u == cold.band || back.band == cold.band + 1u,
        "ratio_16", "repeat", "band %u icp %u, cold start band %u icp %u", back.band, back.icp, cold.band,
        cold.icp);

  pll_power_down();
  pll_hal_wait(2);
  pll_read_status(&off);
  check(!off.enabled && !off.lock && !off.cal_done, "power", "down", "enable %u lock %u cal_done %u",
        off.enabled, off.lock, off.cal_done);

  printf("failures = %d\n", failures);
  return failures;
}
