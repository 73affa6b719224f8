"""Window monitor on vctrl: trip points, decision time, kickback and the offsets of the mismatch seeds."""
import concurrent.futures
import math
import re
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import mismatch  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import waves  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 4e-9
EDGE = 30e-12
SOURCE_OHM = 200
HI_RATIO = 0.725
LO_RATIO = 0.275
SIDES = ("hi", "lo")

# trip runs: vctrl ramps up across the window and back down, a fixed step a reference cycle
WINDOW = 0.015
RAMP_STEP = 1e-3
HOLD_CYCLES = 10
KICK_CYCLES = 2
MAX_STEP = 40e-12
# a latched output must sit within this fraction of VDD of a rail when it is sampled
RAIL_MARGIN = 0.1
SAMPLE_DELAY = 0.75 * PERIOD

# bisection runs: each step one decision from the operating point, both sides at once
SEARCH_SPAN = 0.024
SEARCH_STEPS = 8
# The bracket is shifted by a third of the last step, so that no step sets vctrl exactly on the nominal tap, where
# a nominal comparator balances and its decision stalls the time step.
SEARCH_SHIFT = SEARCH_SPAN / 2 ** SEARCH_STEPS / 3
SEARCH_EDGE_AT = 0.2e-9
SEARCH_READ_AFTER = 0.8e-9

# The seeded netlist keeps every parallel copy, and its operating point fails at reltol 1e-4 and with a shunt, and
# comes through source stepping at the defaults. The latches start balanced and the first decision sets them.
SEARCH_OPTIONS = "method=gear chgtol=1e-16"
# At these defaults a seeded decision now and then stops with a time step too small (seed 1 at tt, once in 16),
# so the run is tried again at smaller maximum steps.
SEARCH_STEPS_MAX = (MAX_STEP, 15e-12, 5e-12)

# decision runs: each case held at a fixed overdrive past its measured trip, the latch preset the other way
OVERDRIVES = (1e-3, 20e-3)
DECISION_CYCLES = 1
DECISION_STEP = 2e-12


# ramps

def ramp_points(centre, window=WINDOW, step=RAMP_STEP, hold=HOLD_CYCLES, period=PERIOD):
    """PWL of the slow vctrl ramp: hold at centre - window, up to centre + window, down to below the start.

    The way down is shifted by half a step against the way up, so that the two passes sample the trip on
    interleaved grids. Returns the (time, volts) points, the time at which the ramp turns down and the stop time."""
    cycles = int(round(2 * window / step))
    rate = step / period
    start = hold * period
    top = start + cycles * period
    turn = top + period
    bottom = turn + (cycles + 1) * period
    low, high = centre - window, centre + window
    points = [(0.0, low), (start, low), (top, high), (turn, high + step / 2),
              (bottom, high + step / 2 - rate * (cycles + 1) * period)]
    return points, top + period / 2, bottom + period


def falling_edges(time, ref, vdd, start=0.0):
    """Falling crossings of ref at VDD/2 after start."""
    edges = measure.crossings(time, ref, vdd / 2, "fall")
    return edges[edges > start]


def sampled_states(time, output, edges, vdd, delay=None):
    """Output state (0 or 1) held after each falling edge, read delay after it. A sample off the rails is an error."""
    time, output = measure._series(time, output)
    delay = SAMPLE_DELAY if delay is None else delay
    edges = numpy.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no reference edge to sample the output on")
    at = edges + delay
    if at[-1] > time[-1]:
        raise MeasureError("the run stops before the last output sample")
    values = numpy.interp(at, time, output)
    low, high = values < RAIL_MARGIN * vdd, values > (1 - RAIL_MARGIN) * vdd
    if not numpy.all(low | high):
        bad = int(numpy.nonzero(~(low | high))[0][0])
        raise MeasureError(f"output at {values[bad]:.3f} V, off the rails, {delay * 1e9:.2f} ns after the edge at"
                           f" {edges[bad] * 1e9:.3f} ns")
    return high.astype(int)


def trip_from_ramp(levels, states, rising):
    """vctrl at which the output flips over one pass of the ramp: the middle of the two samples either side.

    levels are the vctrl samples of the pass, which must move one way; the states must change exactly once."""
    levels = numpy.asarray(levels, dtype=float)
    states = numpy.asarray(states)
    if levels.size < 2 or levels.size != states.size:
        raise MeasureError("a pass needs two or more samples, each with a state")
    steps = numpy.diff(levels)
    if not (numpy.all(steps > 0) if rising else numpy.all(steps < 0)):
        raise MeasureError(f"vctrl does not move {'up' if rising else 'down'} over the pass")
    changes = numpy.nonzero(numpy.diff(states) != 0)[0]
    if changes.size != 1:
        raise MeasureError(f"the output changed {changes.size} times over the pass, not once")
    index = int(changes[0])
    return float((levels[index] + levels[index + 1]) / 2)


def ramp_trip(time, vctrl, ref, output, vdd, start, turn):
    """Trip point (mean of the up and down passes), and the two passes, from a trip run. The ramp leaves its start
    level at start and turns down at turn."""
    time, vctrl = measure._series(time, vctrl)
    edges = falling_edges(time, ref, vdd)
    edges = edges[edges + SAMPLE_DELAY <= time[-1]]
    states = sampled_states(time, output, edges, vdd)
    levels = numpy.interp(edges, time, vctrl)
    up = (edges > start) & (edges < turn)
    down = edges > turn
    if up.sum() < 2 or down.sum() < 2:
        raise MeasureError("the run has too few edges on one side of the turn")
    rising = trip_from_ramp(levels[up], states[up], True)
    falling = trip_from_ramp(levels[down], states[down], False)
    return {"trip_v": (rising + falling) / 2, "up_v": rising, "down_v": falling}


def half_cycle_charge(time, current, edges, count):
    """Mean and net charge (C) through a held source: over each of the count cycles that start at a falling ref
    edge, the charge of the half cycle after the edge and the net charge of the whole cycle. A positive current is
    the one that flows into the source's positive node."""
    time, current = measure._series(time, current)
    edges = numpy.asarray(edges, dtype=float)
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"{edges.size} edges for {count} cycles")
    halves, nets = [], []
    for start, stop in zip(edges[:count], edges[1:count + 1]):
        middle = (start + stop) / 2
        halves.append(_integral(time, current, start, middle))
        nets.append(_integral(time, current, start, stop))
    return float(numpy.mean(halves)), float(numpy.mean(nets))


def _integral(time, value, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid))


def decision_delay(time, ref, output, vdd, rising):
    """Time from the first falling ref edge to the output's first crossing of VDD/2 in the given direction."""
    time, ref = measure._series(time, ref)
    edges = falling_edges(time, ref, vdd)
    if edges.size == 0:
        raise MeasureError("no falling ref edge")
    crossings = measure.crossings(time, output, vdd / 2, "rise" if rising else "fall")
    after = crossings[crossings > edges[0]]
    if after.size == 0:
        raise MeasureError(f"the output never {'rose' if rising else 'fell'} after the edge at {edges[0]:.4g} s")
    if edges.size > 1 and after[0] > edges[1]:
        raise MeasureError("the output changed only after the second edge")
    return float(after[0] - edges[0])


def trip_from_levels(levels, states):
    """Trip from single decisions at fixed levels, state 1 meaning the level lies above the trip: the middle of the
    highest level read 0 and the lowest read 1. The readings must agree with one trip, and bracket it."""
    levels = numpy.asarray(levels, dtype=float)
    states = numpy.asarray(states)
    if levels.size == 0 or levels.size != states.size:
        raise MeasureError("need one state for each level")
    if not numpy.all(numpy.isin(states, (0, 1))):
        raise MeasureError(f"states must be 0 or 1: {states}")
    below, above = levels[states == 0], levels[states == 1]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"the levels {levels.min():.4f} to {levels.max():.4f} V do not bracket the trip")
    if below.max() >= above.min():
        raise MeasureError(f"read 0 at {below.max():.6f} V but 1 at {above.min():.6f} V")
    return float((below.max() + above.min()) / 2)


SEARCH_LINE = re.compile(r"^search (hi|lo)\b(.*)$", re.MULTILINE)


def search_readings(log, vdd):
    """{side: (levels, states)} from the bisection's echo lines, state 1 meaning vctrl above the trip."""
    found = {side: ([], []) for side in SIDES}
    for side, rest in SEARCH_LINE.findall(log):
        fields = rest.split()
        if len(fields) != 2:
            raise MeasureError(f"search step for {side} without its output (a failed run?): {rest.strip()!r}")
        try:
            level, output = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"unreadable search line for {side}: {rest.strip()!r}") from None
        if not (math.isfinite(level) and math.isfinite(output)):
            raise MeasureError(f"search line for {side} is not finite")
        if RAIL_MARGIN * vdd <= output <= (1 - RAIL_MARGIN) * vdd:
            raise MeasureError(f"{side} output at {output:.3f} V, off the rails, at vctrl {level:.6f} V")
        high = int(output > vdd / 2)
        # vlo is high below its trip
        found[side][0].append(level)
        found[side][1].append(high if side == "hi" else 1 - high)
    for side in SIDES:
        if len(found[side][0]) != SEARCH_STEPS:
            raise MeasureError(f"{len(found[side][0])} search steps for {side}, expected {SEARCH_STEPS}")
    return found


def thresholds(vdd):
    return {"hi": HI_RATIO * vdd, "lo": LO_RATIO * vdd}


def offset_mv(trips, vdd):
    """Each side's trip minus its design threshold, in mV, and the larger magnitude."""
    design = thresholds(vdd)
    if sorted(trips) != sorted(SIDES):
        raise MeasureError(f"trips for {sorted(trips)}, expected {sorted(SIDES)}")
    offsets = {}
    for side in SIDES:
        value = trips[side]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{side} trip is {value!r}")
        offsets[side] = (value - design[side]) * 1e3
    return offsets, max(abs(value) for value in offsets.values())


def vwin_params(trips, vdd, decision_s, kickback_c):
    """The model's "vwin" parameters."""
    for name, value in (("decision_s", decision_s), ("kickback_c", kickback_c), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}")
    offset_mv(trips, vdd)
    if not (0 < decision_s < PERIOD / 2):
        raise MeasureError(f"decision time {decision_s:g} s is not inside half a reference period")
    if not trips["lo"] < trips["hi"]:
        raise MeasureError(f"the lo trip {trips['lo']:.4f} V is not below the hi trip {trips['hi']:.4f} V")
    return {"hi_v": trips["hi"], "lo_v": trips["lo"], "hi_ratio": trips["hi"] / vdd, "lo_ratio": trips["lo"] / vdd,
            "decision_s": decision_s, "kickback_c": kickback_c}


# decks

# reltol tighter than the default: at 1e-3 a decision now and then stops with a time step too small (tt, 40 ps
# maximum step, and at 10 ps as well), and at 1e-4 none did. The shunt, under 1 pA a node, keeps the operating point
# with the latches preset from a singular matrix at a seeded device's thermal node.
def header(env, title, netlist, options="method=gear chgtol=1e-16 reltol=1e-4 rshunt=1e12", ref_delay=PERIOD / 4):
    return [f"* {title}, corner {env['corner']}", f".include {env['header']}", f".include {Path(netlist).resolve()}",
            f".option {options}",
            "vdd vdd 0 {vdd}",
            "* reference from a source through its resistance and the reference buffer",
            f"vref ref_src 0 pulse({{vdd}} 0 {ref_delay:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e}"
            f" {PERIOD:.6e})",
            f"rref ref_src ref_in {SOURCE_OHM}", "cref_in ref_in 0 {10*cwire}",
            "xrefbuf ref_in ref vdd 0 refbuf", "cref ref 0 {10*cwire}"]


def latch_presets(instance, vdd, states=None):
    """.ic values that start both set-reset latches of a cell low (or as states gives, {side: 0 or 1}). Without them
    the operating point rests on each latch's balanced point, which resolves on its own in the first 0.1 ns."""
    values = []
    for side in SIDES:
        high = (states or {}).get(side, 0)
        values += [f"v({instance}.{side}_q)={vdd if high else 0:.6g}", f"v({instance}.{side}_qb)={0 if high else vdd:.6g}"]
    return values


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def trip_deck(env, netlist, vdd):
    """One cell for each side, its vctrl ramped across that side's threshold by an ideal source, whose current
    gives the kickback."""
    lines = header(env, "vwin trip points", netlist)
    design = thresholds(vdd)
    saves, presets = ["v(ref)"], []
    stop = 0.0
    for side in SIDES:
        points, _, end = ramp_points(design[side])
        stop = max(stop, end)
        lines += [f"vc_{side} vc_{side} 0 {pwl(points)}",
                  f"x{side} vc_{side} ref hi_{side} lo_{side} vdd 0 vwin",
                  f"chi_{side} hi_{side} 0 {{cwire}}", f"clo_{side} lo_{side} 0 {{cwire}}"]
        saves += [f"v(vc_{side})", f"v({side}_{side})", f"i(vc_{side})"]
        # the ramp starts below the hi trip (vhi low) and below the lo trip (vlo high)
        presets += latch_presets(f"x{side}", vdd, {"lo": 1})
    lines.append(".ic " + " ".join(presets))
    lines += [".control", f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}", "wrdata trip.dat " + " ".join(saves), ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves


def search_deck(env, netlist, vdd, max_step=MAX_STEP):
    """Bisection of both trips: each step is one decision from the operating point at the middle of the bracket.
    The echo lines give the level and the output read after the decision."""
    lines = header(env, "vwin trip search", netlist, SEARCH_OPTIONS, ref_delay=SEARCH_EDGE_AT)
    design = thresholds(vdd)
    for side in SIDES:
        lines += [f"vc_{side} vc_{side} 0 {design[side]:.6f}",
                  f"x{side} vc_{side} ref hi_{side} lo_{side} vdd 0 vwin",
                  f"chi_{side} hi_{side} 0 {{cwire}}", f"clo_{side} lo_{side} 0 {{cwire}}"]
    stop = SEARCH_EDGE_AT + SEARCH_READ_AFTER
    lines.append(".control")
    for side in SIDES:
        lines += [f"let below_{side} = {design[side] - SEARCH_SPAN + SEARCH_SHIFT:.7f}",
                  f"let above_{side} = {design[side] + SEARCH_SPAN + SEARCH_SHIFT:.7f}"]
    lines.append(f"repeat {SEARCH_STEPS}")
    for side in SIDES:
        lines += [f"  let level_{side} = (below_{side} + above_{side}) / 2",
                  f"  alter vc_{side} dc = $&level_{side}"]
    lines += [f"  tran 1p {stop:.6e} 0 {max_step:.3g}"]
    for side in SIDES:
        out = f"v({side}_{side})"
        # vhi high: above the hi trip; vlo high: below the lo trip
        higher = "level_hi" if side == "hi" else "level_lo"
        lines += [f"  let out_{side} = {out}[length({out}) - 1]",
                  f"  echo search {side} $&level_{side} $&out_{side}"]
        if side == "hi":
            lines += [f"  if out_{side} > {vdd / 2:.6f}", f"    let above_{side} = {higher}", "  else",
                      f"    let below_{side} = {higher}", "  end"]
        else:
            lines += [f"  if out_{side} > {vdd / 2:.6f}", f"    let below_{side} = {higher}", "  else",
                      f"    let above_{side} = {higher}", "  end"]
    lines += ["  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_cases(trips):
    """(name, side, overdrive, rising, vctrl) of every decision case: each side's output driven both ways."""
    cases = []
    for side in SIDES:
        for overdrive in OVERDRIVES:
            for rising in (True, False):
                # vhi rises above its trip, vlo rises below its trip
                sign = 1 if rising == (side == "hi") else -1
                name = f"{side}_{'rise' if rising else 'fall'}_{overdrive * 1e3:g}mv"
                cases.append((name, side, overdrive, rising, trips[side] + sign * overdrive))
    return cases


def decision_deck(env, netlist, trips):
    """A cell for each decision case, its vctrl held and its latch preset to the state it must leave."""
    lines = header(env, "vwin decision time", netlist)
    saves, presets = ["v(ref)"], []
    for name, side, _, rising, volts in decision_cases(trips):
        lines += [f"vc_{name} vc_{name} 0 {volts:.6f}",
                  f"x{name} vc_{name} ref hi_{name} lo_{name} vdd 0 vwin",
                  f"chi_{name} hi_{name} 0 {{cwire}}", f"clo_{name} lo_{name} 0 {{cwire}}"]
        presets += latch_presets(f"x{name}", env["vdd"], {side: int(not rising)})
        saves.append(f"v({side}_{name})")
    stop = PERIOD / 4 + DECISION_CYCLES * PERIOD
    lines.append(".ic " + " ".join(presets))
    lines += [".control", f"tran 1p {stop:.6e} 0 {DECISION_STEP:.3g}", "wrdata decision.dat " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


# runs

def _names(saves):
    return [save.replace("(", "_").replace(")", "").replace(".", "_") for save in saves]


def run_trips(env, netlist, folder, name="trip"):
    """Trip points of both sides on one netlist, the kickback, and the run's CPU seconds."""
    vdd = env["vdd"]
    text, saves = trip_deck(env, netlist, vdd)
    _, cpu = spicerun.run(text, folder, name, thermal_recovery=True)
    time, columns = waves.read_unique(Path(folder) / "trip.dat", _names(saves))
    ref = columns["v_ref"]
    design = thresholds(vdd)
    result = {"cpu_s": cpu}
    for side in SIDES:
        _, turn, _ = ramp_points(design[side])
        result[side] = ramp_trip(time, columns[f"v_vc_{side}"], ref, columns[f"v_{side}_{side}"], vdd,
                                 HOLD_CYCLES * PERIOD, turn)
        # The held cycles before the ramp: the source's current flows out of the cell into it, so charge drawn
        # from vctrl is minus its integral.
        edges = falling_edges(time, ref, vdd)
        held = edges[edges < HOLD_CYCLES * PERIOD]
        half, net = half_cycle_charge(time, columns[f"i_vc_{side}"], held[-(KICK_CYCLES + 1):], KICK_CYCLES)
        result[side]["kick_c"], result[side]["net_c"] = -half, -net
    return result


def run_decisions(env, netlist, folder, trips):
    """Decision time of every case, and the run's CPU seconds."""
    text, saves = decision_deck(env, netlist, trips)
    _, cpu = spicerun.run(text, folder, "decision", thermal_recovery=True)
    time, columns = waves.read_unique(Path(folder) / "decision.dat", _names(saves))
    delays = {}
    for name, side, _, rising, _ in decision_cases(trips):
        delays[name] = decision_delay(time, columns["v_ref"], columns[f"v_{side}_{name}"], env["vdd"], rising)
    return delays, cpu


def nominal(env, folder):
    """The model's "vwin" parameters on the merged netlist, the run details and the CPU seconds."""
    folder = Path(folder)
    env = netlists.nominal(env, folder)
    trips = run_trips(env, env["netlist"], folder / "trip")
    delays, cpu = run_decisions(env, env["netlist"], folder / "decision",
                                {side: trips[side]["trip_v"] for side in SIDES})
    kick = max((trips[side]["kick_c"] for side in SIDES), key=abs)
    params = vwin_params({side: trips[side]["trip_v"] for side in SIDES}, env["vdd"], max(delays.values()), kick)
    return params, {"trips": trips, "delays": delays}, trips["cpu_s"] + cpu


def run_search(env, netlist, folder, name="search"):
    """{side: trip} of both sides by bisection, and the run's CPU seconds."""
    log, cpu = spicerun.run_ladder(SEARCH_STEPS_MAX, lambda step: search_deck(env, netlist, env["vdd"], step), folder,
                                   name, ("timestep too small",),
                                   lambda step: f"again at a {step * 1e12:.0f} ps maximum step")
    readings = search_readings(log, env["vdd"])
    return {side: trip_from_levels(*readings[side]) for side in SIDES}, cpu


def seed_offset(env, seed, folder):
    """Offsets in mV of both sides on the seeded netlist of one fixed seed: {'hi_mv', 'lo_mv', 'worst_mv', 'cpu_s'}."""
    folder = Path(folder) / f"seed{seed:02d}"
    netlist = netlists.seed_netlist(env, seed, folder)
    trips, cpu = run_search(env, netlist, folder)
    offsets, worst = offset_mv(trips, env["vdd"])
    return {"hi_mv": offsets["hi"], "lo_mv": offsets["lo"], "worst_mv": worst, "cpu_s": cpu}


def seed_offsets(env, folder, seeds=mismatch.SEEDS, jobs=2):
    """{seed: seed_offset} for the fixed seeds."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {seed: pool.submit(seed_offset, env, seed, folder) for seed in seeds}
        return {seed: future.result() for seed, future in futures.items()}


def say(text):
    print(text, file=sys.stderr, flush=True)


def main():
    import blocks
    env = blocks.corner_environment()
    folder = env["dir"]
    params, details, cpu = nominal(env, folder / "nominal")
    trips = details["trips"]
    for side in SIDES:
        say(f"{side}: up {trips[side]['up_v'] * 1e3:.2f} mV, down {trips[side]['down_v'] * 1e3:.2f} mV,"
            f" kick {trips[side]['kick_c'] * 1e15:+.4f} fC in the half cycle after the edge,"
            f" net {trips[side]['net_c'] * 1e15:+.5f} fC a cycle")
    for name, delay in details["delays"].items():
        say(f"  {name}: {delay * 1e12:.1f} ps")
    say(f"nominal runs {cpu:.1f} CPU s")
    for key in ("hi_v", "lo_v", "hi_ratio", "lo_ratio"):
        spicerun.figure(key, params[key])
    spicerun.figure("decision_ps", params["decision_s"] * 1e12)
    spicerun.figure("kickback_fc", params["kickback_c"] * 1e15)

    env = netlists.nominal(env, folder / "nominal")
    results = seed_offsets(env, folder / "seeds")
    for seed, row in results.items():
        say(f"  seed {seed}: hi {row['hi_mv']:+.2f} mV, lo {row['lo_mv']:+.2f} mV, CPU {row['cpu_s']:.1f} s")
    for row in results.values():
        spicerun.figure("vwin_offset_mv", row["worst_mv"])
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, OSError, ValueError) as error:
        say(f"vwin bench failed: {error}")
        sys.exit(1)
