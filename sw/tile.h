/* Retuning one tile's PLL */
#ifndef TILE_H
#define TILE_H

#include <stdbool.h>

#include "bus.h"

/* A poll is a wait of POLL_CYCLES reference cycles and a status read, which takes the next rising edge. */
#define POLL_CYCLES 32
#define CALIBRATION_POLLS 400
#define LOCK_POLLS 40

struct tile {
    struct bus *bus;
    unsigned calibration_polls;
    unsigned lock_polls;

    /* the last cold calibration, n_calibrated 0 when there is none */
    int n_calibrated;
    unsigned count_lo;
    unsigned count_hi;
};

enum path { PATH_NONE, PATH_COLD, PATH_FAST };

struct outcome {
    bool locked;
    bool has_position;
    bool predicted_fast;
    enum path path;
    double position;
    unsigned status;
    unsigned band;
    unsigned trim;
    unsigned polls;
    double lock_s;
    char error[160];
};

void tile_init(struct tile *tile, struct bus *bus);
void tile_retune(struct tile *tile, int n, struct outcome *outcome);
void tile_supply(struct tile *tile, double fraction, unsigned ramp_cycles, struct outcome *outcome);
void tile_park(struct tile *tile);

#endif
