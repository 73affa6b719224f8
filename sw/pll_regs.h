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
    PLL_TRACK_COUNT = 6,
    PLL_CAL_VALID = 7,
};

/* ctrl */
#define PLL_CTRL_N_MASK 0x1fu
#define PLL_CTRL_START (1u << 8)
#define PLL_CTRL_RECAL (1u << 9)

/* status */
#define PLL_STATUS_CALIBRATED (1u << 0)
#define PLL_STATUS_LOCKED (1u << 1)
#define PLL_STATUS_LOST_LOCK (1u << 2)
#define PLL_STATUS_ERR_RANGE (1u << 3)
#define PLL_STATUS_BUSY (1u << 4)
#define PLL_STATUS_FAST (1u << 5)
#define PLL_STATUS_TRACKING (1u << 6)
#define PLL_STATUS_STORED (1u << 7)
#define PLL_STATUS_RANGE_LOST (1u << 8)

/* track_count and cal_valid */
#define PLL_TRACK_COUNT_MASK 0xffu
#define PLL_TRACK_COUNT_MAX 255u
#define PLL_CAL_VALID_MASK 0x7ffu

/* the logic's own numbers */
#define PLL_N_MIN 10
#define PLL_N_MAX 20
#define PLL_BAND_MAX 15
#define PLL_REF_HZ 250e6
#define PLL_GAIN_WINDOW 1024
#define PLL_GUARD_MIN_PERCENT (-35)
#define PLL_GUARD_MAX_PERCENT 135

#endif
