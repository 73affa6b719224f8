"""Band edges and adjacent overlaps of the vco cell on one (seeded) netlist, from a single stepped transient."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402

RISING_SETTLE = 3
FALLING_SETTLE = 2
VCTRL_SETTLE_S = 1.2e-9
AVERAGE_CYCLES = 2
SPARE_CYCLES = 1
EDGE_S = 10e-12

# Lowest band-0 frequency expected at each corner, and the smallest step between bands. Each point's window is
# sized from these with the margin below, so a seeded part that runs slower still fits. A point that does not
# fit is caught by window_fits, and the run is then repeated once with every window doubled.
SLOWEST_GHZ = {"tt": 1.45, "ss": 1.05, "ff": 2.15, "ss_wire2": 1.05}
BAND_RATIO = 1.11
MARGIN = 0.8


def schedule(vdd, corner, stretch=1.0):
    """(band, end, vctrl, settle cycles, window s) in run order.

    The run starts in band 0, where every element is on, goes up through the bands at the low end, steps vctrl
    at band 15 and comes back down at the high end. A step up switches one element off, and its floating plate
    drifts for some tens of cycles (0.03% of the frequency in the first cycles, but 1% in band 15 when every
    element has just been switched off), so the rising steps settle one cycle longer than the falling ones. The
    bias settles in time rather than in cycles after the vctrl step (about 1 ns to 0.1%)."""
    slowest = SLOWEST_GHZ.get(corner, min(SLOWEST_GHZ.values())) * 1e9
    low, high = 2 / 7 * vdd, 5 / 7 * vdd
    top = vco_sweep.BANDS - 1
    plan = [(band, "low", low, RISING_SETTLE) for band in range(vco_sweep.BANDS)]
    plan += [(band, "high", high, FALLING_SETTLE) for band in range(top, -1, -1)]
    result = []
    for band, end, vctrl, settle in plan:
        estimate = MARGIN * slowest * BAND_RATIO ** band
        if (band, end) == (top, "high"):
            settle = max(settle, math.ceil(VCTRL_SETTLE_S * estimate / MARGIN))
        result.append((band, end, vctrl, settle, stretch * (settle + AVERAGE_CYCLES + SPARE_CYCLES) / estimate))
    return result


def pwl(levels, starts):
    """PWL text holding levels[i] from starts[i], with EDGE_S ramps between changes."""
    pairs = [(0.0, levels[0])]
    for level, start, previous in zip(levels[1:], starts[1:], levels):
        if level != previous:
            pairs += [(start, previous), (start + EDGE_S, level)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in pairs) + ")"


# The V-to-I's nodes. A seeded part's operating point can fail to converge at vpv, where the diode-connected mirror
# carries little current at the bottom of the vctrl range; the nominal part's voltages there are a good start.
GUESS_NODES = ("xvco.vpv", "xvco.sv", "xvco.vn")


def deck(env, netlist_path, plan, max_step, latch=False, guess=None, direct=False):
    vdd = env["vdd"]
    half = vdd / 2
    starts = [sum(point[4] for point in plan[:index]) for index in range(len(plan))]
    stop = starts[-1] + plan[-1][4]

    # options and the osc load as in the vco sweep
    lines = [f"* vco band edges, {len(plan)} points in one run",
             f".include {env['header']}",
             f".include {netlist_path}",
             f".include {ROOT / 'spice' / 'clock_stub.sp'}",
             vco_sweep.options(direct),
             "",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vload vload 0 {vdd}",
             f"Vctl vctrl 0 {pwl([point[2] for point in plan], starts)}"]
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
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={vdd}" + (" v(xoutbuf.mb)=0" if latch else ""),
              ".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in guess.items()) if guess else "",
              ".save v(osc)",
              "",
              ".control",
              f"tran {max_step} {stop:.6e} 0 {max_step}"]

    # per point: the rise after the settling cycles, the rise AVERAGE_CYCLES later and the fall between, as
    # differences so that late points keep their digits
    for index, (start, (band, end, _, settle, length)) in enumerate(zip(starts, plan)):
        lines += [f"meas tran tf{index} when v(osc)={half} rise={settle + 1} td={start + EDGE_S:.6e}",
                  f"meas tran tl{index} when v(osc)={half} rise={settle + 1 + AVERAGE_CYCLES} td={start + EDGE_S:.6e}",
                  f"meas tran th{index} when v(osc)={half} fall=1 td=$&tf{index}",
                  f"let wait{index} = tf{index} - {start:.9e}",
                  f"let span{index} = tl{index} - tf{index}",
                  f"let high{index} = th{index} - tf{index}",
                  f'echo "edge {band} {end} {settle} {length:.6e} $&wait{index} $&span{index} $&high{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


EDGE = re.compile(r"^edge\s+(\d+)\s+(low|high)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def parse(text):
    """{(band, end): (settle cycles, window, wait, span, high)} from a log, times in seconds from the point's start.
    Every point must be there exactly once."""
    found = {}
    for match in EDGE.finditer(text):
        key = (int(match.group(1)), match.group(2))
        if key in found:
            raise spicerun.SimulationError(f"band {key[0]} {key[1]} reported twice")
        found[key] = (int(match.group(3)),) + tuple(float(value) for value in match.groups()[3:])
    wanted = [(band, end) for band in range(vco_sweep.BANDS) for end in ("low", "high")]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise spicerun.SimulationError(f"no result for {missing}")
    return found


def window_fits(settle, window, wait, span, high):
    """The averaged cycles lie inside the point's own window, with the settling cycles (less one, which the step
    may cut short) before them."""
    if not (wait > 0 and 0 < high < span and wait + span < window):
        return False
    return wait >= (settle - 1) * span / AVERAGE_CYCLES


def edges_from(found):
    """Frequency (GHz) and duty (%) of every point; None when some point ran past its window."""
    result = {"low": {}, "high": {}, "duty": {"low": {}, "high": {}}}
    for (band, end), (settle, window, wait, span, high) in sorted(found.items()):
        if not window_fits(settle, window, wait, span, high):
            return None
        period = span / AVERAGE_CYCLES
        result[end][band] = 1 / period / 1e9
        result["duty"][end][band] = high / period * 100
    return result


def run(text, folder, name, guess=None):
    """One run through the vco sweep's ladder of starts (vco_sweep.run_starts), from the guess ({node: V}) at its
    second start when there is one. text(max_step, latch, guess, direct) gives the deck."""
    return vco_sweep.run_starts(text, folder, name, guess)


def operating_point(env, netlist_path, folder):
    """{node: V} of the V-to-I at the run's first point (band 0, vctrl at 2/7 VDD), on the netlist given."""
    plan = schedule(env["vdd"], env["corner"])[:1]
    probes = []
    for index, node in enumerate(GUESS_NODES):
        probes += [f"let node{index} = v({node})[0]", f'echo "node {node} $&node{index}"']

    def text(max_step, latch, start, direct):
        head = deck(env, netlist_path, plan, max_step, latch, None, direct).split(".control")[0]
        head = head.replace(".save v(osc)", ".save " + " ".join(f"v({node})" for node in GUESS_NODES))
        return head + "\n".join([".control", "tran 1p 2p 0 1p"] + probes + [".endc", ".end", ""])

    log, _ = run(text, folder, "vco_op")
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


def band_edges(env, netlist_path, folder, guess=None):
    """{"low": {band: GHz at 2/7 VDD}, "high": {band: GHz at 5/7 VDD}, "duty": {"low"/"high": {band: %}},
    "cpu_s": s} for every band, on the netlist given (all cells, seeded or not). guess ({node: V}) is the second
    start in the ladder of starts."""
    folder = Path(folder)
    cpu = 0.0
    for stretch in (1.0, 2.0):
        plan = schedule(env["vdd"], env["corner"], stretch)
        text, seconds = run(lambda max_step, latch, start, direct: deck(env, netlist_path, plan, max_step, latch,
                                                                        start, direct),
                            folder, "vco_edges", guess)
        cpu += seconds
        result = edges_from(parse(text))
        if result is not None:
            result["cpu_s"] = cpu
            return result
        print("vco edges: a point ran slower than its window, rerun with every window doubled", file=sys.stderr)
    raise spicerun.SimulationError(f"{folder}: a point still ran slower than its doubled window")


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
