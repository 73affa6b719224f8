/* Bring-up of one tile's PLL: boot, operating points, supply steps and a temperature ramp */
#define _POSIX_C_SOURCE 200809L

#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bus.h"
#include "gains.h"
#include "pll_regs.h"
#include "tile.h"

#define MAX_STEPS 96
#define REFERENCE_CYCLES_PER_US 250.0

/* The regulator slews 35 mV a microsecond. The die is ramped at 10 C a microsecond, far faster than it heats,
   to keep the model run short, and the loop follows either rate easily. A drift of the ring is ramped at 2% a
   microsecond from the nominal ring, because the model's drift command always starts there. */
#define SUPPLY_SLEW_V_PER_US 0.035
#define TEMPERATURE_SLEW_C_PER_US 10.0
#define DRIFT_SLEW_PER_US 0.02

enum step_kind { STEP_BOOT, STEP_N, STEP_RECAL, STEP_EDGE_N, STEP_SUPPLY, STEP_TEMPERATURE, STEP_DRIFT };

struct step {
    enum step_kind kind;
    double value;
};

/*
 * The operating points after the boot, which ends locked at N = 20. Every N is reached once by a stored or an
 * in-band retune, then the supply moves with N as a voltage and frequency controller would move it: going
 * down, N is lowered before the supply, and going up the supply is raised first.
 */
static const struct step operating_points[] = {
    {STEP_N, 16}, {STEP_N, 17}, {STEP_N, 12}, {STEP_N, 19}, {STEP_N, 10}, {STEP_N, 14},
    {STEP_N, 20}, {STEP_N, 11}, {STEP_N, 18}, {STEP_N, 13}, {STEP_N, 15},
    {STEP_N, 12}, {STEP_SUPPLY, 0.665}, {STEP_N, 10}, {STEP_N, 14},
    {STEP_SUPPLY, 0.7}, {STEP_SUPPLY, 0.735}, {STEP_N, 20}, {STEP_N, 17},
    {STEP_SUPPLY, 0.665}, {STEP_SUPPLY, 0.7},
    {STEP_EDGE_N, 0}, {STEP_TEMPERATURE, 125}, {STEP_TEMPERATURE, -40}, {STEP_TEMPERATURE, 25},
};

struct walk {
    struct tile tile;
    unsigned failures;
    unsigned steps;
    double boot_position[PLL_N_MAX + 1];
    bool booted;
};

static void usage(void)
{
    fprintf(stderr,
            "usage: bringup --model BINARY --params FILE --folder DIR [--gains FILE] [--lock-polls COUNT]\n"
            "               [--boot | --n N | --recal N | --supply VOLTS | --temp CELSIUS | --drift PERCENT]...\n"
            "  Without a step the tile is booted and walked through its operating points, supply steps and a\n"
            "  temperature ramp. Supply and temperature steps need the gains file.\n");
    exit(64);
}

static double number(const char *text, double low, double high)
{
    char *end;
    double value = strtod(text, &end);

    if (end == text || *end != '\0' || !isfinite(value) || value < low || value > high) {
        fprintf(stderr, "bringup: %s is not a number from %g to %g\n", text, low, high);
        exit(64);
    }
    return value;
}

static unsigned cycles(double microseconds)
{
    return (unsigned)(microseconds * REFERENCE_CYCLES_PER_US + 0.5);
}

static int whole(const char *text, int low, int high)
{
    char *end;
    long value = strtol(text, &end, 10);

    if (end == text || *end != '\0' || value < low || value > high) {
        fprintf(stderr, "bringup: %s is not a whole number from %d to %d\n", text, low, high);
        exit(64);
    }
    return (int)value;
}

static const char *path_name(enum path path)
{
    switch (path) {
    case PATH_COLD:
        return "search";
    case PATH_FAST:
        return "in-band";
    case PATH_STORED:
        return "stored";
    case PATH_FALLBACK:
        return "fallback";
    default:
        return "-";
    }
}

static void report_error(struct walk *walk, const struct outcome *outcome)
{
    if (outcome->error[0] != '\0')
        fprintf(stderr, "bringup: step %u: %s\n", walk->steps, outcome->error);
    if (!outcome->locked)
        walk->failures++;
    fflush(stdout);
}

static void print_retune(struct walk *walk, const char *kind, int n, const struct outcome *outcome)
{
    char position[16], lock[32];

    if (outcome->has_position)
        snprintf(position, sizeof position, "%+5.2f", outcome->position);
    else
        snprintf(position, sizeof position, "    -");
    if (outcome->locked)
        snprintf(lock, sizeof lock, "locked in %6.2f us", outcome->lock_s * 1e6);
    else
        snprintf(lock, sizeof lock, "FAILED");

    printf("step %2u  %-5s N %2d  %.2f GHz  %-8s  p %s  band %2u  trim %2u  status 0x%03x  %-18s  %3u polls\n",
           walk->steps, kind, n, n * PLL_REF_HZ / 1e9, path_name(outcome->path), position, outcome->band,
           outcome->trim, outcome->status, lock, outcome->polls);
    report_error(walk, outcome);
}

static void print_condition(struct walk *walk, const char *what, const struct outcome *outcome)
{
    const char *result = outcome->locked ? "lock held" : outcome->lock_lost ? "LOST" : "FAILED";

    printf("step %2u  %-28s  ring %+6.2f%%  ramp %5.2f us  band %2u -> %2u  tracking %u  status 0x%03x  %s  "
           "%3u polls\n",
           walk->steps, what, outcome->shift * 100, outcome->ramp_cycles / REFERENCE_CYCLES_PER_US,
           outcome->band_before, outcome->band, outcome->tracking_steps, outcome->status, result, outcome->polls);
    report_error(walk, outcome);
}

static void retune(struct walk *walk, int n, bool recal)
{
    struct outcome outcome;

    walk->steps++;
    tile_retune(&walk->tile, n, recal, &outcome);
    print_retune(walk, recal ? "recal" : "", n, &outcome);
}

/*
 * Every N is calibrated cold once, with the loop opened first, because a start with the loop closed and the new
 * N inside the guard takes the in-band path and writes no entry. recal is set where an entry exists.
 */
static void boot(struct walk *walk)
{
    struct tile *tile = &walk->tile;
    unsigned cal_valid;

    for (int n = PLL_N_MIN; n <= PLL_N_MAX; n++) {
        struct outcome outcome;
        bool recal;

        walk->steps++;
        memset(&outcome, 0, sizeof outcome);
        if ((bus_read(tile->bus, PLL_STATUS) & PLL_STATUS_CALIBRATED) && !tile_park(tile, &outcome)) {
            print_retune(walk, "boot", n, &outcome);
            continue;
        }
        recal = tile_cal_valid(tile) >> (n - PLL_N_MIN) & 1u;
        tile_retune(tile, n, recal, &outcome);
        if (outcome.locked && outcome.count_hi > outcome.count_lo)
            walk->boot_position[n] = ((double)PLL_GAIN_WINDOW - outcome.count_lo) / (outcome.count_hi - outcome.count_lo);
        outcome.has_position = outcome.locked;
        outcome.position = walk->boot_position[n];
        print_retune(walk, recal ? "recal" : "boot", n, &outcome);
    }

    walk->steps++;
    cal_valid = tile_cal_valid(tile);
    printf("step %2u  cal_valid 0x%03x\n", walk->steps, cal_valid);
    if (cal_valid != PLL_CAL_VALID_MASK) {
        fprintf(stderr, "bringup: step %u: cal_valid reads 0x%03x after the boot, 0x%03x expected\n", walk->steps,
                cal_valid, PLL_CAL_VALID_MASK);
        walk->failures++;
    }
    walk->booted = true;
}

/* the N whose lock sat nearest a band edge at the boot, where a drift takes the loop to vwin first */
static int edge_n(const struct walk *walk)
{
    int chosen = PLL_N_MIN;

    for (int n = PLL_N_MIN; n <= PLL_N_MAX; n++)
        if (fabs(walk->boot_position[n] - 0.5) > fabs(walk->boot_position[chosen] - 0.5))
            chosen = n;
    return chosen;
}

static void condition(struct walk *walk, enum condition kind, double target)
{
    struct tile *tile = &walk->tile;
    struct outcome outcome;
    unsigned ramp_cycles;
    char what[40];
    int n;

    walk->steps++;
    n = (int)(bus_read(tile->bus, PLL_CTRL) & PLL_CTRL_N_MASK);
    if (kind == CONDITION_SUPPLY) {
        ramp_cycles = cycles(fabs(target - tile->volts) / SUPPLY_SLEW_V_PER_US);
        snprintf(what, sizeof what, "supply %.3f -> %.3f V N %d", tile->volts, target, n);
    } else if (kind == CONDITION_TEMPERATURE) {
        ramp_cycles = cycles(fabs(target - tile->celsius) / TEMPERATURE_SLEW_C_PER_US);
        snprintf(what, sizeof what, "temp %.0f -> %.0f C N %d", tile->celsius, target, n);
    } else {
        ramp_cycles = cycles(fabs(target) / DRIFT_SLEW_PER_US);
        tile->drift = 0.0;
        snprintf(what, sizeof what, "drift %+.1f%% N %d", target * 100, n);
    }
    tile_condition(tile, kind, target, ramp_cycles > 0 ? ramp_cycles : 1, &outcome);
    print_condition(walk, what, &outcome);
}

int main(int argc, char **argv)
{
    const char *model = NULL, *params = NULL, *folder = NULL, *gains_path = NULL;
    struct step steps[MAX_STEPS];
    unsigned count = 0;
    long lock_polls = LOCK_POLLS;
    bool needs_gains = false;
    struct gains gains;
    struct walk walk;
    struct bus *bus;

    for (int k = 1; k < argc; k++) {
        const char *option = argv[k];

        if (strcmp(option, "--boot") == 0) {
            if (count == MAX_STEPS)
                usage();
            steps[count++] = (struct step){STEP_BOOT, 0};
            continue;
        }
        if (k + 1 >= argc || count == MAX_STEPS)
            usage();
        if (strcmp(option, "--model") == 0)
            model = argv[++k];
        else if (strcmp(option, "--params") == 0)
            params = argv[++k];
        else if (strcmp(option, "--folder") == 0)
            folder = argv[++k];
        else if (strcmp(option, "--gains") == 0)
            gains_path = argv[++k];
        else if (strcmp(option, "--lock-polls") == 0)
            lock_polls = whole(argv[++k], 1, 100000);
        else if (strcmp(option, "--n") == 0)
            steps[count++] = (struct step){STEP_N, whole(argv[++k], 0, 31)};
        else if (strcmp(option, "--recal") == 0)
            steps[count++] = (struct step){STEP_RECAL, whole(argv[++k], 0, 31)};
        else if (strcmp(option, "--supply") == 0)
            steps[count++] = (struct step){STEP_SUPPLY, number(argv[++k], 0.5, 0.9)};
        else if (strcmp(option, "--temp") == 0)
            steps[count++] = (struct step){STEP_TEMPERATURE, number(argv[++k], -55, 150)};
        else if (strcmp(option, "--drift") == 0)
            steps[count++] = (struct step){STEP_DRIFT, number(argv[++k], -90, 90) / 100.0};
        else
            usage();
    }
    if (model == NULL || params == NULL || folder == NULL)
        usage();

    if (count == 0) {
        steps[count++] = (struct step){STEP_BOOT, 0};
        for (size_t k = 0; k < sizeof operating_points / sizeof operating_points[0]; k++)
            steps[count++] = operating_points[k];
    }
    for (unsigned k = 0; k < count; k++)
        if (steps[k].kind == STEP_SUPPLY || steps[k].kind == STEP_TEMPERATURE)
            needs_gains = true;
    if (needs_gains && gains_path == NULL) {
        fprintf(stderr, "bringup: supply and temperature steps need --gains FILE\n");
        return 64;
    }
    if (gains_path != NULL) {
        char error[512];

        if (gains_load(gains_path, &gains, error, sizeof error) != 0) {
            fprintf(stderr, "bringup: %s\n", error);
            return 2;
        }
    }

    bus = bus_open(model, params, folder);
    if (bus == NULL)
        return 2;
    memset(&walk, 0, sizeof walk);
    tile_init(&walk.tile, bus, gains_path != NULL ? &gains : NULL);
    walk.tile.lock_polls = (unsigned)lock_polls;

    for (unsigned k = 0; k < count; k++) {
        switch (steps[k].kind) {
        case STEP_BOOT:
            boot(&walk);
            break;
        case STEP_N:
            retune(&walk, (int)steps[k].value, false);
            break;
        case STEP_RECAL:
            retune(&walk, (int)steps[k].value, true);
            break;
        case STEP_EDGE_N:
            retune(&walk, edge_n(&walk), false);
            break;
        case STEP_SUPPLY:
            condition(&walk, CONDITION_SUPPLY, steps[k].value);
            break;
        case STEP_TEMPERATURE:
            condition(&walk, CONDITION_TEMPERATURE, steps[k].value);
            break;
        case STEP_DRIFT:
            condition(&walk, CONDITION_DRIFT, steps[k].value);
            break;
        }
    }

    if (bus_close(bus) != 0)
        return 2;
    if (walk.failures != 0) {
        printf("bringup: %u of %u steps failed\n", walk.failures, walk.steps);
        return 1;
    }
    printf("bringup: %u steps, every one locked\n", walk.steps);
    return 0;
}
