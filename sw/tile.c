/* Retuning one tile's PLL: N, calibration, lock, supply and temperature, errors and the park */
#define _POSIX_C_SOURCE 200809L

#include "tile.h"

#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

void tile_init(struct tile *tile, struct bus *bus, const struct gains *gains)
{
    memset(tile, 0, sizeof *tile);
    tile->bus = bus;
    tile->gains = gains;
    tile->calibration_polls = CALIBRATION_POLLS;
    tile->lock_polls = LOCK_POLLS;
    if (gains != NULL) {
        tile->volts = gains->vdd;
        tile->celsius = gains->temp;
    }
}

/* The first error of a step is kept, and later ones are added to it. */
static void fail(struct outcome *outcome, const char *format, ...)
{
    size_t used = strlen(outcome->error);
    va_list arguments;

    if (used != 0 && used + 2 < sizeof outcome->error) {
        strcpy(outcome->error + used, ", ");
        used += 2;
    }
    va_start(arguments, format);
    vsnprintf(outcome->error + used, sizeof outcome->error - used, format, arguments);
    va_end(arguments);
    outcome->locked = false;
}

static void read_setting(struct tile *tile, struct outcome *outcome)
{
    outcome->band = bus_read(tile->bus, PLL_BAND);
    outcome->trim = bus_read(tile->bus, PLL_TRIM);
}

static unsigned poll(struct tile *tile, struct outcome *outcome)
{
    bus_wait(tile->bus, POLL_CYCLES);
    outcome->polls++;
    return bus_read(tile->bus, PLL_STATUS);
}

/*
 * The logic has no park command of its own. It parks the tile on any N outside 10 to 20 (band 0, pump off,
 * vctrl at mid-supply, output gated, err_range), so we write N = 0 with start.
 */
bool tile_park(struct tile *tile, struct outcome *outcome)
{
    bus_write(tile->bus, PLL_CTRL, PLL_CTRL_START);
    tile->active_known = false;
    outcome->status = bus_read(tile->bus, PLL_STATUS);
    read_setting(tile, outcome);
    if (!(outcome->status & PLL_STATUS_ERR_RANGE)
        || (outcome->status & (PLL_STATUS_CALIBRATED | PLL_STATUS_LOCKED)) || outcome->band != 0) {
        fail(outcome, "the tile did not park (status 0x%03x, band %u)", outcome->status, outcome->band);
        return false;
    }
    return true;
}

/* A step that cannot lock leaves the tile parked, so that no wrong clock leaves it. */
static void give_up(struct tile *tile, struct outcome *outcome)
{
    struct outcome park;

    memset(&park, 0, sizeof park);
    if (tile_park(tile, &park))
        fail(outcome, "tile parked");
    else
        fail(outcome, "%s", park.error);
}

unsigned tile_cal_valid(struct tile *tile)
{
    return bus_read(tile->bus, PLL_CAL_VALID);
}

/* lost_lock and range_lost are sticky and cleared by writing them back. Returns the bits that were set. */
unsigned tile_clear_errors(struct tile *tile, struct outcome *outcome)
{
    const unsigned sticky = PLL_STATUS_LOST_LOCK | PLL_STATUS_RANGE_LOST;
    unsigned set = bus_read(tile->bus, PLL_STATUS) & sticky;

    if (set != 0) {
        bus_write(tile->bus, PLL_STATUS, set);
        if (bus_read(tile->bus, PLL_STATUS) & set)
            fail(outcome, "status still reads 0x%03x after writing it back to clear it", set);
    }
    return set;
}

/*
 * The logic's fast-path rule, in its own integer form on counts times N: p = (1024 n - F_lo) / (F_hi - F_lo)
 * must lie in -0.35 to 1.35. position is for the printout only.
 */
static bool inside_guard(const struct tile *tile, int n, double *position)
{
    long span = tile->f_hi - tile->f_lo;
    long offset = PLL_GAIN_WINDOW * (long)n - tile->f_lo;

    *position = 0.0;
    if (span <= 0)
        return false;
    *position = (double)offset / span;
    return 100L * offset >= PLL_GUARD_MIN_PERCENT * span && 100L * offset <= PLL_GUARD_MAX_PERCENT * span;
}

/*
 * A tracking step moves the active counts to those of the lowest N whose entry holds the new band, or scales
 * them by 142/128 up or 115/128 down as the logic does. We follow it only when every step went one way.
 */
static void follow_tracking(struct tile *tile, int n, unsigned band_before, unsigned band_after, unsigned steps,
                            unsigned trim)
{
    bool up = band_after > band_before;
    unsigned band = band_before;

    if (!tile->active_known || steps != (up ? band_after - band_before : band_before - band_after)) {
        tile->active_known = false;
        tile->entries[n].known = false;
        return;
    }
    for (unsigned k = 0; k < steps; k++) {
        int found = 0;

        band = up ? band + 1 : band - 1;
        for (int other = PLL_N_MIN; other <= PLL_N_MAX && found == 0; other++)
            if (tile->entries[other].known && tile->entries[other].band == band)
                found = other;
        if (found != 0) {
            tile->f_lo = tile->entries[found].f_lo;
            tile->f_hi = tile->entries[found].f_hi;
        } else {
            tile->f_lo = ((up ? 142L : 115L) * tile->f_lo + 64) >> 7;
            tile->f_hi = ((up ? 142L : 115L) * tile->f_hi + 64) >> 7;
        }
        tile->entries[n] = (struct entry){true, band, trim, tile->f_lo, tile->f_hi};
    }
}

/* A cold calibration ends in calibrated or err_range. Returns the last status, or 0 after an error. */
static unsigned wait_calibration(struct tile *tile, int n, unsigned status, struct outcome *outcome)
{
    unsigned polls = 0;

    tile->active_known = false;
    while (!(status & (PLL_STATUS_CALIBRATED | PLL_STATUS_ERR_RANGE)) && polls < tile->calibration_polls) {
        status = poll(tile, outcome);
        polls++;
    }
    outcome->status = status;

    if (status & PLL_STATUS_ERR_RANGE) {
        read_setting(tile, outcome);
        fail(outcome, "N %d (%.2f GHz) is out of the bands' reach: err_range after calibration", n,
             n * PLL_REF_HZ / 1e9);
        return 0;
    }
    if (!(status & PLL_STATUS_CALIBRATED)) {
        read_setting(tile, outcome);
        fail(outcome, "N %d: no calibration within %u polls", n, tile->calibration_polls);
        return 0;
    }

    outcome->count_lo = bus_read(tile->bus, PLL_GAIN_LO);
    outcome->count_hi = bus_read(tile->bus, PLL_GAIN_HI);
    tile->active_known = true;
    tile->f_lo = (long)outcome->count_lo * n;
    tile->f_hi = (long)outcome->count_hi * n;
    return status;
}

static bool wait_lock(struct tile *tile, int n, unsigned status, double start_s, struct outcome *outcome)
{
    unsigned polls = 0;

    while (!(status & PLL_STATUS_LOCKED) && polls < tile->lock_polls) {
        status = poll(tile, outcome);
        polls++;
    }
    outcome->status = status;
    outcome->lock_s = bus_time(tile->bus) - start_s;
    read_setting(tile, outcome);

    if (!(status & PLL_STATUS_LOCKED)) {
        fail(outcome, "N %d: no lock within %u polls", n, tile->lock_polls);
        return false;
    }
    outcome->locked = true;
    return true;
}

/*
 * A stored retune locks without a search, unless the first lock window fails its count check and the logic
 * falls back to the cold path, which shows as busy. Returns the last status, or 0 after an error.
 */
static unsigned wait_stored(struct tile *tile, unsigned status, struct outcome *outcome)
{
    unsigned polls = 0;

    while (!(status & (PLL_STATUS_LOCKED | PLL_STATUS_BUSY | PLL_STATUS_ERR_RANGE)) && polls < tile->lock_polls) {
        status = poll(tile, outcome);
        polls++;
    }
    if (status & (PLL_STATUS_BUSY | PLL_STATUS_ERR_RANGE))
        outcome->path = PATH_FALLBACK;
    return status;
}

static const char *path_words(enum path path)
{
    switch (path) {
    case PATH_COLD:
        return "search";
    case PATH_FAST:
        return "in-band";
    case PATH_STORED:
        return "stored";
    default:
        return "no";
    }
}

void tile_retune(struct tile *tile, int n, bool recal, struct outcome *outcome)
{
    struct bus *bus = tile->bus;
    unsigned status, cal_valid, ctrl;
    bool unpredictable;
    double start_s;

    memset(outcome, 0, sizeof *outcome);
    if (n < PLL_N_MIN || n > PLL_N_MAX) {
        if (tile_park(tile, outcome))
            fail(outcome, "N %d is outside %d to %d: refused, tile parked", n, PLL_N_MIN, PLL_N_MAX);
        else
            fail(outcome, "N %d is outside %d to %d: refused", n, PLL_N_MIN, PLL_N_MAX);
        return;
    }

    /* the path the logic must take */
    status = bus_read(bus, PLL_STATUS);
    cal_valid = tile_cal_valid(tile);
    outcome->expected = PATH_COLD;
    unpredictable = (status & PLL_STATUS_CALIBRATED) && !tile->active_known;
    if ((status & PLL_STATUS_CALIBRATED) && tile->active_known) {
        outcome->has_position = true;
        if (inside_guard(tile, n, &outcome->position))
            outcome->expected = PATH_FAST;
    }
    if (outcome->expected == PATH_COLD && !recal && (cal_valid >> (n - PLL_N_MIN) & 1u))
        outcome->expected = PATH_STORED;

    /* The logic clears locked on the edge that takes the write and moves calibrated, fast, stored and err_range
       on the next one, so the first read after the write already shows the new path. */
    bus_write(bus, PLL_CTRL, PLL_CTRL_START | (recal ? PLL_CTRL_RECAL : 0u) | (unsigned)n);
    status = bus_read(bus, PLL_STATUS);
    start_s = bus_time(bus);
    if (status & PLL_STATUS_FAST)
        outcome->path = PATH_FAST;
    else if (status & PLL_STATUS_STORED)
        outcome->path = PATH_STORED;
    else
        outcome->path = PATH_COLD;

    ctrl = bus_read(bus, PLL_CTRL);
    outcome->status = status;
    if ((ctrl & PLL_CTRL_N_MASK) != (unsigned)n) {
        read_setting(tile, outcome);
        fail(outcome, "N %d: ctrl reads back N %u", n, ctrl & PLL_CTRL_N_MASK);
        give_up(tile, outcome);
        return;
    }
    if (status & PLL_STATUS_LOCKED) {
        read_setting(tile, outcome);
        fail(outcome, "N %d: status reads locked right after the write", n);
        give_up(tile, outcome);
        return;
    }
    if (outcome->path != outcome->expected && !(unpredictable && outcome->path == PATH_FAST)) {
        read_setting(tile, outcome);
        if (outcome->has_position)
            fail(outcome, "N %d: the logic took the %s path where the %s path was due (p = %.3f, cal_valid 0x%03x)",
                 n, path_words(outcome->path), path_words(outcome->expected), outcome->position, cal_valid);
        else
            fail(outcome, "N %d: the logic took the %s path where the %s path was due (cal_valid 0x%03x)", n,
                 path_words(outcome->path), path_words(outcome->expected), cal_valid);
        give_up(tile, outcome);
        return;
    }

    if (outcome->path == PATH_STORED)
        status = wait_stored(tile, status, outcome);
    if (outcome->path == PATH_COLD || outcome->path == PATH_FALLBACK) {
        status = wait_calibration(tile, n, status, outcome);
        if (status == 0) {
            give_up(tile, outcome);
            return;
        }
    }
    if (!wait_lock(tile, n, status, start_s, outcome)) {
        give_up(tile, outcome);
        return;
    }

    /* a stored retune goes straight to the entry's band */
    if (outcome->path == PATH_STORED && tile->entries[n].known && outcome->band != tile->entries[n].band) {
        fail(outcome, "N %d: band reads %u after the stored retune, the entry was made in band %u", n, outcome->band,
             tile->entries[n].band);
        give_up(tile, outcome);
        return;
    }
    if (outcome->path == PATH_STORED) {
        tile->active_known = tile->entries[n].known;
        tile->f_lo = tile->entries[n].f_lo;
        tile->f_hi = tile->entries[n].f_hi;
    }
    if (outcome->path == PATH_COLD || outcome->path == PATH_FALLBACK)
        tile->entries[n] = (struct entry){true, outcome->band, outcome->trim, tile->f_lo, tile->f_hi};
}

static double ring_ratio(const struct tile *tile, enum condition condition, unsigned band, double value)
{
    switch (condition) {
    case CONDITION_SUPPLY:
        return gains_supply(tile->gains, band, value);
    case CONDITION_TEMPERATURE:
        return gains_temperature(tile->gains, band, value);
    default:
        return 1.0 + value;
    }
}

static const char *condition_words(enum condition condition, double value, char *text, size_t size)
{
    if (condition == CONDITION_SUPPLY)
        snprintf(text, size, "supply step to %.3f V", value);
    else if (condition == CONDITION_TEMPERATURE)
        snprintf(text, size, "temperature ramp to %.0f C", value);
    else
        snprintf(text, size, "ring drift of %+.1f%%", value * 100);
    return text;
}

/* lock must hold through the whole change and while a tracking step is still in progress after it */
static bool hold_lock(struct tile *tile, unsigned polls, unsigned *status, struct outcome *outcome)
{
    const unsigned lost = PLL_STATUS_LOST_LOCK | PLL_STATUS_RANGE_LOST;
    unsigned settle = 0;

    for (unsigned k = 0; k < polls; k++) {
        *status = poll(tile, outcome);
        if (!(*status & PLL_STATUS_LOCKED) || (*status & lost))
            return false;
    }
    while ((*status & PLL_STATUS_TRACKING) && settle < tile->lock_polls) {
        *status = poll(tile, outcome);
        settle++;
        if (!(*status & PLL_STATUS_LOCKED) || (*status & lost))
            return false;
    }
    if (*status & PLL_STATUS_TRACKING) {
        fail(outcome, "a tracking step still in progress %u polls after the change", tile->lock_polls);
        return false;
    }
    return true;
}

/*
 * The loop follows a supply step or a temperature ramp by itself, stepping the band when vctrl nears an edge.
 * A loss of lock is an error here. The logic then reruns the calibration at the same N, which is waited for as
 * after a retune so that the walk can go on.
 */
void tile_condition(struct tile *tile, enum condition condition, double target, unsigned ramp_cycles,
                    struct outcome *outcome)
{
    struct bus *bus = tile->bus;
    unsigned status, count_before, count_after;
    double *setting = condition == CONDITION_SUPPLY ? &tile->volts
                      : condition == CONDITION_TEMPERATURE ? &tile->celsius : &tile->drift;
    char what[64];
    int n, band_step;
    double start_s;

    memset(outcome, 0, sizeof *outcome);
    outcome->path = PATH_NONE;
    outcome->ramp_cycles = ramp_cycles;
    condition_words(condition, target, what, sizeof what);
    n = (int)(bus_read(bus, PLL_CTRL) & PLL_CTRL_N_MASK);
    status = bus_read(bus, PLL_STATUS);
    count_before = bus_read(bus, PLL_TRACK_COUNT) & PLL_TRACK_COUNT_MASK;
    outcome->band_before = bus_read(bus, PLL_BAND);
    outcome->shift = ring_ratio(tile, condition, outcome->band_before, target)
                     / ring_ratio(tile, condition, outcome->band_before, *setting) - 1.0;
    if (!(status & PLL_STATUS_LOCKED)) {
        outcome->status = status;
        read_setting(tile, outcome);
        fail(outcome, "%s: the tile is not locked before it", what);
        return;
    }

    if (condition == CONDITION_SUPPLY)
        bus_supply(bus, target, ramp_cycles);
    else if (condition == CONDITION_TEMPERATURE)
        bus_temperature(bus, target, ramp_cycles);
    else
        bus_drift(bus, target, ramp_cycles);
    *setting = target;
    start_s = bus_time(bus);

    if (!hold_lock(tile, ramp_cycles / POLL_CYCLES + tile->lock_polls, &status, outcome)) {
        outcome->lock_lost = true;
        outcome->status = status;
        outcome->tracking_steps = (bus_read(bus, PLL_TRACK_COUNT) & PLL_TRACK_COUNT_MASK) - count_before;
        if (outcome->error[0] != '\0') {
            read_setting(tile, outcome);
            give_up(tile, outcome);
            return;
        }
        fail(outcome, "%s at N %d: lock lost (%s%s)", what, n, status & PLL_STATUS_RANGE_LOST ? "range_lost, " : "",
             status & PLL_STATUS_LOST_LOCK ? "lost_lock" : "locked clear");
        outcome->path = PATH_COLD;
        tile_clear_errors(tile, outcome);
        status = wait_calibration(tile, n, status & ~PLL_STATUS_CALIBRATED, outcome);
        if (status == 0 || !wait_lock(tile, n, status, start_s, outcome)) {
            give_up(tile, outcome);
            return;
        }
        tile->entries[n] = (struct entry){true, outcome->band, outcome->trim, tile->f_lo, tile->f_hi};
        outcome->locked = false;
        fail(outcome, "relocked by a search");
        return;
    }

    outcome->status = status;
    read_setting(tile, outcome);
    count_after = bus_read(bus, PLL_TRACK_COUNT) & PLL_TRACK_COUNT_MASK;
    outcome->tracking_steps = count_after - count_before;
    if (count_after < count_before) {
        fail(outcome, "%s: track_count went back from %u to %u", what, count_before, count_after);
        return;
    }

    /* a faster ring takes a lower band, and each step is one band */
    band_step = (int)outcome->band - (int)outcome->band_before;
    if ((band_step > 0 && outcome->shift > 0) || (band_step < 0 && outcome->shift < 0)) {
        fail(outcome, "%s: the band stepped from %u to %u on a ring %s by %.2f%%", what, outcome->band_before,
             outcome->band, outcome->shift > 0 ? "faster" : "slower", fabs(outcome->shift) * 100);
        return;
    }
    if ((unsigned)abs(band_step) > outcome->tracking_steps && count_after != PLL_TRACK_COUNT_MAX) {
        fail(outcome, "%s: the band moved from %u to %u in %u tracking steps", what, outcome->band_before,
             outcome->band, outcome->tracking_steps);
        return;
    }

    if (outcome->tracking_steps != 0)
        follow_tracking(tile, n, outcome->band_before, outcome->band, outcome->tracking_steps, outcome->trim);
    outcome->locked = true;
}
