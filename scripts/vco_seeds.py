"""Frequency and duty of the vco cell at any list of (band, vctrl) points, from a few stepped transients."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402

START_SETTLE = 3
FALLING_SETTLE = 1
VCTRL_SETTLE_S = 0.25e-9
AVERAGE_CYCLES = 1
SPARE_CYCLES = 1
EDGE_S = 10e-12

# An element that is switched off leaves its plate floating on the ring node, and the plate then pumps itself
# through its switch to a level at which its lowest point sits 70 to 90 mV below ground. That takes some hundreds of
# cycles, and until then the ring runs fast (by 0.5% after 16 cycles in band 15 at ss). So a run never switches an
# element off: it begins in its highest band with each off plate preset to its settled level (PLATE_GAIN times
# the ring node's level plus PLATE_OFFSET_V) and steps the bands downward only.
PLATE_GAIN = 0.98
PLATE_OFFSET_V = -0.088

# Lowest band-0 frequency expected at the bottom of the vctrl range at each corner, the step between bands and the
# span of a band over the range. Each point's window is sized from these with the margin below, so a seeded part
# that runs slower still fits. A point that does not fit is caught by window_fits, and its run is then repeated
# once with every window doubled. The bands at ff step by less than 11%, so their upper windows would be too short.
# A run that knows the nominal part's frequencies (the seeds) sizes its windows from them with KNOWN_MARGIN, which
# holds the seeds' spread at ss (8% at band 15).
SLOWEST_GHZ = {"tt": 1.30, "ss": 0.95, "ff": 1.90, "ss_wire2": 0.95}
BAND_RATIO = {"tt": 1.11, "ss": 1.11, "ff": 1.09, "ss_wire2": 1.11}
BAND_SPAN = 1.2
MARGIN = 0.85
FASTEST_OVER_EXPECTED = 1.25
KNOWN_MARGIN = 0.88

# Runs by band, each with its own maximum step (STEPS_PER_CYCLE of the fastest point it may meet), so that the
# slow bands are not stepped at the rate of the fast ones. 60 steps a cycle keep the frequency within 0.1% of a
# 1 ps run. Above TIGHT_ABOVE_PS the ring's runs stop on a time step too small at the V-to-I's nodes (xvco.vpv)
# unless ngspice's truncation error control is tightened from trtol 7 to 3. A run that still stops is repeated
# at each of FALLBACK_STEPS in turn.
BAND_GROUPS = ((0, 5), (6, 10), (11, 15))
STEPS_PER_CYCLE = 60
MAX_STEP_PS = 8.0
MIN_STEP_PS = 1.0
TIGHT_ABOVE_PS = 3.0
TIGHT_TRTOL = 3
FALLBACK_STEPS = ("2p", "1p")


def range_of(vdd):
    return 2 / 7 * vdd, 5 / 7 * vdd


def expected_hz(band, vctrl, vdd, corner):
    """A low estimate of the nominal part's frequency: band 0 at the bottom of the range, BAND_RATIO a band and
    BAND_SPAN over the range. Below the range it falls three times as fast, since the V-to-I bends there."""
    slowest = SLOWEST_GHZ.get(corner, min(SLOWEST_GHZ.values())) * 1e9
    ratio = BAND_RATIO.get(corner, min(BAND_RATIO.values()))
    low, high = range_of(vdd)
    fraction = (vctrl - low) / (high - low)
    if fraction < 0:
        fraction *= 3
    return slowest * ratio ** band * BAND_SPAN ** fraction


def bounds(points, vdd, corner, known=None):
    """{point: (Hz a window must allow for, Hz a step must resolve)}: from the corner's estimate, or around the
    nominal part's known frequency ({point: Hz}) where one is given for the point."""
    result = {}
    for band, vctrl in points:
        if known and (band, vctrl) in known:
            result[(band, vctrl)] = (KNOWN_MARGIN * known[(band, vctrl)], known[(band, vctrl)] / KNOWN_MARGIN)
        else:
            expected = expected_hz(band, vctrl, vdd, corner)
            result[(band, vctrl)] = (MARGIN * expected, FASTEST_OVER_EXPECTED * expected)
    return result


def checked(points):
    """The points as (band, vctrl rounded to 1 uV), each once. A band outside the code range, a vctrl that is
    not a finite number or an empty list raises ValueError."""
    result = []
    for point in points:
        try:
            band, vctrl = point
        except (TypeError, ValueError):
            raise ValueError(f"a point is (band, vctrl), not {point!r}")
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < vco_sweep.BANDS:
            raise ValueError(f"band {band!r} outside 0..{vco_sweep.BANDS - 1}")
        if isinstance(vctrl, bool) or not isinstance(vctrl, (int, float)) or not math.isfinite(vctrl):
            raise ValueError(f"vctrl {vctrl!r} is not a number")
        key = (band, round(float(vctrl), 6))
        if key not in result:
            result.append(key)
    if not result:
        raise ValueError("no points to measure")
    return result


def order(points):
    """Run order: bands from the highest down, the vctrl levels of each band up and down in turn, so that every
    band step switches an element on at the vctrl of the step before and each vctrl step keeps its band."""
    result = []
    for band in sorted({band for band, _ in points}, reverse=True):
        levels = sorted(vctrl for each, vctrl in points if each == band)
        if result and abs(levels[-1] - result[-1][1]) < abs(levels[0] - result[-1][1]):
            levels.reverse()
        result += [(band, vctrl) for vctrl in levels]
    return result


def schedule(points, vdd, corner, stretch=1.0, known=None):
    """(band, vctrl, settle cycles, window s) in run order.

    Switching an element on settles within a cycle, and the bias settles in time rather than in cycles after a
    vctrl step (within 0.02% in 0.25 ns at ss). The first point settles from the ring's kick."""
    points = order(checked(points))
    limits = bounds(points, vdd, corner, known)
    result = []
    previous = None
    for band, vctrl in points:
        slow, fast = limits[(band, vctrl)]
        if previous is None:
            settle = START_SETTLE
        else:
            settle = FALLING_SETTLE
            if vctrl != previous[1]:
                settle = max(settle, math.ceil(VCTRL_SETTLE_S * fast))
        window = stretch * (settle + AVERAGE_CYCLES + SPARE_CYCLES) / slow
        result.append((band, vctrl, settle, window))
        previous = (band, vctrl)
    return result


def groups(points):
    """The points split into runs by BAND_GROUPS, slowest first, leaving out runs with no point."""
    split = [[point for point in points if first <= point[0] <= last] for first, last in BAND_GROUPS]
    return [group for group in split if group]


def max_step_ps(points, vdd, corner, known=None):
    """STEPS_PER_CYCLE of the fastest period the run may meet, within MIN_STEP_PS and MAX_STEP_PS, in 0.1 ps."""
    fastest = max(fast for _, fast in bounds(points, vdd, corner, known).values())
    step = math.floor(1e12 / fastest / STEPS_PER_CYCLE * 10) / 10
    return min(max(step, MIN_STEP_PS), MAX_STEP_PS)


def step_text(picoseconds):
    return f"{picoseconds:g}p"


def step_options(max_step):
    """The truncation error control that a maximum step (text, in ps) needs."""
    picoseconds = float(max_step.rstrip("p"))
    return f".option trtol={TIGHT_TRTOL}" if picoseconds > TIGHT_ABOVE_PS else ""


def steps_for(picoseconds):
    """The group's maximum step and then the fall-backs below it."""
    first = step_text(picoseconds)
    return (first,) + tuple(step for step in FALLBACK_STEPS if float(step.rstrip("p")) < picoseconds)


def pwl(levels, starts):
    """PWL text holding levels[i] from starts[i], with EDGE_S ramps between changes."""
    pairs = [(0.0, levels[0])]
    for level, start, previous in zip(levels[1:], starts[1:], levels):
        if level != previous:
            pairs += [(start, previous), (start + EDGE_S, level)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in pairs) + ")"


ELEMENT_SWITCH = re.compile(r"^N\S*\s+(\S+)\s+band\[(\d+)\]\s+vss\s", re.IGNORECASE)
ELEMENT_CAPACITOR = re.compile(r"^C\S*\s+(ring\d+)\s+(\S+)\s", re.IGNORECASE)


def elements(netlist):
    """{line: (plate, ring node)} of every band element in the vco cell of a netlist's text: the drain of the switch
    that the line drives, and the ring node that the plate's capacitor hangs on."""
    inside, switches, capacitors = False, {}, {}
    for line in netlist.splitlines():
        head = line.strip()
        if re.match(r"^\.subckt\s+vco\s", head, re.IGNORECASE):
            inside = True
        elif inside and re.match(r"^\.ends\b", head, re.IGNORECASE):
            break
        elif inside:
            switch, capacitor = ELEMENT_SWITCH.match(head), ELEMENT_CAPACITOR.match(head)
            if switch:
                switches[int(switch.group(2))] = switch.group(1)
            elif capacitor:
                capacitors[capacitor.group(2)] = capacitor.group(1)
    missing = [line for line in range(vco_sweep.LINES) if capacitors.get(switches.get(line)) is None]
    if missing:
        raise spicerun.SimulationError(f"no switch and capacitor of band line(s) {missing} in the vco cell")
    return {line: (switches[line], capacitors[switches[line]]) for line in range(vco_sweep.LINES)}


def plate_levels(band, layout, vdd):
    """.ic levels of the plates that are off in band, with the ring held at ring0 low, ring1 high and ring2 low."""
    ring = {"ring0": 0.0, "ring1": vdd, "ring2": 0.0}
    result = {}
    for line in range(band):
        plate, node = layout[line]
        result[plate] = PLATE_GAIN * ring[node] + PLATE_OFFSET_V
    return result


# The V-to-I's nodes. A seeded part's operating point can fail to converge at vpv, where the diode-connected mirror
# carries little current at the bottom of the vctrl range; the nominal part's voltages there are a good start.
GUESS_NODES = ("xvco.vpv", "xvco.sv", "xvco.vn")


def deck(env, netlist_path, plan, max_step, latch=False, guess=None, direct=False, layout=None):
    """The stepped run of plan. layout ({line: (plate, ring node)}, from elements) is needed when the first band
    has elements off, so that their plates start at their settled levels."""
    vdd = env["vdd"]
    first = plan[0][0]
    if first and layout is None:
        raise ValueError(f"a run that begins in band {first} needs the elements' plates")
    plates = plate_levels(first, layout, vdd) if first else {}
    half = vdd / 2
    starts = [sum(point[3] for point in plan[:index]) for index in range(len(plan))]
    stop = starts[-1] + plan[-1][3]

    # options and the osc load as in the vco sweep
    lines = [f"* vco, {len(plan)} points in one run",
             f".include {env['header']}",
             f".include {netlist_path}",
             f".include {ROOT / 'spice' / 'clock_stub.sp'}",
             vco_sweep.options(direct),
             step_options(max_step),
             "",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vload vload 0 {vdd}",
             f"Vctl vctrl 0 {pwl([point[1] for point in plan], starts)}"]
    for line in range(vco_sweep.LINES - 1, -1, -1):
        levels = [vco_sweep.band_levels(point[0], vdd)[line] for point in plan]
        lines.append(f"Vband{line} band{line} 0 {pwl(levels, starts)}")

    lines += ["",
              "Xvco vctrl " + " ".join(f"band{k}" for k in range(vco_sweep.LINES - 1, -1, -1)) + " osc vdd vss vco",
              "Xprescaler osc 0 pout vload 0 prescaler",
              "Cpout pout 0 {cwire}",
              "Xoutbuf osc vload clk_out vload 0 outbuf",
              "Xstub clk_out vload 0 clock_stub",
              "Cosc osc 0 {10*cwire}",
              "",
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0"
              + "".join(f" v(xvco.{plate})={volts:.4f}" for plate, volts in plates.items())
              + (" v(xoutbuf.mb)=0" if latch else ""),
              ".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in guess.items()) if guess else "",
              ".save v(osc)",
              "",
              ".control",
              f"tran {max_step} {stop:.6e} 0 {max_step}"]

    # per point: the rise after the settling cycles, the rise AVERAGE_CYCLES later and the fall between, as
    # differences so that late points keep their digits
    for index, (start, (band, vctrl, settle, length)) in enumerate(zip(starts, plan)):
        lines += [f"meas tran tf{index} when v(osc)={half} rise={settle + 1} td={start + EDGE_S:.6e}",
                  f"meas tran tl{index} when v(osc)={half} rise={settle + 1 + AVERAGE_CYCLES} td={start + EDGE_S:.6e}",
                  f"meas tran th{index} when v(osc)={half} fall=1 td=$&tf{index}",
                  f"let wait{index} = tf{index} - {start:.9e}",
                  f"let span{index} = tl{index} - tf{index}",
                  f"let high{index} = th{index} - tf{index}",
                  f'echo "edge {band} {vctrl:.6f} {settle} {length:.6e} $&wait{index} $&span{index} $&high{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


EDGE = re.compile(r"^edge\s+(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def parse(text, plan):
    """{(band, vctrl): (settle cycles, window, wait, span, high)} from a log, times in seconds from the point's
    start. Every point of the plan must be there exactly once, and nothing else."""
    found = {}
    for match in EDGE.finditer(text):
        try:
            key = (int(match.group(1)), round(float(match.group(2)), 6))
            values = (int(match.group(3)),) + tuple(float(value) for value in match.groups()[3:])
        except ValueError:
            raise spicerun.SimulationError(f"unreadable result line {match.group(0)!r}")
        if key in found:
            raise spicerun.SimulationError(f"band {key[0]} at {key[1]} V reported twice")
        found[key] = values
    wanted = [(band, vctrl) for band, vctrl, _, _ in plan]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise spicerun.SimulationError(f"no result for {missing}")
    extra = [key for key in found if key not in wanted]
    if extra:
        raise spicerun.SimulationError(f"results for points not run: {extra}")
    return found


def window_fits(settle, window, wait, span, high):
    """The cycles read lie inside the point's own window, with the settling cycles (less one, which the step
    may cut short) before them."""
    if not all(math.isfinite(value) for value in (window, wait, span, high)):
        return False
    if not (wait > 0 and 0 < high < span and wait + span < window):
        return False
    return wait >= (settle - 1) * span / AVERAGE_CYCLES


def read_points(found):
    """{"freq_hz": {point: Hz}, "duty_pct": {point: %}}; None when some point ran past its window."""
    result = {"freq_hz": {}, "duty_pct": {}}
    for key, (settle, window, wait, span, high) in sorted(found.items()):
        if not window_fits(settle, window, wait, span, high):
            return None
        period = span / AVERAGE_CYCLES
        result["freq_hz"][key] = 1 / period
        result["duty_pct"][key] = high / period * 100
    return result


def measure_points(env, netlist_path, points, folder, name, guess=None, known=None):
    """{"freq_hz": {(band, round(vctrl, 6)): Hz}, "duty_pct": {...}, "cpu_s": s} at every point, on the netlist
    given (merged, or every cell seeded).

    The points run as one stepped transient for each band group, through the vco sweep's ladder of starts
    (vco_sweep.run_starts, from guess, {node: V}, at its second start when there is one). A group begins at
    the start that served the group before it, and a run that stops on a time step too small is repeated at
    each of FALLBACK_STEPS in turn. A group with a point past its window is repeated once with every window
    doubled. known ({point: Hz}, the nominal part's frequencies) sizes the windows and steps of a seeded part's
    run."""
    folder = Path(folder)
    vdd, corner = env["vdd"], env["corner"]
    try:
        layout = elements(Path(netlist_path).read_text())
    except OSError as error:
        raise spicerun.SimulationError(f"cannot read {netlist_path}: {error}")
    result = {"freq_hz": {}, "duty_pct": {}, "cpu_s": 0.0}
    memo = {"start": 0}
    split = groups(checked(points))
    for index, group in enumerate(split):
        run_name = name if len(split) == 1 else f"{name}_{index}"
        step = max_step_ps(group, vdd, corner, known)
        steps = steps_for(step)
        for stretch in (1.0, 2.0):
            plan = schedule(group, vdd, corner, stretch, known)
            text, seconds = vco_sweep.run_starts(
                lambda max_step, latch, start, direct: deck(env, netlist_path, plan, max_step, latch, start,
                                                            direct, layout),
                folder, run_name, guess, steps, memo)
            result["cpu_s"] += seconds
            measured = read_points(parse(text, plan))
            if measured is not None:
                break
            print(f"{folder.name}/{run_name}: a point ran slower than its window, rerun with every window doubled",
                  file=sys.stderr)
        else:
            raise spicerun.SimulationError(f"{folder}/{run_name}: a point still ran slower than its doubled window")
        result["freq_hz"].update(measured["freq_hz"])
        result["duty_pct"].update(measured["duty_pct"])
    return result


def operating_point(env, netlist_path, folder):
    """{node: V} of the V-to-I at band 0 and vctrl 2/7 VDD, on the netlist given."""
    plan = schedule([(0, range_of(env["vdd"])[0])], env["vdd"], env["corner"])
    probes = []
    for index, node in enumerate(GUESS_NODES):
        probes += [f"let node{index} = v({node})[0]", f'echo "node {node} $&node{index}"']

    def text(max_step, latch, start, direct):
        head = deck(env, netlist_path, plan, max_step, latch, None, direct).split(".control")[0]
        head = head.replace(".save v(osc)", ".save " + " ".join(f"v({node})" for node in GUESS_NODES))
        return head + "\n".join([".control", "tran 1p 2p 0 1p"] + probes + [".endc", ".end", ""])

    log, _ = vco_sweep.run_starts(text, folder, "vco_op")
    return parse_nodes(log)


def parse_nodes(log):
    found = dict(re.findall(r"^node\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE))
    missing = [node for node in GUESS_NODES if node not in found]
    if missing:
        raise spicerun.SimulationError(f"no operating point for {missing}")
    try:
        values = {node: float(found[node]) for node in GUESS_NODES}
    except ValueError:
        raise spicerun.SimulationError(f"unreadable operating point {found}")
    if not all(math.isfinite(value) for value in values.values()):
        raise spicerun.SimulationError(f"unreadable operating point {found}")
    return values


def band_edges(env, netlist_path, folder, guess=None, known=None):
    """{"low": {band: GHz at 2/7 VDD}, "high": {band: GHz at 5/7 VDD}, "duty": {"low"/"high": {band: %}},
    "freq_hz": {point: Hz}, "cpu_s": s} for every band, from measure_points."""
    ends = dict(zip(("low", "high"), (round(value, 6) for value in range_of(env["vdd"]))))
    points = [(band, vctrl) for vctrl in ends.values() for band in range(vco_sweep.BANDS)]
    measured = measure_points(env, netlist_path, points, folder, "vco_edges", guess, known)
    result = {"low": {}, "high": {}, "duty": {"low": {}, "high": {}}, "freq_hz": measured["freq_hz"],
              "cpu_s": measured["cpu_s"]}
    for end, vctrl in ends.items():
        for band in range(vco_sweep.BANDS):
            result[end][band] = measured["freq_hz"][(band, vctrl)] / 1e9
            result["duty"][end][band] = measured["duty_pct"][(band, vctrl)]
    return result


def overlaps(edges):
    """(lower, upper, %) for each adjacent pair, lower band first: (top of lower - bottom of upper) / bottom of
    upper, as in the vco bench."""
    try:
        low, high = edges["low"], edges["high"]
    except (KeyError, TypeError):
        raise ValueError("edges need both a low and a high table")
    bands = sorted(low)
    if sorted(high) != bands or len(bands) < 2:
        raise ValueError(f"low and high must name the same two or more bands, not {sorted(low)} and {sorted(high)}")
    for value in list(low.values()) + list(high.values()):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ValueError(f"bad frequency {value!r}")
    return [(lower, upper, (high[lower] - low[upper]) / low[upper] * 100) for lower, upper in zip(bands, bands[1:])]


def worst(pairs):
    """The pair with the least overlap, the lower pair on a tie."""
    if not pairs:
        raise ValueError("no pairs")
    return min(pairs, key=lambda pair: (pair[2], pair[0]))
