/* The ring's measured temperature and supply gains, per band */
#ifndef GAINS_H
#define GAINS_H

#include <stddef.h>

#define GAINS_BANDS 16
#define GAINS_POINTS 3

struct gains {
    double vdd;
    double temp;
    double temps_c[GAINS_POINTS];
    double supplies_v[GAINS_POINTS];
    double temp_ratio[GAINS_BANDS][GAINS_POINTS];
    double supply_ratio[GAINS_BANDS][GAINS_POINTS];
};

/* 0, or -1 with the reason in error */
int gains_load(const char *path, struct gains *gains, char *error, size_t size);

/* f/f at the corner's own temp and vdd, piecewise linear between the points and held beyond them */
double gains_supply(const struct gains *gains, unsigned band, double volts);
double gains_temperature(const struct gains *gains, unsigned band, double celsius);

#endif
