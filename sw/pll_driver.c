#include "pll_driver.h"
#include "pll_ctrl_regs.h"
#include "pll_hal.h"

static int ratio_valid(unsigned ratio)
{
  return ratio >= PLL_RATIO_MIN && ratio <= PLL_RATIO_MAX;
}

enum pll_result pll_wait_lock(uint32_t *waited)
{
  unsigned poll;
  uint32_t status;

  for (poll = 0; poll < PLL_LOCK_POLLS; poll++) {
    pll_hal_wait(PLL_POLL_CYCLES);
    if (waited)
      *waited += PLL_POLL_CYCLES;
    status = pll_hal_read(PLL_STATUS);
    if (status & PLL_STATUS_CAL_ERROR)
      return PLL_CAL_ERROR;
    if (status & PLL_STATUS_LOCK)
      return PLL_OK;
  }
  return PLL_TIMEOUT;
}

enum pll_result pll_cold_start(unsigned ratio, uint32_t *waited)
{
  if (waited)
    *waited = 0;
  if (!ratio_valid(ratio))
    return PLL_BAD_RATIO;

  /* disabled, a ratio write only loads the register */
  pll_hal_write(PLL_CONTROL, 0);
  if (pll_hal_write(PLL_RATIO, ratio))
    return PLL_BUS_ERROR;
  pll_hal_write(PLL_CONTROL, PLL_CONTROL_ENABLE | PLL_CONTROL_AUTO_RELOCK);

  /* cal_error of an earlier start survives the power-down until the band search
     begins after the bias wait, so no poll is made before it */
  pll_hal_wait(PLL_BIAS_CYCLES + 2u);
  if (waited)
    *waited += PLL_BIAS_CYCLES + 2u;

  return pll_wait_lock(waited);
}

/* the PLL must be enabled; a new ratio restarts the calibration from the band search */
enum pll_result pll_set_ratio(unsigned ratio, uint32_t *waited)
{
  if (waited)
    *waited = 0;
  if (!ratio_valid(ratio))
    return PLL_BAD_RATIO;
  if (pll_hal_write(PLL_RATIO, ratio))
    return PLL_BUS_ERROR;
  return pll_wait_lock(waited);
}

void pll_power_down(void)
{
  pll_hal_write(PLL_CONTROL, 0);
}

void pll_read_status(struct pll_status *status)
{
  uint32_t value;

  status->ratio = pll_hal_read(PLL_RATIO) & PLL_RATIO_N_MASK;
  status->enabled = (pll_hal_read(PLL_CONTROL) & PLL_CONTROL_ENABLE) != 0;
  value = pll_hal_read(PLL_STATUS);
  status->lock = (value & PLL_STATUS_LOCK) != 0;
  status->cal_error = (value & PLL_STATUS_CAL_ERROR) != 0;
  status->cal_done = (value & PLL_STATUS_CAL_DONE) != 0;
  status->stepped = (value & PLL_STATUS_STEPPED) != 0;
  status->band = pll_hal_read(PLL_BAND) & PLL_BAND_MASK;
  status->icp = pll_hal_read(PLL_ICP) & PLL_ICP_MASK;
  status->count_low = pll_hal_read(PLL_COUNT_LOW) & PLL_COUNT_MASK;
  status->count_high = pll_hal_read(PLL_COUNT_HIGH) & PLL_COUNT_MASK;
  status->count_band = pll_hal_read(PLL_COUNT_BAND) & PLL_COUNT_MASK;
}

const char *pll_result_name(enum pll_result result)
{
  switch (result) {
  case PLL_OK: return "ok";
  case PLL_TIMEOUT: return "timeout";
  case PLL_CAL_ERROR: return "cal_error";
  case PLL_BAD_RATIO: return "bad ratio";
  case PLL_BUS_ERROR: return "bus error";
  }
  return "unknown";
}
