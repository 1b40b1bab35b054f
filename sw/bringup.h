#ifndef BRINGUP_H
#define BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

int pll_bringup(void);

#ifdef __cplusplus
}
#endif

#endif
