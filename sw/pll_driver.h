#ifndef PLL_DRIVER_H
#define PLL_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* lock is polled once a lock window, and given up after 40 polls (25.6 us) */
#define PLL_POLL_CYCLES  32u
#define PLL_LOCK_POLLS   40u

enum pll_result {
  PLL_OK = 0,
  PLL_TIMEOUT,
  PLL_CAL_ERROR,
  PLL_BAD_RATIO,
  PLL_BUS_ERROR
};

struct pll_status {
  unsigned ratio;
  unsigned enabled;
  unsigned lock;
  unsigned cal_error;
  unsigned cal_done;
  unsigned stepped;
  unsigned band;
  unsigned icp;
  unsigned count_low;
  unsigned count_high;
  unsigned count_band;
};

enum pll_result pll_cold_start(unsigned ratio, uint32_t *waited);
enum pll_result pll_set_ratio(unsigned ratio, uint32_t *waited);
enum pll_result pll_wait_lock(uint32_t *waited);
void pll_power_down(void);
void pll_read_status(struct pll_status *status);
const char *pll_result_name(enum pll_result result);

#ifdef __cplusplus
}
#endif

#endif
