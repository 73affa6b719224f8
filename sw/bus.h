/* Register access of one tile's PLL */
#ifndef BUS_H
#define BUS_H

struct bus;

/* A failed access ends the program with exit status 2, because the tile's state is then unknown. */
void bus_write(struct bus *bus, unsigned address, unsigned value);
unsigned bus_read(struct bus *bus, unsigned address);
void bus_wait(struct bus *bus, unsigned cycles);

/* the tile's regulator and die, each reached linearly over ramp_cycles */
void bus_supply(struct bus *bus, double volts, unsigned ramp_cycles);
void bus_temperature(struct bus *bus, double celsius, unsigned ramp_cycles);

/* the ring's frequency moved by a fraction at a fixed control voltage, for out-of-range cases */
void bus_drift(struct bus *bus, double fraction, unsigned ramp_cycles);

/* time of the last read in seconds */
double bus_time(const struct bus *bus);

/* the model at the other end */
struct bus *bus_open(const char *model, const char *params, const char *folder);
int bus_close(struct bus *bus);

#endif
