/* Reading the gains file that sw/params_text.py writes */
#define _POSIX_C_SOURCE 200809L

#include "gains.h"

#include <errno.h>
#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

struct reader {
    FILE *file;
    const char *path;
    unsigned line_number;
    char line[1024];
    char *error;
    size_t size;
};

static int failed(struct reader *reader, const char *format, ...)
{
    va_list arguments;
    int used = snprintf(reader->error, reader->size, "%s line %u: ", reader->path, reader->line_number);

    va_start(arguments, format);
    if (used >= 0 && (size_t)used < reader->size)
        vsnprintf(reader->error + used, reader->size - (size_t)used, format, arguments);
    va_end(arguments);
    return -1;
}

/* the next line that is not a comment, without its newline */
static int next_line(struct reader *reader)
{
    do {
        if (fgets(reader->line, sizeof reader->line, reader->file) == NULL)
            return failed(reader, "the file ends early");
        reader->line_number++;
        if (strchr(reader->line, '\n') == NULL)
            return failed(reader, "line too long or without its newline");
        reader->line[strcspn(reader->line, "\n")] = '\0';
    } while (reader->line[0] == '#');
    return 0;
}

/* KEY, then exactly count finite numbers */
static int keyed_numbers(struct reader *reader, const char *key, double *values, unsigned count)
{
    size_t length = strlen(key);
    char *text, *end;

    if (next_line(reader) != 0)
        return -1;
    if (strncmp(reader->line, key, length) != 0 || reader->line[length] != ' ')
        return failed(reader, "\"%s\" where %s was expected", reader->line, key);

    text = reader->line + length;
    for (unsigned k = 0; k < count; k++) {
        errno = 0;
        values[k] = strtod(text, &end);
        if (end == text || errno != 0 || !isfinite(values[k]) || (*end != ' ' && *end != '\0'))
            return failed(reader, "%s needs %u numbers: \"%s\"", key, count, reader->line);
        text = end;
    }
    if (*text != '\0')
        return failed(reader, "%s has more than %u numbers: \"%s\"", key, count, reader->line);
    return 0;
}

static int ascending(struct reader *reader, const char *key, const double *values)
{
    for (unsigned k = 1; k < GAINS_POINTS; k++)
        if (values[k] <= values[k - 1])
            return failed(reader, "%s is not strictly ascending", key);
    return 0;
}

static int ratio_rows(struct reader *reader, const char *key, double rows[GAINS_BANDS][GAINS_POINTS])
{
    double values[GAINS_POINTS + 1];

    for (unsigned band = 0; band < GAINS_BANDS; band++) {
        if (keyed_numbers(reader, key, values, GAINS_POINTS + 1) != 0)
            return -1;
        if (values[0] != band)
            return failed(reader, "%s row for band %g where band %u was expected", key, values[0], band);
        for (unsigned k = 0; k < GAINS_POINTS; k++) {
            if (values[k + 1] <= 0.0)
                return failed(reader, "%s of band %u holds %g, not positive", key, band, values[k + 1]);
            rows[band][k] = values[k + 1];
        }
    }
    return 0;
}

int gains_load(const char *path, struct gains *gains, char *error, size_t size)
{
    struct reader reader = {.path = path, .error = error, .size = size};
    int result = -1;

    reader.file = fopen(path, "r");
    if (reader.file == NULL) {
        snprintf(error, size, "no gains file %s", path);
        return -1;
    }

    if (keyed_numbers(&reader, "vdd", &gains->vdd, 1) == 0 && keyed_numbers(&reader, "temp", &gains->temp, 1) == 0
        && keyed_numbers(&reader, "temps_c", gains->temps_c, GAINS_POINTS) == 0
        && ascending(&reader, "temps_c", gains->temps_c) == 0
        && keyed_numbers(&reader, "supplies_v", gains->supplies_v, GAINS_POINTS) == 0
        && ascending(&reader, "supplies_v", gains->supplies_v) == 0
        && ratio_rows(&reader, "temp_ratio", gains->temp_ratio) == 0
        && ratio_rows(&reader, "supply_ratio", gains->supply_ratio) == 0 && next_line(&reader) == 0) {
        if (strcmp(reader.line, "end") != 0)
            failed(&reader, "\"%s\" where end was expected", reader.line);
        else if (fgets(reader.line, sizeof reader.line, reader.file) != NULL)
            failed(&reader, "text after end");
        else if (gains->vdd <= 0.0)
            failed(&reader, "vdd %g is not positive", gains->vdd);
        else
            result = 0;
    }
    fclose(reader.file);
    return result;
}

static double interpolate(const double *points, const double *ratios, double x)
{
    if (x <= points[0])
        return ratios[0];
    for (unsigned k = 1; k < GAINS_POINTS; k++)
        if (x <= points[k])
            return ratios[k - 1] + (ratios[k] - ratios[k - 1]) * (x - points[k - 1]) / (points[k] - points[k - 1]);
    return ratios[GAINS_POINTS - 1];
}

double gains_supply(const struct gains *gains, unsigned band, double volts)
{
    return interpolate(gains->supplies_v, gains->supply_ratio[band % GAINS_BANDS], volts);
}

double gains_temperature(const struct gains *gains, unsigned band, double celsius)
{
    return interpolate(gains->temps_c, gains->temp_ratio[band % GAINS_BANDS], celsius);
}
