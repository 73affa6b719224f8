#!/usr/bin/env python3
"""Divider chain bench: prescaler, mcounter and scounter from the input clock to fb."""
import concurrent.futures
import math
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, average_power, crossings  # noqa: E402
from waves import read_unique  # noqa: E402

DIVIDES = range(10, 21)
CHECKED_GHZ = (2.5, 5.0, 7.0)
STEP_GHZ = (8.5, 10.0)
PERIODS = 2
POWER_GHZ = 4.0
POWER_DIVIDE = 16
LONG_STEP_GHZ = 3.0
WORKERS = 3
LONG_STEP_MAX = 20e-12

# input cycles allowed before the first fb edge
START_CYCLES = 6


def codes(divide):
    """Main and swallow codes for N = 2M + S."""
    if divide not in DIVIDES:
        raise ValueError(f"N = {divide} is outside 10 to 20")
    return divide // 2, divide % 2


CODE_EDGE = 25e-12
CHANGE_NETS = ("m3", "m2", "m1", "m0", "s")


def deck(header, netlist, divide, ghz, periods, max_step="3p", charge_tolerance=None):
    main, swallow = codes(divide)
    period = 1e-9 / ghz
    stop = (START_CYCLES + periods * divide + 2) * period
    bits = " ".join("vdda" if (main >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    return _chain(header, netlist, f"divider N={divide} at {ghz} GHz", ghz, stop, max_step, charge_tolerance,
                  bits, "vdda" if swallow else "0", [], ["v(clk)", "v(p)", "v(fb)", "i(vchain)"])


def code_levels(divide):
    """Levels of m3, m2, m1, m0 and s for N, 1 for high."""
    main, swallow = codes(divide)
    return [(main >> bit) & 1 for bit in (3, 2, 1, 0)] + [swallow]


def _levels(first, switches):
    """PWL points of m3, m2, m1, m0 and s: first's code from the start, then each (time, divide) of switches
    with a CODE_EDGE ramp on every bit that changes."""
    points = {net: [f"0 {{{level}*vdd}}"] for net, level in zip(CHANGE_NETS, code_levels(first))}
    before = code_levels(first)
    for at, divide in switches:
        after = code_levels(divide)
        for net, old, new in zip(CHANGE_NETS, before, after):
            if old != new:
                points[net] += [f"{at:.6e} {{{old}*vdd}}", f"{at + CODE_EDGE:.6e} {{{new}*vdd}}"]
        before = after
    return {net: " ".join(values) for net, values in points.items()}


def change_deck(header, netlist, first, switches, ghz, stop, max_step="3p"):
    """The chain with its codes from the rails through 200 ohm and two inverters, as the logic drives them.

    The codes start at first and switch at each (time, divide) of switches, or stay at first with none."""
    drivers = ["* code drivers"]
    for net, points in _levels(first, switches).items():
        drivers += [f"vcode_{net} code_{net} 0 pwl({points})",
                    f"rcode_{net} code_{net} code_{net}_r {{200*rspread}}",
                    f"Ncode_{net}1 code_{net}_b code_{net}_r vdrive vdrive pmos_lvt l=20n nfin=2",
                    f"Ncode_{net}2 code_{net}_b code_{net}_r 0 0 nmos_lvt l=20n nfin=2",
                    f"Ncode_{net}3 {net} code_{net}_b vdrive vdrive pmos_lvt l=20n nfin=2",
                    f"Ncode_{net}4 {net} code_{net}_b 0 0 nmos_lvt l=20n nfin=2",
                    f"ccode_{net}_r code_{net}_r 0 {{cwire}}",
                    f"ccode_{net}_b code_{net}_b 0 {{cwire}}",
                    f"ccode_{net} {net} 0 {{cwire}}"]
    codes = " then ".join(str(divide) for divide in [first] + [divide for _, divide in switches])
    when = ", ".join(f"{at * 1e9:.3f}" for at, _ in switches)
    title = f"divider codes {codes} at {ghz} GHz" + (f", switched at {when} ns" if switches else ", held")
    return _chain(header, netlist, title, ghz, stop, max_step, None, "m3 m2 m1 m0", "s", drivers,
                  ["v(clk)", "v(p)", "v(fb)", "i(vchain)"] + [f"v({net})" for net in CHANGE_NETS])


# One run counts every N at one input. Its codes step through DIVIDES, each N held for PERIODS fb periods and the
# next one switched in the middle of the last of them, half a period from both reloads. The switch times are
# counted from the first fb edge, which came 0.3 to 1.8 input cycles after the start from the DC point at ss and
# ff, so even N = 10 keeps each switch more than SWITCH_MARGIN_CYCLES from a reload.
FIRST_FB_CYCLES = 1.0
SWITCH_MARGIN_CYCLES = 2


def step_schedule(ghz, divides=DIVIDES, periods=PERIODS, first_fb=FIRST_FB_CYCLES):
    """[(time, divide)] of each switch after the first N, and the stop time, which leaves the first fb edge
    START_CYCLES input cycles as a single run does."""
    divides = list(divides)
    period = 1e-9 / ghz
    edge = first_fb * period
    switches = []
    for divide, following in zip(divides, divides[1:]):
        switches.append((edge + ((periods - 1) * divide + divide / 2) * period, following))
        edge += periods * divide * period
    return switches, (START_CYCLES + periods * sum(divides) + 2) * period


def stepped_deck(header, netlist, divides, ghz, switches, stop, max_step="3p", charge_tolerance=None):
    """The chain with each code net driven straight from a source, like the rails of a single run, stepping from
    the first of divides through switches."""
    sources = ["* codes"] + [f"vcode_{net} {net} 0 pwl({points})"
                             for net, points in _levels(divides[0], switches).items()]
    codes = " ".join(str(divide) for divide in divides)
    return _chain(header, netlist, f"divider N = {codes} at {ghz} GHz", ghz, stop, max_step, charge_tolerance,
                  "m3 m2 m1 m0", "s", sources, ["v(clk)", "v(p)", "v(fb)", "i(vchain)"])


def stepped_counts(clock_edges, fb_edges, divides, switches, period, periods=PERIODS, margin=SWITCH_MARGIN_CYCLES):
    """Counts of each N of a stepped run, as a single run gives them (N when its periods all count N, else the
    first wrong count, -1 when they did not all close), and whether every switch fell inside the last judged
    period of the N before it, margin input cycles clear of both its fb edges.

    The periods of the first N start at the first fb edge, those of every later N at the first fb edge after its
    switch."""
    divides = list(divides)
    if len(switches) != len(divides) - 1:
        raise MeasureError(f"{len(switches)} switches for {len(divides)} divide values")
    fb_edges = _times(fb_edges, "fb edges")
    every = cycles_per_period(clock_edges, fb_edges)
    counts, placed, first = [], True, 0
    for index, divide in enumerate(divides):
        if index:
            later = numpy.flatnonzero(fb_edges >= switches[index - 1][0])
            first = int(later[0]) if later.size else fb_edges.size
        judged = every[first:first + periods]
        wrong = [count for count in judged if count != divide]
        counts.append(wrong[0] if wrong else divide if len(judged) == periods else -1)
        if index < len(switches):
            last = first + periods - 1
            at = switches[index][0]
            if last + 1 >= fb_edges.size or not (fb_edges[last] + margin * period <= at
                                                  <= fb_edges[last + 1] - margin * period):
                placed = False
    return counts, placed


def _chain(header, netlist, title, ghz, stop, max_step, charge_tolerance, bits, swallow, extra, saved):
    period = 1e-9 / ghz
    options = "method=trap" if charge_tolerance is None else f"method=trap chgtol={charge_tolerance}"
    lines = "\n".join(extra)
    return f"""* {title}
.include {header}
.include {netlist}
.option {options}
* 1 Gohm on every node gives the dynamic TSPC nodes a DC path, so the operating point converges.
* It moves a held node by about 1 mV over the longest clock phase here.
.option rshunt=1e9 noopiter

vdrive vdrive 0 {{vdd}}
vchain vdda 0 {{vdd}}

* clock source and osc buffer stand-in
vsource source 0 pulse(0 {{vdd}} {period / 4:.4g} 15p 15p {period / 2 - 15e-12:.4g} {period:.4g})
rsource source drive_in {{50*rspread}}
Ndrive1 drive_mid drive_in vdrive vdrive pmos_lvt l=20n nfin=3
Ndrive2 drive_mid drive_in 0 0 nmos_lvt l=20n nfin=3
Ndrive3 clk drive_mid vdrive vdrive pmos_lvt l=20n nfin=8
Ndrive4 clk drive_mid 0 0 nmos_lvt l=20n nfin=8
cdrive_in drive_in 0 {{cwire}}
cdrive_mid drive_mid 0 {{cwire}}
cclk clk 0 {{10*cwire}}

{lines}

xprescaler clk mc p vdda 0 prescaler
xmcounter p {bits} tc fb vdda 0 mcounter
xscounter p tc {swallow} mc vdda 0 scounter

* fb long net and the detector's NAND2 input
cfb fb 0 {{10*cwire}}
Nload1 load_out fb vdrive vdrive pmos_lvt l=20n nfin=2
Nload2 load_out fb load_mid 0 nmos_lvt l=20n nfin=2
Nload3 load_mid vdrive 0 0 nmos_lvt l=20n nfin=2
Nload4 load_out vdrive vdrive vdrive pmos_lvt l=20n nfin=2
cload_out load_out 0 {{cwire}}

.control
tran 0.5p {stop:.4g} 0 {max_step}
wrdata waves.txt {" ".join(saved)}
.endc
.end
"""


def _times(edges, what):
    try:
        edges = numpy.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numeric: {error}") from None
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{what} must be a flat, finite, increasing list of times")
    return edges


def cycles_per_period(clock_edges, fb_edges):
    """Input edges in each fb period, counted over (fb[k], fb[k+1]]."""
    clock_edges = _times(clock_edges, "clock edges")
    fb_edges = _times(fb_edges, "fb edges")
    return [int(numpy.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(fb_edges[:-1], fb_edges[1:])]


def divide_errors(counts, divide, periods):
    """Wrong periods among the first ones. An expected period that never came counts as wrong."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods!r}")
    checked = list(counts)[:periods]
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 0 for count in checked):
        raise MeasureError(f"counts must be whole numbers, got {checked}")
    return sum(1 for count in checked if count != divide) + periods - len(checked)


def highest_passing(errors_by_ghz):
    """Highest input frequency up to which every step divided right, 0 when the lowest step fails."""
    if not errors_by_ghz:
        raise MeasureError("no frequency was tested")
    best = 0.0
    for ghz in sorted(errors_by_ghz):
        errors = errors_by_ghz[ghz]
        if errors is None or not isinstance(errors, int) or errors < 0:
            raise MeasureError(f"error count at {ghz} GHz is {errors!r}")
        if errors:
            break
        best = ghz
    return best


def chained_delays(first_edges, middle_edges, last_edges):
    """Delay of each last edge from the first edge that caused it: back to the latest middle edge
    before it, and from there back to the latest first edge before that one."""
    first_edges = _times(first_edges, "first edges")
    middle_edges = _times(middle_edges, "middle edges")
    delays = []
    for edge in _times(last_edges, "last edges"):
        middle = numpy.searchsorted(middle_edges, edge) - 1
        if middle < 0:
            continue
        first = numpy.searchsorted(first_edges, middle_edges[middle]) - 1
        if first >= 0:
            delays.append(float(edge - first_edges[first]))
    return delays


def worst(values):
    """Largest value, for delays."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite values to pick the worst from: {values}")
    return max(values)


def max_steps(ghz):
    """Maximum time steps to try in turn, each after a time step too small at the one before.

    Below LONG_STEP_GHZ the step grows with the period, because between edges the chain only holds its
    nodes. The charge tolerance is tightened with it, which a 10 ps step needs to pass the clock edges."""
    if ghz < LONG_STEP_GHZ:
        step = min(LONG_STEP_MAX, 1e-9 / ghz / 50)
        return [(f"{step * 1e12:.0f}p", 1e-16), ("3p", None), ("1p", None)]
    return [("3p", None), ("1p", None)]


# The operating point can report a singular matrix at a thermal node of mcounter on the way through dynamic
# gmin stepping, which then recovers (every stepped run at tt on the merged chain). A thermal node is not a circuit
# node, so every run passes a singular matrix at thermal nodes from which gmin or source stepping completes the
# operating point, and the transient goes on (before, the first run was thrown away after its whole transient).
# A run with any other singular matrix is repeated once with spice3 gmin stepping in 20 steps.
GMIN_RETRY = (".option rshunt=1e9 noopiter\n", ".option rshunt=1e9 noopiter gminsteps=20\n")


def _run_steps(corner, build, folder, name, what):
    """Runs build(max_step, charge_tolerance) at each step of max_steps until one finishes. Returns its CPU."""
    steps = max_steps(corner["ghz"])
    index, stepped = 0, False
    while True:
        max_step, tolerance = steps[index]
        text = build(max_step, tolerance)
        if stepped:
            if GMIN_RETRY[0] not in text:
                raise spicerun.SimulationError(f"{what}: the deck has no operating-point option line to change")
            text = text.replace(*GMIN_RETRY)
        try:
            _, spent = spicerun.run(text, folder, name, thermal_recovery=True)
            return spent
        except spicerun.SimulationError as error:
            message = str(error).lower()
            if "singular matrix" in message and not stepped:
                print(f"{what}: singular matrix at the operating point, again with spice3 gmin stepping",
                      file=sys.stderr)
                stepped = True
                continue
            if index == len(steps) - 1 or "timestep too small" not in message:
                raise
            print(f"{what}: time step too small at {max_step}, again at {steps[index + 1][0]}", file=sys.stderr)
            index += 1


def _edges(corner, folder, names):
    time, waves = read_unique(folder / "waves.txt", names)
    half = corner["vdd"] / 2
    edges = {name: crossings(time, waves[name], half) for name in ("clk", "p", "fb")}
    return edges, time, waves


def simulate(corner, divide, ghz, folder=None):
    """One case from the DC point. Returns the edges of clk, p and fb, the time, the supply current and CPU s.

    A 4 ps step already stops on "timestep too small" at ff, in the model rather than the circuit,
    so a run that stops that way at 3 ps is run again at 1 ps."""
    folder = Path(folder) if folder else corner["dir"] / f"n{divide}_{ghz:g}ghz"
    cpu = _run_steps(dict(corner, ghz=ghz),
                     lambda step, tolerance: deck(corner["header"], corner["netlist"], divide, ghz, PERIODS,
                                                  step, tolerance),
                     folder, "divider", f"N={divide} at {ghz} GHz")
    edges, time, waves = _edges(corner, folder, ["clk", "p", "fb", "supply"])
    return edges, time, -waves["supply"], cpu


def simulate_change(corner, first, switches, ghz, stop, folder):
    """The chain with its codes driven as the logic drives them, from first through switches ([(time, divide)],
    none to hold first). Returns the edges, the time, the code nets' waves and the CPU s."""
    names = ["clk", "p", "fb", "supply"] + list(CHANGE_NETS)
    cpu = _run_steps(dict(corner, ghz=ghz),
                     lambda step, _: change_deck(corner["header"], corner["netlist"], first, switches, ghz, stop,
                                                 step),
                     Path(folder), "divider", f"N={first} with {len(switches)} code changes at {ghz} GHz")
    edges, time, waves = _edges(corner, Path(folder), names)
    return edges, time, {net: waves[net] for net in CHANGE_NETS}, cpu


def simulate_stepped(corner, ghz, folder, divides=DIVIDES):
    """One run through every N of divides at ghz. Returns the edges, the switches and the CPU s."""
    switches, stop = step_schedule(ghz, divides)
    cpu = _run_steps(dict(corner, ghz=ghz),
                     lambda step, tolerance: stepped_deck(corner["header"], corner["netlist"], list(divides), ghz,
                                                          switches, stop, step, tolerance),
                     Path(folder), "divider", f"N = {divides[0]} to {divides[-1]} at {ghz} GHz")
    edges, _, _ = _edges(corner, Path(folder), ["clk", "p", "fb", "supply"])
    return edges, switches, cpu


def check_case(corner, divide, ghz):
    edges, _, _, cpu = simulate(corner, divide, ghz)
    counts = cycles_per_period(edges["clk"], edges["fb"])
    wrong = divide_errors(counts, divide, PERIODS)
    first = edges["fb"][0] * ghz * 1e9 if len(edges["fb"]) else math.nan
    print(f"N={divide} at {ghz} GHz: periods {counts}, first fb edge after {first:.1f} input cycles, "
          f"{wrong} wrong, {cpu:.1f} s", file=sys.stderr)
    return wrong, cpu


def main():
    corner = netlists.nominal(spicerun.corner_environment())
    cpu_total = 0.0

    # every N at the checked frequencies, then step upward until some N fails
    errors_by_ghz = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for steps in [CHECKED_GHZ] + [[ghz] for ghz in STEP_GHZ]:
            cases = [(ghz, divide) for ghz in steps for divide in DIVIDES]
            for (ghz, _), (wrong, cpu) in zip(cases, pool.map(lambda case: check_case(corner, case[1], case[0]),
                                                               cases)):
                errors_by_ghz[ghz] = errors_by_ghz.get(ghz, 0) + wrong
                cpu_total += cpu
            if any(errors_by_ghz.values()):
                break
    divide_total = sum(errors_by_ghz[ghz] for ghz in CHECKED_GHZ)

    # power and delay at 4.0 GHz, over whole fb periods after the first
    edges, time, current, cpu = simulate(corner, POWER_DIVIDE, POWER_GHZ)
    cpu_total += cpu
    counts = cycles_per_period(edges["clk"], edges["fb"])
    if divide_errors(counts, POWER_DIVIDE, PERIODS):
        raise MeasureError(f"N={POWER_DIVIDE} at {POWER_GHZ} GHz divides wrong: {counts}")
    settled = edges["fb"][1:]
    power = average_power(time, current, corner["vdd"], settled[0], settled[-1])
    delay = worst(chained_delays(edges["clk"], edges["p"], settled))
    print(f"bench CPU {cpu_total:.0f} s at {corner['corner']}", file=sys.stderr)

    spicerun.figure("divide_errors", divide_total)
    spicerun.figure("fmax_ghz", highest_passing(errors_by_ghz))
    spicerun.figure("power_uw_4ghz", power * 1e6)
    spicerun.figure("clk_to_fb_ps", delay * 1e12)
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
