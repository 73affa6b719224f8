/* Retuning one tile's PLL */
#ifndef TILE_H
#define TILE_H

#include <stdbool.h>

#include "bus.h"
#include "gains.h"
#include "pll_regs.h"

/* A poll is a wait of POLL_CYCLES reference cycles and a status read, which takes the next rising edge. */
#define POLL_CYCLES 32
#define CALIBRATION_POLLS 400
#define LOCK_POLLS 40

/* what the code knows of one stored entry, from its own reads; f_lo and f_hi are gain counts times N */
struct entry {
    bool known;
    unsigned band;
    unsigned trim;
    long f_lo;
    long f_hi;
};

struct tile {
    struct bus *bus;
    const struct gains *gains;
    unsigned calibration_polls;
    unsigned lock_polls;

    /* the counts times N behind the logic's fast-path check */
    bool active_known;
    long f_lo;
    long f_hi;

    /* conditions the code has set, starting at the corner's own */
    double volts;
    double celsius;
    double drift;

    struct entry entries[PLL_N_MAX + 1];
};

enum path { PATH_NONE, PATH_COLD, PATH_FAST, PATH_STORED, PATH_FALLBACK };

enum condition { CONDITION_SUPPLY, CONDITION_TEMPERATURE, CONDITION_DRIFT };

struct outcome {
    bool locked;
    bool has_position;
    enum path path;
    enum path expected;
    double position;
    unsigned status;
    unsigned band;
    unsigned trim;
    unsigned count_lo;
    unsigned count_hi;
    unsigned polls;
    double lock_s;

    /* supply, temperature and drift steps */
    unsigned band_before;
    double shift;
    unsigned ramp_cycles;
    unsigned tracking_steps;
    bool lock_lost;

    char error[240];
};

void tile_init(struct tile *tile, struct bus *bus, const struct gains *gains);
void tile_retune(struct tile *tile, int n, bool recal, struct outcome *outcome);
void tile_condition(struct tile *tile, enum condition condition, double target, unsigned ramp_cycles,
                    struct outcome *outcome);
unsigned tile_cal_valid(struct tile *tile);
unsigned tile_clear_errors(struct tile *tile, struct outcome *outcome);
bool tile_park(struct tile *tile, struct outcome *outcome);

#endif
