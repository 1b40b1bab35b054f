#ifndef PLL_CTRL_REGS_H
#define PLL_CTRL_REGS_H

/* byte offsets from the block's base address */
#define PLL_RATIO        0x00u
#define PLL_CONTROL      0x04u
#define PLL_STATUS       0x08u
#define PLL_BAND         0x0Cu
#define PLL_ICP          0x10u
#define PLL_COUNT_LOW    0x14u
#define PLL_COUNT_HIGH   0x18u
#define PLL_COUNT_BAND   0x1Cu

/* RATIO */
#define PLL_RATIO_N_MASK      0x1Fu
#define PLL_RATIO_MIN         16u
#define PLL_RATIO_MAX         20u
#define PLL_RATIO_RESET       20u

/* CONTROL */
#define PLL_CONTROL_ENABLE       (1u << 0)
#define PLL_CONTROL_AUTO_RELOCK  (1u << 1)
#define PLL_CONTROL_CAL_START    (1u << 2)

/* STATUS */
#define PLL_STATUS_LOCK       (1u << 0)
#define PLL_STATUS_CAL_ERROR  (1u << 1)
#define PLL_STATUS_CAL_DONE   (1u << 2)
#define PLL_STATUS_STEPPED    (1u << 3)

/* BAND, ICP and the counts */
#define PLL_BAND_MASK   0x0Fu
#define PLL_ICP_MASK    0x0Fu
#define PLL_COUNT_MASK  0xFFFu

/* sequencer parameters of the delivered logic */
#define PLL_BIAS_CYCLES          64u
#define PLL_TRIM_GAIN            7450u
#define PLL_TRIM_FRACTION_BITS   8u
#define PLL_TRIM_LIMIT           23u
#define PLL_TRIM_OFFSET          8u
#define PLL_BAND_C0_HALVES       19u
#define PLL_REFERENCE_HZ         50000000u

#endif
