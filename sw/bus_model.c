/* Register access on the loop model, through its case file and reply file */
#define _POSIX_C_SOURCE 200809L

#include "bus.h"

#include <errno.h>
#include <fcntl.h>
#include <limits.h>
#include <math.h>
#include <signal.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#define REFERENCE_PERIOD_S 4e-9
#define RESET_CYCLES 5
#define LOG_TAIL_LINES 5

struct bus {
    pid_t model;
    FILE *commands;
    FILE *replies;
    double delay_s;
    double time_s;
    char log_path[PATH_MAX];
};

static void show_log_tail(const struct bus *bus)
{
    char lines[LOG_TAIL_LINES][256];
    char line[256];
    unsigned count = 0;
    FILE *log = fopen(bus->log_path, "r");

    if (log == NULL) {
        fprintf(stderr, "bringup: no model log %s\n", bus->log_path);
        return;
    }
    while (fgets(line, sizeof line, log) != NULL) {
        strcpy(lines[count % LOG_TAIL_LINES], line);
        count++;
    }
    fclose(log);

    fprintf(stderr, "bringup: end of %s:\n", bus->log_path);
    for (unsigned k = count > LOG_TAIL_LINES ? count - LOG_TAIL_LINES : 0; k < count; k++)
        fprintf(stderr, "  %s", lines[k % LOG_TAIL_LINES]);
}

/* The case pipe is closed first, so a model that still runs reads its end and stops. */
static int finish_model(struct bus *bus)
{
    int status = 0;

    if (bus->commands != NULL) {
        fclose(bus->commands);
        bus->commands = NULL;
    }
    if (bus->replies != NULL) {
        fclose(bus->replies);
        bus->replies = NULL;
    }
    if (bus->model > 0) {
        while (waitpid(bus->model, &status, 0) < 0) {
            if (errno != EINTR) {
                perror("bringup: waitpid");
                return -1;
            }
        }
        bus->model = 0;
    }
    if (!WIFEXITED(status))
        return -1;
    return WEXITSTATUS(status);
}

static void link_failed(struct bus *bus, const char *format, ...)
{
    va_list arguments;
    int status;

    fprintf(stderr, "bringup: model link: ");
    va_start(arguments, format);
    vfprintf(stderr, format, arguments);
    va_end(arguments);
    fprintf(stderr, "\n");

    status = finish_model(bus);
    fprintf(stderr, "bringup: the model exited with status %d\n", status);
    show_log_tail(bus);
    exit(2);
}

static void send(struct bus *bus, const char *format, ...)
{
    va_list arguments;
    int written;

    va_start(arguments, format);
    written = vfprintf(bus->commands, format, arguments);
    va_end(arguments);
    if (written < 0 || fflush(bus->commands) != 0)
        link_failed(bus, "cannot send a command (%s), the model has gone", strerror(errno));
    bus->delay_s = 0.0;
}

void bus_wait(struct bus *bus, unsigned cycles)
{
    bus->delay_s += cycles * REFERENCE_PERIOD_S;
}

void bus_write(struct bus *bus, unsigned address, unsigned value)
{
    send(bus, "write %.12g %u %u\n", bus->delay_s, address, value);
}

void bus_supply(struct bus *bus, double volts, unsigned ramp_cycles)
{
    send(bus, "supply %.12g %.9g %.12g\n", bus->delay_s, volts, ramp_cycles * REFERENCE_PERIOD_S);
}

void bus_temperature(struct bus *bus, double celsius, unsigned ramp_cycles)
{
    send(bus, "temp %.12g %.9g %.12g\n", bus->delay_s, celsius, ramp_cycles * REFERENCE_PERIOD_S);
}

void bus_drift(struct bus *bus, double fraction, unsigned ramp_cycles)
{
    send(bus, "drift %.12g %.9g %.12g\n", bus->delay_s, fraction, ramp_cycles * REFERENCE_PERIOD_S);
}

/* R <time> <address> <value>, the whole line */
static int parse_reply(const char *line, unsigned address, double *time_s, unsigned *value)
{
    char *end;
    unsigned long number;

    if (line[0] != 'R' || line[1] != ' ')
        return -1;

    errno = 0;
    *time_s = strtod(line + 2, &end);
    if (errno != 0 || end == line + 2 || *end != ' ' || !isfinite(*time_s) || *time_s < 0.0)
        return -1;

    line = end + 1;
    if (*line < '0' || *line > '9')
        return -1;
    number = strtoul(line, &end, 10);
    if (errno != 0 || *end != ' ' || number != address)
        return -1;

    line = end + 1;
    if (*line < '0' || *line > '9')
        return -1;
    number = strtoul(line, &end, 10);
    if (errno != 0 || strcmp(end, "\n") != 0 || number > 0xffffu)
        return -1;
    *value = (unsigned)number;
    return 0;
}

unsigned bus_read(struct bus *bus, unsigned address)
{
    char line[256];
    double time_s;
    unsigned value;

    send(bus, "read %.12g %u\n", bus->delay_s, address);
    if (fgets(line, sizeof line, bus->replies) == NULL)
        link_failed(bus, "no reply to the read of register %u, the model has gone", address);
    if (parse_reply(line, address, &time_s, &value) != 0) {
        line[strcspn(line, "\n")] = '\0';
        link_failed(bus, "garbled reply to the read of register %u: \"%s\"", address, line);
    }
    if (time_s < bus->time_s)
        link_failed(bus, "reply at %.6g s goes back in time from %.6g s", time_s, bus->time_s);
    bus->time_s = time_s;
    return value;
}

double bus_time(const struct bus *bus)
{
    return bus->time_s;
}

static void run_model(const char *model, const char *params, const char *trace, const char *log_path,
                      int case_fd, int reply_fd)
{
    char params_arg[PATH_MAX + 16], case_arg[64], reply_arg[64], trace_arg[PATH_MAX + 16];
    int log, input;

    log = open(log_path, O_WRONLY | O_CREAT | O_TRUNC, 0644);
    input = open("/dev/null", O_RDONLY);
    if (log < 0 || input < 0 || dup2(input, 0) < 0 || dup2(log, 1) < 0 || dup2(log, 2) < 0)
        _exit(127);

    snprintf(params_arg, sizeof params_arg, "+params=%s", params);
    snprintf(case_arg, sizeof case_arg, "+case=/dev/fd/%d", case_fd);
    snprintf(reply_arg, sizeof reply_arg, "+reply=/dev/fd/%d", reply_fd);
    snprintf(trace_arg, sizeof trace_arg, "+trace=%s", trace);
    execl(model, model, params_arg, case_arg, trace_arg, reply_arg, (char *)NULL);
    fprintf(stderr, "bringup: cannot run %s: %s\n", model, strerror(errno));
    _exit(127);
}

/*
 * The model reads its commands from one pipe and answers reads on another, both handed over as /dev/fd paths.
 * Our own ends are close-on-exec, so the model holds only its own and sees the end of the case file as soon as
 * this program closes it or dies.
 */
struct bus *bus_open(const char *model, const char *params, const char *folder)
{
    char trace[PATH_MAX];
    int case_pipe[2], reply_pipe[2];
    struct bus *bus = calloc(1, sizeof *bus);

    if (bus == NULL)
        return NULL;
    if (snprintf(trace, sizeof trace, "%s/trace.txt", folder) >= (int)sizeof trace
        || snprintf(bus->log_path, sizeof bus->log_path, "%s/model.log", folder) >= (int)sizeof bus->log_path) {
        fprintf(stderr, "bringup: folder name %s is too long\n", folder);
        free(bus);
        return NULL;
    }
    if (access(model, X_OK) != 0) {
        fprintf(stderr, "bringup: no model binary %s (make model-bin)\n", model);
        free(bus);
        return NULL;
    }
    if (access(folder, W_OK) != 0) {
        fprintf(stderr, "bringup: cannot write to folder %s\n", folder);
        free(bus);
        return NULL;
    }
    if (access(params, R_OK) != 0) {
        fprintf(stderr, "bringup: no parameter file %s\n", params);
        free(bus);
        return NULL;
    }

    signal(SIGPIPE, SIG_IGN);
    if (pipe(case_pipe) != 0 || pipe(reply_pipe) != 0) {
        perror("bringup: pipe");
        free(bus);
        return NULL;
    }
    fcntl(case_pipe[1], F_SETFD, FD_CLOEXEC);
    fcntl(reply_pipe[0], F_SETFD, FD_CLOEXEC);

    fflush(NULL);
    bus->model = fork();
    if (bus->model < 0) {
        perror("bringup: fork");
        free(bus);
        return NULL;
    }
    if (bus->model == 0)
        run_model(model, params, trace, bus->log_path, case_pipe[0], reply_pipe[1]);

    close(case_pipe[0]);
    close(reply_pipe[1]);
    bus->commands = fdopen(case_pipe[1], "w");
    bus->replies = fdopen(reply_pipe[0], "r");
    if (bus->commands == NULL || bus->replies == NULL)
        link_failed(bus, "cannot open the pipes: %s", strerror(errno));

    /* Power-on reset, from 0 V on the control node. The logic releases its reset through two flops on the
       reference, so the first access waits RESET_CYCLES more. */
    send(bus, "vctrl 0 0\nreset 0 %.12g\n", RESET_CYCLES * REFERENCE_PERIOD_S);
    bus_wait(bus, RESET_CYCLES);
    return bus;
}

/* stop, then the model's exit status and its log; 0 when it ended cleanly */
int bus_close(struct bus *bus)
{
    char line[256];
    int status, clean = 1;
    FILE *log;

    send(bus, "stop %.12g\n", bus->delay_s);
    status = finish_model(bus);
    if (status != 0)
        fprintf(stderr, "bringup: the model exited with status %d\n", status);

    log = fopen(bus->log_path, "r");
    if (log == NULL) {
        clean = 0;
    } else {
        while (fgets(line, sizeof line, log) != NULL)
            if (strstr(line, "%Error") != NULL || strstr(line, "%Fatal") != NULL)
                clean = 0;
        fclose(log);
    }
    if (status != 0 || !clean) {
        fprintf(stderr, "bringup: the model run did not end cleanly\n");
        show_log_tail(bus);
    }
    free(bus);
    return status == 0 && clean ? 0 : -1;
}
