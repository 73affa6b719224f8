#!/usr/bin/env python3
"""Block measurements on transistors at one corner, written as the parameters of the real-number model."""
import argparse
import concurrent.futures
import json
import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import drift  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402
import outbuf as outbuf_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import pump as pump_bench  # noqa: E402
import spicerun  # noqa: E402
import vpreset  # noqa: E402
import vco_sweep  # noqa: E402
import vwin as vwin_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from waves import read_unique  # noqa: E402

PARTS = ("vco", "pump", "filter", "vforce", "divider", "outbuf", "code_change", "drift", "preset", "vwin")
CORNER_KEYS = ("RSPREAD", "CSPREAD", "CWIRE", "TEMP")

# oscillator
VCO_CHAINS = 3
FIRST_GUESS_GHZ = 0.8

# pump
BIT_CODES = (1, 2, 4, 8, 16)
CHECK_CODE = 31
COMPLIANCE_CODE = 17
COMPLIANCE_POINTS = 15
RAMP_START = 0.2e-6
RAMP_STOP = 4.2e-6
RAMP_STEP = 5e-9
PFD_CYCLES = 3
PFD_WARMUP = 1
# The overlap came out 0.05 ps wider at a 2 ps step than at 1 ps (97.57 against 97.51 ps at ss), at half the CPU.
PFD_STEP = 2e-12
FORCE_CURRENT = 1e-6
FORCE_TIME = 40e-9

# divider
DIVIDES = tuple(range(10, 21))
FAST_HZ = (7e9, 11e9)
LOW_STEP_HZ = 0.1e9
CHANGE_HZ = 4e9
CHANGES = ((15, 16), (16, 15))
CHANGE_AFTER_FB = 2e-9
CHANGE_FB_EDGE = 1
OLD_PERIODS = 2
NEW_PERIODS = 2

# output buffer
OUTBUF_HZ = 5e9


# corner

def corner_environment(environ=None):
    """spicerun's corner plus the passive spread, wire load and temperature, which must all be set."""
    environ = os.environ if environ is None else environ
    env = spicerun.corner_environment()
    missing = [key for key in CORNER_KEYS if not environ.get(f"SIGNOFF_{key}")]
    if missing:
        raise spicerun.SimulationError("not set: " + ", ".join(f"SIGNOFF_{key}" for key in missing))
    for key in CORNER_KEYS:
        env[key.lower()] = float(environ[f"SIGNOFF_{key}"])
    return env


# oscillator

def vco_points(vdd):
    """Control voltages: the tuning range's ends with 30 mV beyond, the three force taps and 0.3 VDD,
    where the V-to-I bends most."""
    points = [2 * vdd / 7 - 0.03, 0.3 * vdd, 0.4 * vdd, 0.5 * vdd, 0.6 * vdd, 5 * vdd / 7 + 0.03]
    return sorted(round(point, 6) for point in points)


def vco_chains(bands=range(vco_sweep.BANDS), chains=VCO_CHAINS):
    """Bands split into chains of neighbours, slowest first, each ascending, so that each chain's stepped run
    takes a maximum step to suit its own bands."""
    bands = list(bands)
    size, extra = divmod(len(bands), chains)
    edges = [index * size + min(index, extra) for index in range(chains + 1)]
    return [bands[first:last] for first, last in zip(edges, edges[1:])]


def run_vco_chain(env, bands, vctrls, folder):
    """{band: [freq_hz at each vctrl]} for a chain of bands, from the stepped runs of vco_seeds.measure_points on
    the nominal part's merged netlist, and the CPU seconds."""
    import netlists
    import vco_seeds

    nominal = netlists.nominal(env, folder)
    points = [(band, vctrl) for band in bands for vctrl in vctrls]
    measured = vco_seeds.measure_points(nominal, nominal["netlist"], points, folder, "vco_chain")
    table = {band: [measured["freq_hz"][(band, round(vctrl, 6))] for vctrl in vctrls] for band in bands}
    return table, measured["cpu_s"]


def vco_table(chains, vctrls):
    """Merge chain results into freq_hz[band][i]. Every band must be there, rising with vctrl."""
    merged = {}
    for table in chains:
        for band, row in table.items():
            if band in merged:
                raise MeasureError(f"band {band} measured twice")
            merged[band] = row
    missing = [band for band in range(vco_sweep.BANDS) if band not in merged]
    if missing:
        raise MeasureError(f"no result for bands {missing}")
    rows = []
    for band in range(vco_sweep.BANDS):
        row = [_finite(value, f"band {band} frequency") for value in merged[band]]
        if len(row) != len(vctrls):
            raise MeasureError(f"band {band} has {len(row)} points for {len(vctrls)} control voltages")
        if any(value <= 0 for value in row) or numpy.any(numpy.diff(row) <= 0):
            raise MeasureError(f"band {band} does not rise with vctrl: {row}")
        rows.append(row)
    return rows


def local_gain(vctrls, row, at):
    """Slope in Hz/V of a band's table at vctrl = at: of the segment that holds it, or across both neighbours
    when it falls on an inner table point."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    row = numpy.asarray(row, dtype=float)
    if vctrls.size != row.size or vctrls.size < 2 or numpy.any(numpy.diff(vctrls) <= 0):
        raise MeasureError("a gain needs an ascending vctrl list of two or more points and one value each")
    if not vctrls[0] <= at <= vctrls[-1]:
        raise MeasureError(f"vctrl {at} lies outside the table")
    on_point = numpy.flatnonzero(numpy.abs(vctrls[1:-1] - at) < 1e-9)
    if on_point.size:
        index = int(on_point[0]) + 1
        return float((row[index + 1] - row[index - 1]) / (vctrls[index + 1] - vctrls[index - 1]))
    index = min(max(int(numpy.searchsorted(vctrls, at)), 1), vctrls.size - 1)
    return float((row[index] - row[index - 1]) / (vctrls[index] - vctrls[index - 1]))


def slowest_input(freq_hz, step=LOW_STEP_HZ):
    """Band 0's lowest frequency rounded down to step, the slowest clock the divider can see."""
    lowest = min(_finite(value, "band 0 frequency") for value in freq_hz[0])
    if lowest <= step:
        raise MeasureError(f"band 0 starts at {lowest} Hz")
    return math.floor(lowest / step + 1e-9) * step


# pump

def held_deck(env):
    """Bits 1, 2, 4, 8, 16 and code 31 at vctrl = VDD/2, up and down apart, on one copy of bias, cp, ugb and vforce
    solved at one operating point a case. Returns the deck and the names it prints.

    One copy a case in a single operating point cost three times the CPU, and every copy of a cell is the same
    here, since nothing is seeded."""
    lines = pump_bench.header(env)
    lines += [".option rshunt=1e12", "vpwr vpwr 0 {vdd}", "vheld vheld 0 {vdd/2}"]
    copy = [line.replace(" vsweep ", " vheld ") for line in pump_bench.pump_copy("h", 0, 0, 0)]
    if not any(line.startswith("vmh vheld ") for line in copy):
        raise MeasureError("the pump copy no longer ties its vctrl through vsweep")
    sources = {line.split()[0]: line.split()[1] for line in copy if line.startswith("v")}
    lines += copy + [".control", "set numdgt=10"]
    names = []
    for code in BIT_CODES + (CHECK_CODE,):
        for sense, (up, down) in (("u", (1, 0)), ("d", (0, 1))):
            levels = {f"vch_{bit}": code >> bit & 1 for bit in range(4, -1, -1)}
            levels.update(vuph=up, vupbh=1 - up, vdnh=down, vdnbh=1 - down)
            if not set(levels) <= set(sources):
                raise MeasureError(f"the pump copy has no sources {sorted(set(levels) - set(sources))}")
            name = f"i{sense}{code}"
            lines += [f"alter {source} dc = {level * env['vdd']:g}" for source, level in levels.items()]
            lines += ["op", f"let {name} = i(vmh)", f"print {name}"]
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def ramp_deck(env):
    """Code 17 up and down on a slow vctrl ramp from 0 to VDD, which stands in for a DC sweep for the reason given
    in the pump bench."""
    vdd = env["vdd"]
    lines = pump_bench.header(env)
    lines += ["* the pump starts from vctrl = 0, where the operating point at -40 C needs a leak on every node",
              ".option rshunt=1e12",
              "vpwr vpwr 0 {vdd}",
              f"vsw vsweep 0 pwl(0 0 {RAMP_START} 0 {RAMP_STOP} {vdd})"]
    saves = ["v(vsweep)"]
    for sense, (up, down) in (("u", (1, 0)), ("d", (0, 1))):
        tag = f"{sense}{COMPLIANCE_CODE}r"
        lines += pump_bench.pump_copy(tag, COMPLIANCE_CODE, up, down)
        saves.append(f"i(vm{tag})")
    step = f"{RAMP_STEP:.3g}"
    lines += [".control", f"tran {step} {RAMP_STOP} 0 {step}", "wrdata pump.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def printed(log, names):
    """{name: value} of the lines 'name = value' that ngspice's print wrote, exactly one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times")
        try:
            values[name] = _finite(float(found[0]), name)
        except ValueError:
            raise MeasureError(f"{name} printed {found[0]!r}") from None
    return values


def code_table(bits):
    """Current of every code 0..31 as the sum of its bit currents. bits maps 1, 2, 4, 8, 16 to amperes."""
    missing = [bit for bit in BIT_CODES if bit not in bits]
    if missing:
        raise MeasureError(f"no current for bits {missing}")
    values = {bit: _finite(bits[bit], f"bit {bit} current") for bit in BIT_CODES}
    if any(value <= 0 for value in values.values()):
        raise MeasureError(f"a bit current is zero or flows the wrong way: {values}")
    return [float(sum(values[bit] for bit in BIT_CODES if code & bit)) for code in range(32)]


def compliance_curve(vctrl, current, points, vdd):
    """Current at each point over the current at VDD/2, both interpolated on a ramp."""
    vctrl = _vector(vctrl, "vctrl")
    current = _vector(current, "current")
    if vctrl.size != current.size:
        raise MeasureError(f"{vctrl.size} vctrl samples but {current.size} current samples")
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise MeasureError("vctrl does not rise over the ramp")
    points = _vector(points, "points")
    if points.min() < vctrl[0] - 1e-9 or points.max() > vctrl[-1] + 1e-9:
        raise MeasureError("a compliance point lies outside the ramp")
    mid = float(numpy.interp(vdd / 2, vctrl, current))
    if not mid > 0:
        raise MeasureError(f"current at VDD/2 is {mid}")
    return [float(value) for value in numpy.interp(points, vctrl, current) / mid]


def both_on(time, up, dn, level, start, stop):
    """Widths of the stretches inside [start, stop] where up and dn are both above level."""
    time, up = measure._series(time, up)
    time, dn = measure._series(time, dn)
    both = numpy.minimum(up, dn)
    rises = measure.crossings(time, both, level, "rise")
    falls = measure.crossings(time, both, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            widths.append(float(later[0] - rise))
    return widths


def reset_width(widths, expected):
    """Mean width of the reset pulses, one a reference cycle."""
    if len(widths) != expected:
        raise MeasureError(f"{len(widths)} reset pulses where {expected} were expected")
    widths = [_finite(value, "reset width") for value in widths]
    if any(value <= 0 for value in widths):
        raise MeasureError(f"reset widths must be positive: {widths}")
    return float(numpy.mean(widths))


def vforce_deck(env):
    """Each tap through its own gate, at zero, +FORCE_CURRENT and -FORCE_CURRENT into vctrl."""
    lines = pump_bench.header(env)
    lines += [".option rshunt=1e12", "vpwr vpwr 0 {vdd}", "von on_source 0 {vdd}", "ron on_source on {200*rspread}",
              "voff off 0 0"]
    saves = []
    for tap in ("mid", "lo", "hi"):
        gates = " ".join("on" if name == tap else "off" for name in ("mid", "lo", "hi"))
        for sign, name in ((0, "zero"), (1, "into"), (-1, "out")):
            node = f"vc_{tap}_{name}"
            lines += [f"xvf_{tap}_{name} {node} {gates} vpwr 0 vforce",
                      f"c_{tap}_{name} {node} 0 {{10*cwire}}",
                      f"i_{tap}_{name} 0 {node} dc {sign * FORCE_CURRENT:.3e}"]
            saves.append(f"v({node})")
    lines += [".control", f"tran 0.1n {FORCE_TIME} 0 0.1n", "wrdata vforce.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def thevenin(zero, into, out, current=FORCE_CURRENT):
    """Open voltage and resistance of a tap from its voltage at zero, +current and -current into it."""
    zero, into, out = (_finite(value, "tap voltage") for value in (zero, into, out))
    resistance = (into - out) / (2 * current)
    if not resistance > 0:
        raise MeasureError(f"tap resistance {resistance} from {into} and {out}")
    return zero, resistance


def worst_resistance(resistances):
    """Highest of the tap resistances, which settles slowest."""
    values = [_finite(value, "tap resistance") for value in resistances]
    if not values:
        raise MeasureError("no tap resistance")
    return max(values)


# filter

FILTER_PARTS = {"R1": ("r1_ohm", "rspread"), "C1": ("c1_f", "cspread"), "C2": ("c2_f", "cspread")}
SCALE = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ELEMENT = re.compile(r"^(R1|C1|C2)\s+(\S+)\s+(\S+)\s+\{([0-9.]+)(meg|[kmunpf]?)\*(rspread|cspread)\}", re.IGNORECASE)


def filter_values(netlist_text, env, vctrl_wire=11):
    """R1, C1 and C2 of the lpf cell at the corner's spread. c2 adds the vctrl net's wire: ten local loads
    in the loop and one in vforce."""
    body = re.search(r"^\.subckt lpf .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasureError("no lpf subcircuit in the netlist")
    found = {}
    for line in body.group(0).splitlines():
        match = ELEMENT.match(line.strip())
        if match:
            name, _, _, value, unit, spread = match.groups()
            key, wanted = FILTER_PARTS[name.upper()]
            if spread.lower() != wanted:
                raise MeasureError(f"{name} scales with {spread}, expected {wanted}")
            found[key] = float(value) * SCALE[unit.lower()] * env[wanted]
    missing = [key for key, _ in FILTER_PARTS.values() if key not in found]
    if missing:
        raise MeasureError(f"lpf netlist has no {missing}")
    found["c2_f"] += vctrl_wire * env["cwire"]
    return found


# divider

def period_count(clock_edges, fb_edges, divide, periods=divider.PERIODS):
    """Input cycles in each of the first fb periods when they all equal divide, else the first wrong value,
    and -1 when fb made too few edges to close them."""
    counts = divider.cycles_per_period(clock_edges, fb_edges)[:periods]
    for count in counts:
        if count != divide:
            return count
    return divide if len(counts) == periods else -1


def highest_divided(tested_hz, counts):
    """The chain's speed limit: the highest tested frequency up to which every N that divided right at the lowest
    tested input still divides right. An N that is wrong at the lowest input too miscounts rather than runs out
    of speed, and the model takes its own counts for it, so it does not pull the limit down. 0 when no N divides
    right at the lowest input."""
    if not tested_hz or sorted(tested_hz) != list(tested_hz) or len(set(tested_hz)) != len(tested_hz):
        raise MeasureError(f"tested frequencies must ascend: {tested_hz}")
    if not counts:
        raise MeasureError("no divide counts")
    for key, row in counts.items():
        if len(row) != len(tested_hz):
            raise MeasureError(f"N = {key} has {len(row)} counts for {len(tested_hz)} frequencies")
    working = {key: row for key, row in counts.items() if row[0] == int(key)}
    best = 0.0
    for index, frequency in enumerate(tested_hz):
        if not working or any(row[index] != int(key) for key, row in working.items()):
            break
        best = frequency
    return best


def miscounts(tested_hz, counts):
    """(N, frequency, count) of every case that did not divide right."""
    return [(int(key), tested_hz[index], value) for key, row in sorted(counts.items(), key=lambda item: int(item[0]))
            for index, value in enumerate(row) if value != int(key)]


def change_counts(clock_edges, fb_edges, change_at, old, new, before=OLD_PERIODS, after=NEW_PERIODS,
                  since=-math.inf, until=math.inf):
    """Counts of the fb periods that start before and after a code change, and the errors among them:
    every period before must count old and every one after must count new. A missing period is an error.
    Only periods that start from since on (the change before) and before until (the next change) are taken."""
    counts = divider.cycles_per_period(clock_edges, fb_edges)
    starts = numpy.asarray(fb_edges, dtype=float)[:len(counts)]
    early = [count for count, start in zip(counts, starts) if since <= start < change_at]
    late = [count for count, start in zip(counts, starts) if change_at <= start < until][:after]
    errors = sum(1 for count in early if count != old) + sum(1 for count in late if count != new)
    errors += max(0, before - len(early)) + (after - len(late))
    return errors, early, late


def change_time(fb_edges, index=CHANGE_FB_EDGE, delay=CHANGE_AFTER_FB):
    """When the codes switch: delay after the fb rising edge of the given index, as the logic launches them
    on the falling reference edge."""
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if fb_edges.size <= index:
        raise MeasureError(f"the held run gave {fb_edges.size} fb edges, the change needs edge {index}")
    return float(fb_edges[index] + delay)


def launch_delay(time, nets, level, after, until=math.inf):
    """Latest crossing of a changing code net after the given time (and before until), measured from it."""
    latest = None
    for name, wave in nets.items():
        edges = numpy.concatenate([measure.crossings(time, wave, level, "rise"),
                                   measure.crossings(time, wave, level, "fall")])
        edges = edges[(edges > after) & (edges < until)]
        if edges.size:
            latest = max(latest or 0.0, float(edges.max()))
    if latest is None:
        raise MeasureError("no code net switched")
    return latest - after


# the parameter file

def check_params(params):
    """Every part there, and no NaN or infinity anywhere."""
    missing = [part for part in PARTS if part not in params]
    if missing:
        raise MeasureError(f"parameters lack {missing}")

    def walk(value, where):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{where}.{key}")
        elif isinstance(value, (list, tuple)):
            for index, item in enumerate(value):
                walk(item, f"{where}[{index}]")
        elif isinstance(value, numbers.Real) and not isinstance(value, bool) and not math.isfinite(value):
            raise MeasureError(f"{where} is {value}")
        elif value is None:
            raise MeasureError(f"{where} is missing")

    walk(params, "params")


def write_params(params, path):
    check_params(params)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1, allow_nan=False) + "\n")


def commit_name(root=ROOT):
    """Short commit of the tree, with +changes when it differs from that commit."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    # the parameter files themselves are left out, so corners written one after another keep a clean stamp
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!model/params"],
                           cwd=root, capture_output=True, text=True)
    if dirty.returncode != 0:
        raise RuntimeError(f"git status failed: {dirty.stderr.strip()}")
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def stamped(params, commit):
    """The parameters with generated_by first."""
    corner = params.get("corner")
    if not corner or not commit:
        raise MeasureError("a stamp needs the corner and the commit")
    return {"generated_by": f"scripts/blocks.py at commit {commit} (schematic, corner {corner})",
            **{key: value for key, value in params.items() if key != "generated_by"}}


# helpers

def _finite(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def _vector(values, what):
    if values is None:
        raise MeasureError(f"missing {what}")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{what} must be a non-empty finite list")
    return array


def _columns(path, saves):
    time, columns = read_unique(path, [re.sub(r"\W", "_", name) for name in saves])
    return time, [columns[re.sub(r"\W", "_", name)] for name in saves]


# runs, each one ngspice process

def run_pump(env, folder):
    vdd = env["vdd"]
    text, names = held_deck(env)
    log, cpu = spicerun.run(text, folder, "held")
    held = printed(log, names)
    up = {code: -held[f"iu{code}"] for code in BIT_CODES + (CHECK_CODE,)}
    down = {code: held[f"id{code}"] for code in BIT_CODES + (CHECK_CODE,)}

    text, saves = ramp_deck(env)
    _, spent = spicerun.run(text, folder, "pump")
    cpu += spent
    time, columns = _columns(folder / "pump.txt", saves)
    by_name = dict(zip(saves, columns))
    ramp = time >= RAMP_START
    points = numpy.linspace(0.0, vdd, COMPLIANCE_POINTS)
    vctrl = by_name["v(vsweep)"][ramp]
    result = {
        "code_up_a": code_table(up), "code_dn_a": code_table(down),
        "code_rule": "codes from the sum of the bit currents 1, 2, 4, 8 and 16, each measured at VDD/2",
        "code31_measured_up_a": up[CHECK_CODE], "code31_measured_dn_a": down[CHECK_CODE],
        "compliance_code": COMPLIANCE_CODE,
        "compliance_v": [float(point) for point in points],
        "compliance_up": compliance_curve(vctrl, -by_name[f"i(vmu{COMPLIANCE_CODE}r)"][ramp], points, vdd),
        "compliance_dn": compliance_curve(vctrl, by_name[f"i(vmd{COMPLIANCE_CODE}r)"][ramp], points, vdd),
        "compliance_run": f"vctrl ramp 0 to VDD over {(RAMP_STOP - RAMP_START) * 1e6:.0f} us",
    }
    return result, cpu


def run_reset(env, folder):
    cycles = PFD_CYCLES
    corner = dict(env, dir=folder)
    text = pfd_bench.deck(corner, pfd_bench.ref_edges(cycles), cycles, ["v(up)", "v(dn)"], "reset.dat", PFD_STEP)
    _, cpu = spicerun.run(text, folder, "reset")
    time, columns = _columns(folder / "reset.dat", ["v(up)", "v(dn)"])
    start = PFD_WARMUP * pfd_bench.PERIOD
    widths = both_on(time, columns[0], columns[1], env["vdd"] / 2, start, cycles * pfd_bench.PERIOD)
    return {"reset_s": reset_width(widths, cycles - PFD_WARMUP)}, cpu


def run_vforce(env, folder):
    text, saves = vforce_deck(env)
    _, cpu = spicerun.run(text, folder, "vforce")
    _, columns = _columns(folder / "vforce.txt", saves)
    result, resistances = {}, {}
    for index, tap in enumerate(("mid", "lo", "hi")):
        zero, into, out = (float(column[-1]) for column in columns[3 * index:3 * index + 3])
        result[f"{tap}_v"], resistances[tap] = thevenin(zero, into, out)
        result[f"r_{tap}_ohm"] = resistances[tap]
    result["r_ohm"] = worst_resistance(resistances.values())
    result["r_rule"] = "highest of the three taps, each through its own gate"
    return result, cpu


def run_divide(env, folder, divide, frequency):
    ghz = frequency / 1e9
    edges, _, _, cpu = divider.simulate(env, divide, ghz, folder / f"n{divide}_{ghz:g}ghz")
    return period_count(edges["clk"], edges["fb"], divide), cpu


def run_stepped(env, folder, frequency):
    """({N: count}, placed, CPU s) of one run through every N at this input (see divider.step_schedule)."""
    ghz = frequency / 1e9
    edges, switches, cpu = divider.simulate_stepped(env, ghz, folder / f"stepped_{ghz:g}ghz", DIVIDES)
    counts, placed = divider.stepped_counts(edges["clk"], edges["fb"], DIVIDES, switches, 1 / frequency)
    return dict(zip(DIVIDES, counts)), placed, cpu


def change_sequence(changes):
    """The codes in the order that a chain of changes visits them: (15, 16), (16, 15) gives 15, 16, 15."""
    codes = [changes[0][0]]
    for old, new in changes:
        if old != codes[-1]:
            raise MeasureError(f"the change {old} to {new} does not start from {codes[-1]}")
        codes.append(new)
    return codes


def change_switches(first, codes, period):
    """Switch times of a chain of changes through codes: the first one given, each later one CHANGE_FB_EDGE
    periods of its own code after the reload that loads it, which comes one period of the code before after the
    switch before (counts taken to be right)."""
    switches = [first]
    for before, code in zip(codes, codes[1:-1]):
        switches.append(switches[-1] + (before + CHANGE_FB_EDGE * code) * period)
    return switches


def run_changes(env, folder, changes=CHANGES):
    """{"old_to_new": result} of every change and the CPU s. A held run at the first code finds the fb edges, then
    one deck makes the changes in turn, each CHANGE_AFTER_FB after an fb edge. Both runs are the same circuit up to
    the first switch, so the fb edges agree there, and each later switch follows the edge that right counts put
    it on."""
    ghz = CHANGE_HZ / 1e9
    period = 1 / CHANGE_HZ
    codes = change_sequence(changes)
    held_stop = (divider.START_CYCLES + CHANGE_FB_EDGE * codes[0] + 2) * period
    edges, _, _, cpu = divider.simulate_change(env, codes[0], [], ghz, held_stop, folder / "held")
    switches = change_switches(change_time(edges["fb"]), codes, period)
    stop = switches[-1] + (codes[-2] + NEW_PERIODS * codes[-1] + 2) * period
    edges, time, nets, spent = divider.simulate_change(env, codes[0], list(zip(switches, codes[1:])), ghz, stop,
                                                       folder / "changes")
    cpu += spent
    results = {}
    bounds = [-math.inf] + switches + [math.inf]
    for index, (old, new) in enumerate(changes):
        since, at, until = bounds[index], bounds[index + 1], bounds[index + 2]
        errors, early, late = change_counts(edges["clk"], edges["fb"], at, old, new, since=since, until=until)
        before = [edge for edge in edges["fb"] if edge < at]
        results[f"{old}_to_{new}"] = {
            "errors": errors, "counts_before": early, "counts_after": late,
            "change_after_fb_s": at - float(before[-1]) if before else math.nan,
            "codes_settled_s": launch_delay(time, nets, env["vdd"] / 2, at, until)}
    return results, cpu


def run_outbuf(env, folder):
    corner = dict(env, dir=folder, header=Path(env["header"]).resolve(), netlist=Path(env["netlist"]).resolve())
    time, waves, cpu = outbuf_bench.simulate(corner, "outbuf_5g0", OUTBUF_HZ)
    start, cycles = outbuf_bench.SETTLE_TIME, outbuf_bench.MEASURED_CYCLES
    vdd = env["vdd"]
    duty = outbuf_bench.duty_cycle(time, waves["sink"], vdd / 2, start, cycles)
    rises = measure.crossings(time, waves["in"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"buffer run has {rises.size} input cycles after settling, need {cycles + 1}")
    power = measure.average_power(time, waves["current"], vdd, rises[0], rises[cycles])
    return {"frequency_hz": OUTBUF_HZ, "duty_pct": duty, "power_w": power,
            "load": "clock-tree stub with its four sink inverters"}, cpu


def run_preset(env, folder):
    return vpreset.measure_preset(env, folder)


def run_drift(env, folder):
    return drift.measure(env, folder, jobs=1)


def run_vwin(env, folder):
    params, _, cpu = vwin_bench.nominal(env, folder)
    return params, cpu


# all parts

def measure_all(env, folder, workers=3):
    """Every block at the corner of env, run in a pool of workers ngspice processes. Returns the parameters
    and writes them to folder/params.json."""
    folder = Path(folder)
    env = netlists.nominal(env, folder)
    vdd = env["vdd"]
    vctrls = vco_points(vdd)
    cpu = {part: 0.0 for part in ("vco", "pump", "divider", "code_change", "outbuf", "drift", "preset", "vwin")}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # longest first: the oscillator chains, then the runs that need nothing else
        # one folder a chain, because every run rewrites its folder's .spiceinit
        vco_jobs = [pool.submit(run_vco_chain, env, chain, vctrls, folder / "vco" / f"chain{index}")
                    for index, chain in enumerate(vco_chains())]
        pump_job = pool.submit(run_pump, env, folder / "pump")
        reset_job = pool.submit(run_reset, env, folder / "reset")
        vforce_job = pool.submit(run_vforce, env, folder / "vforce")
        change_job = pool.submit(run_changes, env, folder / "code_change")
        stepped_jobs = {frequency: pool.submit(run_stepped, env, folder / "divider", frequency)
                        for frequency in FAST_HZ}
        outbuf_job = pool.submit(run_outbuf, env, folder / "outbuf")
        drift_job = pool.submit(run_drift, env, folder / "drift")
        preset_job = pool.submit(run_preset, env, folder / "vpreset")
        vwin_job = pool.submit(run_vwin, env, folder / "vwin")

        # the divider's slowest input comes from band 0
        chains = []
        for job in vco_jobs:
            table, spent = job.result()
            chains.append(table)
            cpu["vco"] += spent
        freq_hz = vco_table(chains, vctrls)
        slowest = slowest_input(freq_hz)
        stepped_jobs[slowest] = pool.submit(run_stepped, env, folder / "divider", slowest)

        pump, spent = pump_job.result()
        cpu["pump"] += spent
        reset, spent = reset_job.result()
        cpu["pump"] += spent
        pump.update(reset)
        vforce, spent = vforce_job.result()
        cpu["pump"] += spent

        # A stepped run stands for the single runs of its input only when every N counted right and every
        # switch fell where it was meant to. Otherwise each N runs alone from the DC point, as it always did,
        # so that a miscounting chain gives its own counts.
        tested = [slowest] + list(FAST_HZ)
        found, single = {}, {}
        for frequency in tested:
            by_divide, placed, spent = stepped_jobs[frequency].result()
            cpu["divider"] += spent
            if placed and all(by_divide[divide] == divide for divide in DIVIDES):
                found[frequency] = by_divide
                continue
            print(f"divider at {frequency / 1e9:g} GHz: the stepped run gave {by_divide}"
                  f"{'' if placed else ' with a switch off its period'}, so every N runs alone", file=sys.stderr)
            single[frequency] = {divide: pool.submit(run_divide, env, folder / "divider", divide, frequency)
                                 for divide in DIVIDES}
        for frequency, jobs in single.items():
            found[frequency] = {}
            for divide, job in jobs.items():
                found[frequency][divide], spent = job.result()
                cpu["divider"] += spent
        counts = {str(divide): [found[frequency][divide] for frequency in tested] for divide in DIVIDES}

        code_change = {"input_hz": CHANGE_HZ, "change_after_fb_s": CHANGE_AFTER_FB,
                       "drive": "codes from the rails through 200 ohm and two inverters"}
        changes, spent = change_job.result()
        code_change.update(changes)
        cpu["code_change"] += spent
        code_change["errors"] = sum(code_change[f"{old}_to_{new}"]["errors"] for old, new in CHANGES)

        outbuf, spent = outbuf_job.result()
        cpu["outbuf"] += spent
        ring_drift, spent = drift_job.result()
        cpu["drift"] += spent
        preset, spent = preset_job.result()
        cpu["preset"] += spent
        window, spent = vwin_job.result()
        cpu["vwin"] += spent

    netlist_text = Path(env["netlist"]).read_text()
    params = {
        "corner": env["corner"], "vdd": vdd, "temp": env["temp"], "rspread": env["rspread"],
        "cspread": env["cspread"], "cwire": env["cwire"],
        "vco": {"vctrl_v": vctrls, "freq_hz": freq_hz},
        "pump": pump,
        "filter": filter_values(netlist_text, env),
        "vforce": vforce,
        "divider": {"tested_hz": tested, "counts": counts, "fmax_hz": highest_divided(tested, counts),
                    "periods_judged": divider.PERIODS},
        "outbuf": outbuf,
        "code_change": code_change,
        "drift": ring_drift,
        "preset": preset,
        "vwin": window,
        "cpu_s": {part: round(value, 1) for part, value in cpu.items()},
    }
    for part, value in cpu.items():
        print(f"{part}: {value:.1f} CPU s", file=sys.stderr)
    write_params(params, folder / "params.json")
    return params


def publish(source, target, commit=None):
    """Copy a run's params.json to the model's parameter file, stamped with its generator and commit."""
    params = json.loads(Path(source).read_text())
    params = stamped(params, commit or commit_name())
    write_params(params, target)
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run the blocks bench at CORNER through scripts/run_local.py")
    parser.add_argument("--write-params", action="store_true",
                        help="then copy build/run/blocks/CORNER/params.json to model/params/CORNER.json")
    parser.add_argument("--no-run", action="store_true", help="with --write-params, copy the last run only")
    arguments = parser.parse_args()
    if not arguments.corner:
        if arguments.write_params or arguments.no_run:
            parser.error("--write-params and --no-run need --corner")
        env = corner_environment()
        measure_all(env, env["dir"])
        return

    corner = arguments.corner
    if arguments.no_run and not arguments.write_params:
        parser.error("--no-run only makes sense with --write-params")
    if not arguments.no_run:
        status = subprocess.call([sys.executable, str(ROOT / "scripts/run_local.py"), "blocks", corner], cwd=ROOT)
        if status:
            sys.exit(status)
    if arguments.write_params:
        publish(ROOT / "build/run/blocks" / corner / "params.json", ROOT / "model/params" / f"{corner}.json")
        print(f"wrote model/params/{corner}.json", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, RuntimeError, OSError, ValueError) as error:
        print(f"blocks failed: {error}", file=sys.stderr)
        sys.exit(1)
