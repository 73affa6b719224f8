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
WINDOW = 0.010
RAMP_STEP = 1e-3
HOLD_CYCLES = 10
KICK_CYCLES = 2
# At tt a 0.1 ns maximum step gave the 40 ps trips to the digit and the kick within 1%, at 0.6 of the CPU. A run
# that stops goes again at 40 ps.
TRIP_MAX_STEPS = (0.1e-9, 40e-12)
# a latched output must sit within this fraction of VDD of a rail when it is sampled
RAIL_MARGIN = 0.1
SAMPLE_DELAY = 0.75 * PERIOD

# Seeded search: one run a seed, both trips of one cell found by successive approximation, one decision a
# reference cycle. The bracket is shifted by a third of the last step, so that no level falls exactly on a nominal
# tap.
SEARCH_SPAN = 0.024
SEARCH_STEPS = 7
SEARCH_SHIFT = SEARCH_SPAN / 2 ** SEARCH_STEPS / 3
SEARCH_FIRST_EDGE = 1e-9
SEARCH_READ = 0.6e-9
SEARCH_MOVE = (0.7e-9, 1.2e-9)
SEARCH_MOVE_EDGE = 20e-12
# Each comparator's input node is held on its level by a current into it, with vctrl at mid-supply. Between
# decisions the node would take several cycles to follow a new level through the cell's own 100k and 100f, so the
# current has a feedback term in the window below that closes on the node within a fraction of a nanosecond. Outside
# the window the current is fixed by the level alone, and the node sees the cell's own filter.
SEARCH_GAIN = 40
SEARCH_DRIVE = (1.3e-9, 3.7e-9)
SEARCH_DRIVE_EDGE = 50e-12
SEARCH_SETTLED = 50e-6
# A run that stops on a time step too small goes again at a fifth of the maximum step (ff, seed 3, at the last
# decision), and a seed that fails both raises. Each seed's operating point starts from the nominal part's node
# voltages.
SEARCH_MAX_STEPS = (0.2e-9, 40e-12)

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


def search_edges(count=SEARCH_STEPS, first=SEARCH_FIRST_EDGE, period=PERIOD):
    return first + period * numpy.arange(count)


def search_schedule(span=SEARCH_SPAN, count=SEARCH_STEPS, first=SEARCH_FIRST_EDGE, period=PERIOD):
    """PWL points of the level's move rate (V/ns) and of the hold current's feedback enable. After decision k the
    level moves by span / 2^(k+1), and the input node is pulled onto it in the window after that."""
    move, drive = [(0.0, 0.0)], [(0.0, 0.0)]
    width_ns = (SEARCH_MOVE[1] - SEARCH_MOVE[0] - SEARCH_MOVE_EDGE) * 1e9
    for index, edge in enumerate(search_edges(count, first, period)[:-1]):
        rate = span / 2 ** (index + 1) / width_ns
        on, off = edge + SEARCH_MOVE[0], edge + SEARCH_MOVE[1]
        move += [(on, 0.0), (on + SEARCH_MOVE_EDGE, rate), (off - SEARCH_MOVE_EDGE, rate), (off, 0.0)]
        on, off = edge + SEARCH_DRIVE[0], edge + SEARCH_DRIVE[1]
        drive += [(on, 0.0), (on + SEARCH_DRIVE_EDGE, 1.0), (off - SEARCH_DRIVE_EDGE, 1.0), (off, 0.0)]
    return move, drive


def search_trip(time, columns, side, vdd, edges):
    """Trip of one side from a search run: the level and the decision at each edge. The input node must sit on the
    level at every edge."""
    time, level = measure._series(time, columns[f"level_{side}"])
    seen = numpy.interp(edges, time, level)
    held = numpy.interp(edges, time, columns[f"vin_{side}"])
    worst = int(numpy.argmax(numpy.abs(held - seen)))
    if abs(held[worst] - seen[worst]) > SEARCH_SETTLED:
        raise MeasureError(f"{side} input {(held[worst] - seen[worst]) * 1e6:+.1f} uV off its level at the edge at"
                           f" {edges[worst] * 1e9:.3f} ns")
    high = sampled_states(time, columns[f"out_{side}"], edges, vdd, SEARCH_READ)
    # vhi is high above its trip, vlo below
    states = high if side == "hi" else 1 - high
    return trip_from_levels(seen, states)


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

# At the default trtol a decision now and then stops with a time step too small just after the reference edge,
# reported at ref_in. trtol=1 clears it at the default reltol. reltol=1e-4 cleared it too, but its operating point
# failed at ff (-40 C) and on seeded cells.
OPTIONS = "method=gear maxord=2 chgtol=1e-16 trtol=1"


def header(env, title, netlist, options=OPTIONS, ref_delay=PERIOD / 4):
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
    the operating point rests on each latch's balanced point, which resolves on its own in the first 0.1 ns.

    Only the node that starts at VDD is held. A node held at vss leaves its off NMOS at zero bias, and the operating
    point then reports a singular matrix at that device (trip runs at ss and ff, seeded searches at ss)."""
    values = []
    for side in SIDES:
        node = f"{side}_q" if (states or {}).get(side, 0) else f"{side}_qb"
        values.append(f"v({instance}.{node})={vdd:.6g}")
    return values


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def trip_deck(env, netlist, vdd, max_step=TRIP_MAX_STEPS[0]):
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
    lines += [".control", f"tran 1p {stop:.6e} 0 {max_step:.3g}", "wrdata trip.dat " + " ".join(saves), ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves


FILTER_RESISTOR = re.compile(r"^R\S*\s+vctrl\s+vin_(hi|lo)\s+\{([0-9.]+)(meg|[kmunpf]?)\*rspread\}",
                             re.IGNORECASE | re.MULTILINE)
SCALE = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def filter_ohms(netlist_text, rspread):
    """{side: ohms} of the resistor from vctrl to each comparator's input node in the vwin cell."""
    body = re.search(r"^\.subckt vwin .*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError("no vwin subcircuit in the netlist")
    found = {}
    for side, value, unit in FILTER_RESISTOR.findall(body.group(0)):
        if side.lower() in found:
            raise MeasureError(f"two resistors from vctrl to vin_{side.lower()}")
        found[side.lower()] = float(value) * SCALE[unit.lower()] * rspread
    missing = [side for side in SIDES if side not in found]
    if missing:
        raise MeasureError(f"no resistor from vctrl to vin_{missing[0]} in the vwin cell")
    return found


SOLUTION_LINE = re.compile(r"^(\S+)\s+(\S+)\s*$")


def initial_solution(log):
    """{node: volts} of the circuit nodes in the initial transient solution that ngspice prints."""
    head = log.find("Initial Transient Solution")
    if head < 0:
        raise MeasureError("the log has no initial transient solution")
    found = {}
    for line in log[head:].splitlines()[5:]:
        match = SOLUTION_LINE.match(line.strip())
        if not match or "#" in match.group(1):
            break
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable initial solution line {line.strip()!r}") from None
    if not found:
        raise MeasureError("the initial transient solution lists no node")
    return found


def search_deck(env, netlist, vdd, max_step=SEARCH_MAX_STEPS[0], guess=None):
    """Both trips of one cell by successive approximation in one run. A side's level is a capacitor that a current
    source moves after each decision, down after a decision above the trip and up after one below. guess is
    {node: volts} for the operating point."""
    lines = header(env, "vwin seeded trip search", netlist, ref_delay=SEARCH_FIRST_EDGE - EDGE)
    ohms = filter_ohms(Path(netlist).read_text(), env["rspread"])
    move, drive = search_schedule()
    lines += [f"vmove move 0 {pwl(move)}", f"vdrive drive 0 {pwl(drive)}", f"vc vc 0 {vdd / 2:.6g}",
              "xwin vc ref out_hi out_lo vdd 0 vwin", "chi out_hi 0 {cwire}", "clo out_lo 0 {cwire}"]
    design = thresholds(vdd)
    saves, presets = ["v(ref)"], latch_presets("xwin", vdd)
    for side in SIDES:
        # vhi high: above the hi trip, so the level moves down; vlo high: below the lo trip, so it moves up
        sign = "-" if side == "hi" else ""
        node = f"xwin.vin_{side}"
        lines += [f"clevel_{side} level_{side} 0 1p", f"rlevel_{side} level_{side} 0 1e15",
                  f"blevel_{side} 0 level_{side} i = {sign}1e-3 * v(move) * tanh(200 * (v(out_{side}) - {vdd / 2:.6g}))",
                  f"bhold_{side} 0 {node} i = (v(level_{side}) - v(vc) + {SEARCH_GAIN} * v(drive)"
                  f" * (v(level_{side}) - v({node}))) / {ohms[side]:.6g}"]
        presets.append(f"v(level_{side})={design[side] + SEARCH_SHIFT:.7f}")
        saves += [f"v(level_{side})", f"v(out_{side})", f"v({node})"]
    stop = search_edges()[-1] + SEARCH_READ + 0.3e-9
    lines.append(".ic " + " ".join(presets))
    held = {preset.split("=")[0] for preset in presets}
    guessed = [f"v({node})={volts:.6g}" for node, volts in sorted((guess or {}).items()) if f"v({node})" not in held]
    for first in range(0, len(guessed), 8):
        lines.append(".nodeset " + " ".join(guessed[first:first + 8]))
    lines += [".control", f"tran 1p {stop:.6e} 0 {max_step:.3g}", "wrdata search.dat " + " ".join(saves), ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves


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


def run_starts(starts, make, folder, name, describe):
    """(log, saves, CPU seconds of every start, failed starts) of the first start whose deck runs. make(start) gives
    the deck and its saves, and describe(start) names the start. Any failed run moves on to the next start and is
    kept in the list; a failure at the last start raises with all of them."""
    folder = Path(folder)
    failed, cpu = [], 0.0
    for index, start in enumerate(starts):
        text, saves = make(start)
        try:
            log, spent = spicerun.run(text, folder, name, thermal_recovery=True)
        except spicerun.SimulationError as error:
            cpu += run_cpu(folder, name)
            failed.append(f"{describe(start)}: {spicerun.stop_reason(error)}")
            if index == len(starts) - 1:
                raise spicerun.SimulationError(f"every start of {folder / name} failed: " + "; ".join(failed)) from None
            say(f"{failed[-1]}; trying {describe(starts[index + 1])}")
            continue
        return log, saves, cpu + spent, failed


def run_cpu(folder, name):
    """CPU seconds that spicerun wrote beside a run's log, also for a run that failed."""
    try:
        return float((Path(folder) / f"{name}.cpu").read_text())
    except (OSError, ValueError):
        raise MeasureError(f"no CPU time beside {Path(folder) / name}.log") from None


def run_trips(env, netlist, folder, name="trip"):
    """Trip points of both sides on one netlist, the kickback, the CPU seconds and the failed starts."""
    vdd = env["vdd"]
    _, saves, cpu, failed = run_starts(TRIP_MAX_STEPS, lambda step: trip_deck(env, netlist, vdd, step), folder, name,
                                       lambda step: f"trip run at a {step * 1e12:.0f} ps maximum step")
    time, columns = waves.read_unique(Path(folder) / "trip.dat", _names(saves))
    ref = columns["v_ref"]
    design = thresholds(vdd)
    result = {"cpu_s": cpu, "failed_starts": failed}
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
    # The decision runs start from rest, as the search does, so their overdrives are taken from the search's trips.
    # The ramp's trips sat up to 1.1 mV below them (ff, hi), where a 1 mV overdrive set from the ramp never rose.
    search = search_guess(env, folder / "search")
    delays, cpu = run_decisions(env, env["netlist"], folder / "decision", search["trips"])
    kick = max((trips[side]["kick_c"] for side in SIDES), key=abs)
    params = vwin_params({side: trips[side]["trip_v"] for side in SIDES}, env["vdd"], max(delays.values()), kick)
    return params, {"trips": trips, "search": search, "delays": delays}, trips["cpu_s"] + search["cpu_s"] + cpu


def run_search(env, netlist, folder, guess=None, name="search"):
    """Both trips by successive approximation. Returns ({side: trip}, CPU seconds of every start, the failed starts
    and the log of the run that went through)."""
    vdd = env["vdd"]
    log, saves, cpu, failed = run_starts(SEARCH_MAX_STEPS, lambda step: search_deck(env, netlist, vdd, step, guess),
                                         folder, name, lambda step: f"search at a {step * 1e12:.0f} ps maximum step")
    time, columns = waves.read_unique(Path(folder) / "search.dat", _names(saves))
    edges = falling_edges(time, columns["v_ref"], vdd)
    if edges.size != SEARCH_STEPS:
        raise MeasureError(f"{edges.size} falling reference edges in the search, expected {SEARCH_STEPS}")
    trips = {}
    for side in SIDES:
        named = {f"level_{side}": columns[f"v_level_{side}"], f"vin_{side}": columns[f"v_xwin_vin_{side}"],
                 f"out_{side}": columns[f"v_out_{side}"]}
        trips[side] = search_trip(time, named, side, vdd, edges)
    return trips, cpu, failed, log


def search_guess(env, folder):
    """The search on the nominal part in folder: its trips, their offsets in mV, the node voltages from which the
    seeds' operating points start, the CPU seconds and the failed starts."""
    trips, cpu, failed, log = run_search(env, env["netlist"], folder)
    offsets, _ = offset_mv(trips, env["vdd"])
    return {"trips": trips, "offsets_mv": offsets, "guess": initial_solution(log), "cpu_s": cpu,
            "failed_starts": failed}


def seed_offset(env, seed, folder, guess=None):
    """Offsets in mV of both sides on the seeded netlist of one fixed seed: {'hi_mv', 'lo_mv', 'worst_mv', 'cpu_s',
    'failed_starts'}."""
    folder = Path(folder) / f"seed{seed:02d}"
    netlist = netlists.seed_netlist(env, seed, folder)
    trips, cpu, failed, _ = run_search(env, netlist, folder, guess)
    offsets, worst = offset_mv(trips, env["vdd"])
    return {"hi_mv": offsets["hi"], "lo_mv": offsets["lo"], "worst_mv": worst, "cpu_s": cpu,
            "failed_starts": failed}


def seed_offsets(env, folder, seeds=mismatch.SEEDS, jobs=2):
    """{seed: seed_offset} for the fixed seeds, and the nominal search (search_guess)."""
    nominal = search_guess(env, Path(folder) / "nominal")
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {seed: pool.submit(seed_offset, env, seed, folder, nominal["guess"]) for seed in seeds}
        return {seed: future.result() for seed, future in futures.items()}, nominal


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
    results, reference = seed_offsets(env, folder / "seeds")
    say(f"search on the nominal part: hi {reference['offsets_mv']['hi']:+.2f} mV, lo"
        f" {reference['offsets_mv']['lo']:+.2f} mV, CPU {reference['cpu_s']:.1f} s")
    for seed, row in results.items():
        retried = f", after {len(row['failed_starts'])} failed start(s)" if row["failed_starts"] else ""
        say(f"  seed {seed}: hi {row['hi_mv']:+.2f} mV, lo {row['lo_mv']:+.2f} mV, CPU {row['cpu_s']:.1f} s{retried}")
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
