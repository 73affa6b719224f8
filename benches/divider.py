#!/usr/bin/env python3
"""Divider chain bench: prescaler, mcounter and scounter from the input clock to fb."""
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spicerun  # noqa: E402
from measure import MeasureError, average_power, crossings  # noqa: E402
from waves import read_wrdata  # noqa: E402

DIVIDES = range(10, 21)
CHECKED_GHZ = (2.5, 5.0, 7.0)
STEP_GHZ = (8.5, 10.0)
PERIODS = 2
POWER_GHZ = 4.0
POWER_DIVIDE = 16

# input cycles allowed before the first fb edge
START_CYCLES = 6


def codes(divide):
    """Main and swallow codes for N = 2M + S."""
    if divide not in DIVIDES:
        raise ValueError(f"N = {divide} is outside 10 to 20")
    return divide // 2, divide % 2


def deck(header, netlist, divide, ghz, periods, max_step="3p"):
    main, swallow = codes(divide)
    period = 1e-9 / ghz
    stop = (START_CYCLES + periods * divide + 2) * period
    bits = " ".join("vdda" if (main >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    return f"""* divider N={divide} at {ghz} GHz
.include {header}
.include {netlist}
.option method=trap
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

xprescaler clk mc p vdda 0 prescaler
xmcounter p {bits} tc fb vdda 0 mcounter
xscounter p tc {"vdda" if swallow else "0"} mc vdda 0 scounter

* fb long net and the detector's NAND2 input
cfb fb 0 {{10*cwire}}
Nload1 load_out fb vdrive vdrive pmos_lvt l=20n nfin=2
Nload2 load_out fb load_mid 0 nmos_lvt l=20n nfin=2
Nload3 load_mid vdrive 0 0 nmos_lvt l=20n nfin=2
Nload4 load_out vdrive vdrive vdrive pmos_lvt l=20n nfin=2
cload_out load_out 0 {{cwire}}

.control
tran 0.5p {stop:.4g} 0 {max_step}
wrdata waves.txt v(clk) v(p) v(fb) i(vchain)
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


def simulate(corner, divide, ghz):
    folder = corner["dir"] / f"n{divide}_{ghz:g}ghz"

    # A 4 ps step already stops on "timestep too small" at ff, in the model rather than the circuit,
    # so a run that stops that way at 3 ps is run again at 1 ps.
    cpu = 0.0
    for max_step in ("3p", "1p"):
        try:
            _, spent = spicerun.run(deck(corner["header"], corner["netlist"], divide, ghz, PERIODS, max_step),
                                    folder, "divider")
            cpu += spent
            break
        except spicerun.SimulationError as error:
            if max_step == "1p" or "timestep too small" not in str(error).lower():
                raise
            print(f"N={divide} at {ghz} GHz: time step too small at {max_step}, again at 1p", file=sys.stderr)
    time, waves = read_wrdata(folder / "waves.txt", ["clk", "p", "fb", "supply"])
    half = corner["vdd"] / 2
    edges = {name: crossings(time, waves[name], half) for name in ("clk", "p", "fb")}
    return edges, time, -waves["supply"], cpu


def check_case(corner, divide, ghz):
    edges, _, _, cpu = simulate(corner, divide, ghz)
    counts = cycles_per_period(edges["clk"], edges["fb"])
    wrong = divide_errors(counts, divide, PERIODS)
    first = edges["fb"][0] * ghz * 1e9 if len(edges["fb"]) else math.nan
    print(f"N={divide} at {ghz} GHz: periods {counts}, first fb edge after {first:.1f} input cycles, "
          f"{wrong} wrong, {cpu:.1f} s", file=sys.stderr)
    return wrong, cpu


def main():
    corner = spicerun.corner_environment()
    cpu_total = 0.0

    # every N at the checked frequencies
    errors_by_ghz = {}
    for ghz in CHECKED_GHZ:
        errors_by_ghz[ghz] = 0
        for divide in DIVIDES:
            wrong, cpu = check_case(corner, divide, ghz)
            errors_by_ghz[ghz] += wrong
            cpu_total += cpu
    divide_total = sum(errors_by_ghz.values())

    # step upward until some N fails
    for ghz in STEP_GHZ if divide_total == 0 else ():
        errors_by_ghz[ghz] = 0
        for divide in DIVIDES:
            wrong, cpu = check_case(corner, divide, ghz)
            errors_by_ghz[ghz] += wrong
            cpu_total += cpu
            if wrong:
                break
        if errors_by_ghz[ghz]:
            break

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


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
