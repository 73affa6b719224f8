/* Bring-up of one tile's PLL: every N, then a voltage and frequency sequence */
#define _POSIX_C_SOURCE 200809L

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bus.h"
#include "pll_regs.h"
#include "tile.h"

#define MAX_STEPS 64
#define SUPPLY_STEP 0.02
#define SUPPLY_RAMP_CYCLES 250

enum step_kind { STEP_N, STEP_SUPPLY };

struct step {
    enum step_kind kind;
    int n;
    double fraction;
    unsigned ramp_cycles;
};

/*
 * The operating points after the N walk, from N = 20 at nominal supply. Going down, N is lowered before the
 * supply, and going up the supply is raised first. A supply step is the ring's frequency change at a fixed
 * control voltage, ramped from nominal, so a return to nominal is a step.
 */
static const struct step voltage_frequency[] = {
    {STEP_N, 19, 0.0, 0},
    {STEP_N, 18, 0.0, 0},
    {STEP_SUPPLY, 0, -SUPPLY_STEP, SUPPLY_RAMP_CYCLES},
    {STEP_N, 14, 0.0, 0},
    {STEP_N, 13, 0.0, 0},
    {STEP_N, 12, 0.0, 0},
    {STEP_SUPPLY, 0, 0.0, 1},
    {STEP_SUPPLY, 0, SUPPLY_STEP, SUPPLY_RAMP_CYCLES},
    {STEP_N, 17, 0.0, 0},
    {STEP_N, 18, 0.0, 0},
    {STEP_N, 16, 0.0, 0},
    {STEP_SUPPLY, 0, 0.0, 1},
};

static void usage(void)
{
    fprintf(stderr,
            "usage: bringup --model BINARY --params FILE --folder DIR [--n N | --supply PERCENT]... [--lock-polls COUNT]\n"
            "  Without a step the tile is walked through N = 10 to 20 and the voltage and frequency sequence.\n");
    exit(64);
}

static long number(const char *text, long low, long high)
{
    char *end;
    long value = strtol(text, &end, 10);

    if (end == text || *end != '\0' || value < low || value > high) {
        fprintf(stderr, "bringup: %s is not a number from %ld to %ld\n", text, low, high);
        exit(64);
    }
    return value;
}

static const char *path_name(enum path path)
{
    switch (path) {
    case PATH_COLD:
        return "search";
    case PATH_FAST:
        return "in-band";
    default:
        return "-";
    }
}

static void print_step(unsigned index, const struct step *step, int n, const struct outcome *outcome)
{
    char what[40], position[16], lock[32];

    if (step->kind == STEP_N)
        snprintf(what, sizeof what, "N %2d  %.2f GHz", step->n, step->n * PLL_REF_HZ / 1e9);
    else if (step->fraction == 0.0)
        snprintf(what, sizeof what, "supply nominal at N %d", n);
    else
        snprintf(what, sizeof what, "supply %+.1f%% at N %d", step->fraction * 100, n);

    if (outcome->has_position)
        snprintf(position, sizeof position, "p %+5.2f", outcome->position);
    else
        snprintf(position, sizeof position, "p   -  ");

    if (outcome->locked && outcome->path == PATH_NONE)
        snprintf(lock, sizeof lock, "lock held");
    else if (outcome->locked)
        snprintf(lock, sizeof lock, "locked in %6.2f us", outcome->lock_s * 1e6);
    else
        snprintf(lock, sizeof lock, "FAILED");

    printf("step %2u  %-24s  %-7s  %s  band %2u  trim %2u  status 0x%02x  %-18s  %3u polls\n", index, what,
           path_name(outcome->path), position, outcome->band, outcome->trim, outcome->status, lock, outcome->polls);
    fflush(stdout);
    if (outcome->error[0] != '\0')
        fprintf(stderr, "bringup: step %u: %s\n", index, outcome->error);
}

int main(int argc, char **argv)
{
    const char *model = NULL, *params = NULL, *folder = NULL;
    struct step steps[MAX_STEPS];
    unsigned count = 0, failures = 0;
    long lock_polls = LOCK_POLLS;
    struct tile tile;
    struct bus *bus;

    for (int k = 1; k < argc; k++) {
        if (k + 1 >= argc)
            usage();
        if (strcmp(argv[k], "--model") == 0) {
            model = argv[++k];
        } else if (strcmp(argv[k], "--params") == 0) {
            params = argv[++k];
        } else if (strcmp(argv[k], "--folder") == 0) {
            folder = argv[++k];
        } else if (strcmp(argv[k], "--lock-polls") == 0) {
            lock_polls = number(argv[++k], 1, 100000);
        } else if (strcmp(argv[k], "--supply") == 0) {
            if (count == MAX_STEPS)
                usage();
            steps[count++] = (struct step){STEP_SUPPLY, 0, number(argv[++k], -50, 50) / 100.0, SUPPLY_RAMP_CYCLES};
        } else if (strcmp(argv[k], "--n") == 0) {
            if (count == MAX_STEPS)
                usage();
            steps[count++] = (struct step){STEP_N, (int)number(argv[++k], 0, 31), 0.0, 0};
        } else {
            usage();
        }
    }
    if (model == NULL || params == NULL || folder == NULL)
        usage();

    /* the walk: every N, then the voltage and frequency sequence */
    if (count == 0) {
        for (int n = PLL_N_MIN; n <= PLL_N_MAX; n++)
            steps[count++] = (struct step){STEP_N, n, 0.0, 0};
        for (size_t k = 0; k < sizeof voltage_frequency / sizeof voltage_frequency[0]; k++)
            steps[count++] = voltage_frequency[k];
    }

    bus = bus_open(model, params, folder);
    if (bus == NULL)
        return 2;
    tile_init(&tile, bus);
    tile.lock_polls = (unsigned)lock_polls;

    int n = 0;
    for (unsigned k = 0; k < count; k++) {
        struct outcome outcome;

        if (steps[k].kind == STEP_N) {
            tile_retune(&tile, steps[k].n, &outcome);
            n = steps[k].n;
        } else {
            tile_supply(&tile, steps[k].fraction, steps[k].ramp_cycles, &outcome);
        }
        print_step(k + 1, &steps[k], n, &outcome);
        if (!outcome.locked)
            failures++;
    }

    if (bus_close(bus) != 0)
        return 2;
    if (failures != 0) {
        printf("bringup: %u of %u steps did not lock\n", failures, count);
        return 1;
    }
    printf("bringup: %u steps, every one locked\n", count);
    return 0;
}
