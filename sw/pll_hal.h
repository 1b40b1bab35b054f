#ifndef PLL_HAL_H
#define PLL_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register access at a byte offset of pll_ctrl; a write returns non-zero when the
   bus answers with an error */
uint32_t pll_hal_read(uint32_t offset);
int pll_hal_write(uint32_t offset, uint32_t value);

/* busy wait of a number of reference cycles */
void pll_hal_wait(uint32_t cycles);

#ifdef __cplusplus
}
#endif

#endif
