"""Output buffer and clock-tree stub: duty, delay, edges, power and the glitch-free gate."""
import math
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, average_power, crossings  # noqa: E402
from waves import read_wrdata  # noqa: E402

STUB = ROOT / "spice" / "clock_stub.sp"
SOURCE_EDGE = 20e-12
MAX_STEP = 1e-12

# The AC-coupled stage starts from its DC point and needs about 8 ns to centre on the clock.
SETTLE_TIME = 8e-9
MEASURED_CYCLES = 10

RUNT_FRACTION = 0.4
GATE_PHASES = 8
GATE_WINDOW_CYCLES = 5
GATE_LATENCY_CYCLES = 3


# Waveform measurements

def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    return cycles


def _edges_after(time, value, level, edge, start, count, what):
    found = crossings(time, value, level, edge)
    found = found[found >= start]
    if found.size < count:
        raise MeasureError(f"{what}: {found.size} {edge} edges after {start:g} s, need {count}")
    return found


def duty_cycle(time, value, level, start, cycles):
    """Percent of whole cycles that value spends above level, from the first rise at or after start."""
    cycles = _cycles(cycles)
    rises = _edges_after(time, value, level, "rise", start, cycles + 1, "duty")[:cycles + 1]
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise MeasureError(f"duty: {falls.size} falls inside {cycles} cycles")
    return float(100.0 * numpy.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def _following(first, second, what):
    """For every time in first, the earliest time in second after it."""
    index = numpy.searchsorted(second, first, side="right")
    if numpy.any(index >= second.size):
        raise MeasureError(f"{what}: an edge has no edge after it")
    return second[index] - first


def propagation_delay(time, source, sink, level, start, cycles):
    """Mean of the rise and fall delays from source to sink at level, over cycles edges each.

    Each source edge pairs with the next sink edge, so the delay must be shorter than a period."""
    cycles = _cycles(cycles)
    delays = []
    for edge in ("rise", "fall"):
        first = _edges_after(time, source, level, edge, start, cycles, "delay")[:cycles]
        second = crossings(time, sink, level, edge)
        delays.append(numpy.mean(_following(first, second, "delay")))
    return float(numpy.mean(delays))


def edge_times(time, value, low, high, start, cycles):
    """Mean rise and fall times between the levels low and high, over cycles edges each."""
    cycles = _cycles(cycles)
    if not low < high:
        raise MeasureError(f"edge levels must rise, got {low} and {high}")
    rise_start = _edges_after(time, value, low, "rise", start, cycles, "rise time")[:cycles]
    rise = _following(rise_start, crossings(time, value, high, "rise"), "rise time")
    fall_start = _edges_after(time, value, high, "fall", start, cycles, "fall time")[:cycles]
    fall = _following(fall_start, crossings(time, value, low, "fall"), "fall time")
    return float(numpy.mean(rise)), float(numpy.mean(fall))


def runt_pulses(time, value, level, period, start, stop, fraction=RUNT_FRACTION):
    """Count of high or low times inside [start, stop] shorter than fraction of period, and the shortest.

    The stretches before the first edge and after the last one are cut by the window, so they are not judged."""
    if not (period > 0 and 0 < fraction < 1):
        raise MeasureError(f"bad period {period!r} or fraction {fraction!r}")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    edges = numpy.sort(numpy.concatenate([crossings(time, value, level, "rise"),
                                          crossings(time, value, level, "fall")]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return 0, math.inf
    widths = numpy.diff(edges)
    return int(numpy.count_nonzero(widths < fraction * period)), float(widths.min())


# Decks

def _inverter(name, fins):
    return (f".subckt {name} a y vdd vss\n"
            f"Np y a vdd vdd pmos_lvt l=20n nfin={fins}\n"
            f"Nn y a vss vss nmos_lvt l=20n nfin={fins}\n"
            f".ends\n")


def deck(corner, title, frequency, duty, oe_points, stop, data):
    """A clock through a resistor and two inverters into in, oe from a PWL through the same kind of driver."""
    vdd = corner["vdd"]
    period = 1 / frequency
    width = duty * period - SOURCE_EDGE
    oe_pwl = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in oe_points)
    return f"""* outbuf bench: {title}
.include {corner['header']}
.include {corner['netlist']}
.include {STUB}

{_inverter('drive_small', 2)}
{_inverter('drive_large', 4)}
Vdrive vdd 0 {vdd}
Vbuffer vbuffer 0 {vdd}

* clock into in, on the 10 cwire load of the osc net
Vclock clock 0 pulse(0 {vdd} 0 {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:.6g} {period:.6g})
Rclock clock clock_r 1k
Xclock1 clock_r clock_b vdd 0 drive_small
Xclock2 clock_b in vdd 0 drive_large
Cin in 0 {{10*cwire}}

* output enable
Voe oe_source 0 pwl({oe_pwl})
Roe oe_source oe_r 1k
Xoe1 oe_r oe_b vdd 0 drive_small
Xoe2 oe_b oe vdd 0 drive_small
Coe oe 0 {{cwire}}

Xbuffer in oe out vbuffer 0 outbuf
Xstub out vbuffer 0 clock_stub

.option method=trap
.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}
.control
run
wrdata {data} v(in) v(out) v(xstub.sink) i(vbuffer) v(oe)
.endc
.end
"""


def simulate(corner, name, frequency, duty=0.5, oe_points=None, stop=None):
    period = 1 / frequency
    if stop is None:
        stop = SETTLE_TIME + (MEASURED_CYCLES + 3) * period
    if oe_points is None:
        oe_points = [(0, 1), (stop, 1)]
    data = f"{name}.dat"
    text = deck(corner, name, frequency, duty, oe_points, stop, data)
    _, cpu = spicerun.run(text, corner["dir"], name)
    time, waves = read_wrdata(corner["dir"] / data, ["in", "out", "sink", "current", "oe"])
    waves["current"] = -waves["current"]
    return time, waves, cpu


def gate_schedule(period):
    """oe toggles every GATE_WINDOW_CYCLES, each toggle a sixteenth of a period later in the clock cycle.

    Rising toggles land at phases k/8 and falling ones at k/8 + 1/16, so 16 phases are covered."""
    points = [(0, 0)]
    level = 0
    times = []
    for index in range(2 * GATE_PHASES):
        at = SETTLE_TIME + index * GATE_WINDOW_CYCLES * period + index * period / (2 * GATE_PHASES)
        times.append(at)
        points += [(at, level), (at + SOURCE_EDGE, 1 - level)]
        level = 1 - level
    stop = times[-1] + GATE_WINDOW_CYCLES * period
    return points + [(stop, level)], stop


def gate_follows(time, waves, level, period):
    """Windows after each oe change in which the sink did not follow oe: pulses while oe is low, none while high."""
    oe_edges = numpy.sort(numpy.concatenate([crossings(time, waves["oe"], level, "rise"),
                                             crossings(time, waves["oe"], level, "fall")]))
    if oe_edges.size != 2 * GATE_PHASES:
        raise MeasureError(f"oe made {oe_edges.size} edges, the schedule has {2 * GATE_PHASES}")
    sink_rises = crossings(time, waves["sink"], level, "rise")
    bounds = numpy.append(oe_edges, time[-1])
    misses = 0
    for index, edge in enumerate(oe_edges):
        enabled = numpy.interp(edge + period, time, waves["oe"]) > level
        count = numpy.count_nonzero((sink_rises > edge + GATE_LATENCY_CYCLES * period)
                                    & (sink_rises < bounds[index + 1]))
        if enabled != (count > 0):
            misses += 1
    return misses


def main():
    try:
        environment = netlists.nominal(spicerun.corner_environment())
        if not STUB.is_file():
            raise spicerun.SimulationError(f"no stub netlist {STUB}")
        corner = dict(environment, header=environment["header"].resolve(),
                      netlist=environment["netlist"].resolve())
        vdd = corner["vdd"]
        middle = vdd / 2
        start = SETTLE_TIME
        total_cpu = 0.0

        # duty, delay and edges at 5.0 GHz
        period = 1 / 5.0e9
        time, waves, cpu = simulate(corner, "clock_5g0", 5.0e9)
        total_cpu += cpu
        duty = duty_cycle(time, waves["sink"], middle, start, MEASURED_CYCLES)
        duty_in = duty_cycle(time, waves["in"], middle, start, MEASURED_CYCLES)
        delay = propagation_delay(time, waves["in"], waves["sink"], middle, start, MEASURED_CYCLES)
        rise, fall = edge_times(time, waves["sink"], 0.2 * vdd, 0.8 * vdd, start, MEASURED_CYCLES)
        print(f"5.0 GHz: in {duty_in:.2f} %, sink {duty:.2f} %, delay {delay * 1e12:.1f} ps, "
              f"20-80 rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps", file=sys.stderr)
        spicerun.figure("duty_pct", duty)
        spicerun.figure("delay_ps", delay * 1e12)
        spicerun.figure("edge_2080_ps", max(rise, fall) * 1e12)

        # 2.5 GHz, which also shows the delay is shorter than a 5.0 GHz period
        time, waves, cpu = simulate(corner, "clock_2g5", 2.5e9)
        total_cpu += cpu
        duty_slow = duty_cycle(time, waves["sink"], middle, start, MEASURED_CYCLES)
        delay_slow = propagation_delay(time, waves["in"], waves["sink"], middle, start, MEASURED_CYCLES)
        print(f"2.5 GHz: sink {duty_slow:.2f} %, delay {delay_slow * 1e12:.1f} ps", file=sys.stderr)
        if abs(delay_slow - delay) > period / 4:
            raise MeasureError(f"delay is {delay * 1e12:.1f} ps at 5.0 GHz but {delay_slow * 1e12:.1f} ps "
                               f"at 2.5 GHz, so an edge was paired with the wrong cycle")

        # power at 4.0 GHz over whole cycles
        time, waves, cpu = simulate(corner, "clock_4g0", 4.0e9)
        total_cpu += cpu
        rises = crossings(time, waves["in"], middle, "rise")
        rises = rises[rises >= start]
        if rises.size < MEASURED_CYCLES + 1:
            raise MeasureError(f"4.0 GHz run has {rises.size} cycles after settling")
        power = average_power(time, waves["current"], vdd, rises[0], rises[MEASURED_CYCLES])
        duty_4g = duty_cycle(time, waves["sink"], middle, start, MEASURED_CYCLES)
        print(f"4.0 GHz: sink {duty_4g:.2f} %, power {power * 1e6:.1f} uW", file=sys.stderr)
        spicerun.figure("power_uw_4ghz", power * 1e6)

        # 45 % and 55 % input duty at 5.0 GHz
        for percent in (45, 55):
            time, waves, cpu = simulate(corner, f"clock_in{percent}", 5.0e9, duty=percent / 100)
            total_cpu += cpu
            sink = duty_cycle(time, waves["sink"], middle, start, MEASURED_CYCLES)
            given = duty_cycle(time, waves["in"], middle, start, MEASURED_CYCLES)
            print(f"{percent} % source: in {given:.2f} %, sink {sink:.2f} %", file=sys.stderr)
            spicerun.figure(f"duty_in{percent}_pct", sink)

        # oe toggled at 16 phases of the 5.0 GHz clock
        points, stop = gate_schedule(period)
        time, waves, cpu = simulate(corner, "gate_5g0", 5.0e9, oe_points=points, stop=stop)
        total_cpu += cpu
        first = points[1][0] - period
        runts = 0
        for node in ("out", "sink"):
            count, shortest = runt_pulses(time, waves[node], middle, period, first, stop)
            print(f"gate run: {count} runts at {node}, shortest high or low time {shortest * 1e12:.1f} ps",
                  file=sys.stderr)
            runts += count
        spicerun.figure("runt_pulses", runts)
        misses = gate_follows(time, waves, middle, period)
        print(f"CPU {total_cpu:.1f} s", file=sys.stderr)
        print(f"bench_cpu_s = {bench_cpu():.1f}")
        if misses:
            raise MeasureError(f"the output did not follow oe in {misses} of {2 * GATE_PHASES} windows")
    except (spicerun.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
