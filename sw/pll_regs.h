/* awake-tile PLL register map */
#ifndef PLL_REGS_H
#define PLL_REGS_H

enum pll_register {
    PLL_CTRL = 0,
    PLL_STATUS = 1,
    PLL_BAND = 2,
    PLL_TRIM = 3,
    PLL_GAIN_LO = 4,
    PLL_GAIN_HI = 5,
};

/* ctrl */
#define PLL_CTRL_N_MASK 0x1fu
#define PLL_CTRL_START (1u << 8)

/* status */
#define PLL_STATUS_CALIBRATED (1u << 0)
#define PLL_STATUS_LOCKED (1u << 1)
#define PLL_STATUS_LOST_LOCK (1u << 2)
#define PLL_STATUS_ERR_RANGE (1u << 3)
#define PLL_STATUS_BUSY (1u << 4)
#define PLL_STATUS_FAST (1u << 5)

/* the logic's own numbers */
#define PLL_N_MIN 10
#define PLL_N_MAX 20
#define PLL_REF_HZ 250e6
#define PLL_GAIN_WINDOW 1024
#define PLL_GUARD_MIN_PERCENT (-35)
#define PLL_GUARD_MAX_PERCENT 135

#endif
