/* Retuning one tile's PLL: N, calibration, lock, supply steps and the park */
#define _POSIX_C_SOURCE 200809L

#include "tile.h"

#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#include "pll_regs.h"

void tile_init(struct tile *tile, struct bus *bus)
{
    memset(tile, 0, sizeof *tile);
    tile->bus = bus;
    tile->calibration_polls = CALIBRATION_POLLS;
    tile->lock_polls = LOCK_POLLS;
}

static void fail(struct outcome *outcome, const char *format, ...)
{
    va_list arguments;

    va_start(arguments, format);
    vsnprintf(outcome->error, sizeof outcome->error, format, arguments);
    va_end(arguments);
    outcome->locked = false;
}

/*
 * The logic's fast-path rule, in its own integer form: p = (1024 n / n_cal - lo) / (hi - lo) must lie in
 * -0.35 to 1.35. position is for the printout only.
 */
static bool inside_guard(const struct tile *tile, int n, double *position)
{
    long difference = (long)tile->count_hi - (long)tile->count_lo;
    long n_cal = tile->n_calibrated;
    long scaled;

    *position = 0.0;
    if (n_cal == 0 || difference <= 0)
        return false;
    scaled = 100L * (PLL_GAIN_WINDOW * (long)n - (long)tile->count_lo * n_cal);
    *position = ((double)PLL_GAIN_WINDOW * n / n_cal - tile->count_lo) / difference;
    return scaled >= PLL_GUARD_MIN_PERCENT * difference * n_cal
        && scaled <= PLL_GUARD_MAX_PERCENT * difference * n_cal;
}

static unsigned poll(struct tile *tile, struct outcome *outcome)
{
    bus_wait(tile->bus, POLL_CYCLES);
    outcome->polls++;
    return bus_read(tile->bus, PLL_STATUS);
}

static void read_calibration(struct tile *tile, struct outcome *outcome)
{
    outcome->band = bus_read(tile->bus, PLL_BAND);
    outcome->trim = bus_read(tile->bus, PLL_TRIM);
}

/* A cold calibration ends in calibrated or err_range. Returns the last status, or 0 after an error. */
static unsigned wait_calibration(struct tile *tile, int n, unsigned status, struct outcome *outcome)
{
    unsigned polls = 0;

    tile->n_calibrated = 0;
    while (!(status & (PLL_STATUS_CALIBRATED | PLL_STATUS_ERR_RANGE)) && polls < tile->calibration_polls) {
        status = poll(tile, outcome);
        polls++;
    }

    if (status & PLL_STATUS_ERR_RANGE) {
        outcome->status = status;
        read_calibration(tile, outcome);
        fail(outcome, "N %d (%.2f GHz) is out of the bands' reach: err_range after calibration, tile parked", n,
             n * PLL_REF_HZ / 1e9);
        return 0;
    }
    if (!(status & PLL_STATUS_CALIBRATED)) {
        outcome->status = status;
        read_calibration(tile, outcome);
        fail(outcome, "N %d: no calibration within %u polls", n, tile->calibration_polls);
        return 0;
    }

    tile->n_calibrated = n;
    tile->count_lo = bus_read(tile->bus, PLL_GAIN_LO);
    tile->count_hi = bus_read(tile->bus, PLL_GAIN_HI);
    return status;
}

static void wait_lock(struct tile *tile, int n, unsigned status, double start_s, struct outcome *outcome)
{
    unsigned polls = 0;

    while (!(status & PLL_STATUS_LOCKED) && polls < tile->lock_polls) {
        status = poll(tile, outcome);
        polls++;
    }
    outcome->status = status;
    outcome->lock_s = bus_time(tile->bus) - start_s;
    read_calibration(tile, outcome);

    if (!(status & PLL_STATUS_LOCKED)) {
        fail(outcome, "N %d: no lock within %u polls", n, tile->lock_polls);
        return;
    }
    outcome->locked = true;
}

void tile_retune(struct tile *tile, int n, struct outcome *outcome)
{
    struct bus *bus = tile->bus;
    unsigned status;
    double start_s;

    memset(outcome, 0, sizeof *outcome);
    if (n < PLL_N_MIN || n > PLL_N_MAX) {
        tile_park(tile);
        outcome->status = bus_read(bus, PLL_STATUS);
        read_calibration(tile, outcome);
        if (!(outcome->status & PLL_STATUS_ERR_RANGE) || (outcome->status & (PLL_STATUS_CALIBRATED | PLL_STATUS_LOCKED))
            || outcome->band != 0)
            fail(outcome, "N %d is outside %d to %d: refused, but the tile did not park", n, PLL_N_MIN, PLL_N_MAX);
        else
            fail(outcome, "N %d is outside %d to %d: refused, tile parked", n, PLL_N_MIN, PLL_N_MAX);
        return;
    }

    /* prediction from the gain counts of the last calibration */
    if (tile->n_calibrated != 0) {
        tile->count_lo = bus_read(bus, PLL_GAIN_LO);
        tile->count_hi = bus_read(bus, PLL_GAIN_HI);
        outcome->has_position = true;
        outcome->predicted_fast = inside_guard(tile, n, &outcome->position);
    }

    /* The logic clears locked on the edge that takes the write and moves calibrated, fast and err_range on the
       next one, so the first read after the write already shows the new path. */
    bus_write(bus, PLL_CTRL, PLL_CTRL_START | (unsigned)n);
    status = bus_read(bus, PLL_STATUS);
    start_s = bus_time(bus);
    outcome->path = (status & PLL_STATUS_FAST) ? PATH_FAST : PATH_COLD;

    if ((bus_read(bus, PLL_CTRL) & PLL_CTRL_N_MASK) != (unsigned)n) {
        outcome->status = status;
        read_calibration(tile, outcome);
        fail(outcome, "N %d: ctrl does not read back the N written", n);
        tile->n_calibrated = 0;
        return;
    }

    if (status & PLL_STATUS_LOCKED) {
        outcome->status = status;
        read_calibration(tile, outcome);
        fail(outcome, "N %d: status reads locked right after the write", n);
        tile->n_calibrated = 0;
        return;
    }

    if (tile->n_calibrated != 0 && outcome->predicted_fast != (outcome->path == PATH_FAST)) {
        outcome->status = status;
        read_calibration(tile, outcome);
        fail(outcome, "N %d: the logic took the %s path, its gain counts give p = %.3f", n,
             outcome->path == PATH_FAST ? "in-band" : "search", outcome->position);
        tile->n_calibrated = 0;
        return;
    }

    if (outcome->path == PATH_COLD) {
        status = wait_calibration(tile, n, status, outcome);
        if (status == 0)
            return;
    }
    wait_lock(tile, n, status, start_s, outcome);
}

/*
 * The loop follows a supply step by itself. A step that it cannot follow sets lost_lock, and the logic then
 * reruns the calibration at the same N, which is waited for here as after a retune.
 */
void tile_supply(struct tile *tile, double fraction, unsigned ramp_cycles, struct outcome *outcome)
{
    struct bus *bus = tile->bus;
    unsigned polls = ramp_cycles / POLL_CYCLES + tile->lock_polls;
    unsigned status;
    int n = (int)(bus_read(bus, PLL_CTRL) & PLL_CTRL_N_MASK);
    double start_s = bus_time(bus);

    memset(outcome, 0, sizeof *outcome);
    bus_supply(bus, fraction, ramp_cycles);
    outcome->path = PATH_NONE;

    status = bus_read(bus, PLL_STATUS);
    for (unsigned k = 0; k < polls && !(status & PLL_STATUS_LOST_LOCK); k++)
        status = poll(tile, outcome);

    if (status & PLL_STATUS_LOST_LOCK) {
        outcome->path = PATH_COLD;
        bus_write(bus, PLL_STATUS, PLL_STATUS_LOST_LOCK);
        status = wait_calibration(tile, n, status & ~PLL_STATUS_CALIBRATED, outcome);
        if (status == 0)
            return;
        wait_lock(tile, n, status, start_s, outcome);
        return;
    }

    outcome->status = status;
    read_calibration(tile, outcome);
    if (!(status & PLL_STATUS_LOCKED)) {
        fail(outcome, "supply step of %+.1f%%: lock not held at N %d", fraction * 100, n);
        return;
    }
    outcome->locked = true;
}

/*
 * The logic has no park command of its own. It parks the tile on any N outside 10 to 20 (band 0, pump off,
 * vctrl at mid-supply, output gated, err_range), so we write N = 0 with start.
 */
void tile_park(struct tile *tile)
{
    bus_write(tile->bus, PLL_CTRL, PLL_CTRL_START);
    tile->n_calibrated = 0;
}
