"""Pump current per code and the zero-charge phase offset of one netlist, for the mismatch seeds."""
import argparse
import concurrent.futures
import json
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch  # noqa: E402
import netlists  # noqa: E402
import run_local  # noqa: E402
import spicerun  # noqa: E402

BITS = (1, 2, 4, 8, 16)
FREF = 250e6
PERIOD = 1 / FREF
EDGE = 30e-12
# fb offsets against ref, one block of cycles each; the first block also absorbs the start
OFFSETS = (-40e-12, 0.0, 40e-12)
BLOCK_CYCLES = 2
# Every edge of the run comes from a source, so each has a breakpoint, and the pump settles in 40 ps steps
# between them (see the loop bench's notes on time steps).
MAX_STEP = 40e-12


class MeasureError(ValueError):
    pass


# reading

def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def read_columns(path, count):
    """wrdata file with a time column before each of count signals."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"no data in {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape} where {count} signals were expected")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinity")
    time = data[:, 0]
    # wrdata repeats the last time point of a step that was cut back
    keep = numpy.concatenate(([True], numpy.diff(time) > 0))
    if numpy.any(numpy.diff(time[keep]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time[keep], [data[keep, 2 * index + 1] for index in range(count)]


# code currents

def sum_rule(measured):
    """Up and down currents of codes 1 to 31, {code: (up, dn)}, from codes 0, 1, 2, 4, 8 and 16.

    Each single-bit reading also holds the leakage of the four disabled bits, which code 0 gives in total, so a
    code of k bits is the sum of its bit readings less k - 1 times the code-0 reading."""
    if sorted(measured) != [0, *BITS]:
        raise MeasureError(f"codes {sorted(measured)} where {[0, *BITS]} were expected")
    for code, pair in measured.items():
        if len(pair) != 2:
            raise MeasureError(f"code {code} needs an up and a down current")
        values = [_number(value, f"code {code} current") for value in pair]
        if code and not all(value > 0 for value in values):
            raise MeasureError(f"code {code} has a current that is zero or flows the wrong way")
    result = {}
    for code in range(1, 32):
        chosen = [bit for bit in BITS if code & bit]
        result[code] = tuple(sum(measured[bit][side] for bit in chosen) - (len(chosen) - 1) * measured[0][side]
                             for side in (0, 1))
    return result


def _level(bit):
    return "{vdd}" if bit else "0"


# Operating-point options, tried in order. The first skips the plain Newton start, which fails on the pump's
# operating point and costs more than the gmin stepping that follows it. At -40 C some seeds give a singular matrix
# at a device's internal node on one of the others and converge cleanly on the last. A shunt of 1e10 ohm leaks 35
# pA at VDD/2, 6e-6 of one unit.
DC_OPTIONS = ("noopiter rshunt=1e12", "rshunt=1e12", "noopiter rshunt=1e10")
INPUTS = ("up", "upb", "dn", "dnb", "c4", "c3", "c2", "c1", "c0")


def pump_states(codes):
    """(code, up, down) of each operating point: every code with up on, then every code with down on."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes) or not all(0 <= code <= 31 for code in codes):
        raise MeasureError(f"codes must be distinct and within 0 to 31, got {codes}")
    return [(code, 1, 0) for code in codes] + [(code, 0, 1) for code in reversed(codes)]


def input_levels(state):
    """Levels (0 or 1) of INPUTS for one (code, up, down)."""
    code, up, down = state
    return [up, 1 - up, down, 1 - down] + [code >> bit & 1 for bit in range(4, -1, -1)]


def currents_deck(env, netlist_path, codes, vctrl, options=DC_OPTIONS[0]):
    """One copy of bias, cp and ugb with vctrl held through an ammeter, solved at one operating point for each of
    pump_states in turn. The ammeter reads minus the up current and plus the down current.

    One copy a state in a single operating point took ten times the CPU (27.7 s against 2.6 s at tt), and a DC
    sweep of the inputs failed its Newton start at every point. Every copy of a seeded netlist has the same
    offsets, because they sit in the subcircuits."""
    states = pump_states(codes)
    vdd = env["vdd"]
    lines = [f"* pump code currents, corner {env['corner']}", f".include {env['header']}",
             f".include {Path(netlist_path).resolve()}",
             f".option {options}",
             "vpwr vpwr 0 {vdd}", f"vhold hold 0 {vctrl:.6f}"]
    lines += [f"v{name} {name} 0 0" for name in INPUTS]
    bits = " ".join(f"c{bit}" for bit in range(4, -1, -1))
    lines += ["xbias ref vpwr 0 bias",
              f"xcp up upb dn dnb vpwr {bits} ref vc dump vpwr 0 cp",
              "xugb vc dump vpwr 0 ugb",
              "vm hold vc 0",
              ".control", "set numdgt=10"]
    for state in states:
        lines += [f"alter v{name} dc = {level * vdd:g}" for name, level in zip(INPUTS, input_levels(state))]
        lines += ["op", "print i(vm)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", states


def read_readings(log, count):
    """The values of every 'i(vm) = value' line that ngspice's print wrote, in order, exactly count of them."""
    found = re.findall(r"^\s*i\(vm\)\s*=\s*(\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
    if len(found) != count:
        raise MeasureError(f"i(vm) printed {len(found)} times where {count} operating points were solved")
    return [_number(value, f"reading {index + 1}") for index, value in enumerate(found)]


def measure_codes(env, netlist_path, folder, codes, vctrl=None, name="codes"):
    """{code: (up_A, dn_A)} at the held vctrl for the codes given, and the run's CPU seconds."""
    vctrl = env["vdd"] / 2 if vctrl is None else _number(vctrl, "vctrl")
    for attempt, options in enumerate(DC_OPTIONS):
        text, states = currents_deck(env, netlist_path, codes, vctrl, options)
        try:
            log, cpu = spicerun.run(text, folder, name)
            break
        except spicerun.SimulationError:
            if attempt + 1 == len(DC_OPTIONS):
                raise
    readings = read_readings(log, len(states))
    up = {code: -value for (code, on, _), value in zip(states, readings) if on}
    down = {code: value for (code, on, _), value in zip(states, readings) if not on}
    result = {}
    for code in codes:
        if code and not (up[code] > 0 and down[code] > 0):
            raise MeasureError(f"code {code}: up {up[code]:g} A, down {down[code]:g} A")
        result[code] = (up[code], down[code])
    return result, cpu


def code_currents(env, netlist_path, folder, vctrl=None):
    """{code: (up_A, dn_A)} for codes 1 to 31 at vctrl (VDD/2 unless given), by the sum rule, with 'cpu_s'
    holding the run's CPU seconds."""
    measured, cpu = measure_codes(env, netlist_path, folder, (0, *BITS), vctrl)
    result = sum_rule(measured)
    result["cpu_s"] = cpu
    return result


# zero-charge offset

def edge_times(time, values, level):
    """Rising crossings of level, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    below = values[:-1] < level
    index = numpy.nonzero(below & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_charge(time, current, start, stop):
    """Integral of current over [start, stop] on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid))


def fundamental(time, values, start, stop):
    """Complex amplitude of the component at 1/(stop - start) over that one period (peak, not rms)."""
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, values)
    phase = numpy.exp(-2j * math.pi * (grid - start) / (stop - start))
    return complex(2 * numpy.trapezoid(samples * phase, grid) / (stop - start))


def zero_crossing(offsets, charges, ripples):
    """Offset of zero charge by linear interpolation between the two points that bracket it, or the nearest
    two when none does, and the ripple there. Returns (offset, ripple, extrapolated)."""
    offsets = numpy.asarray([_number(value, "offset") for value in offsets])
    charges = numpy.asarray([_number(value, "charge") for value in charges])
    if offsets.size < 2 or offsets.size != charges.size or len(ripples) != offsets.size:
        raise MeasureError("need two or more offsets, each with a charge and a ripple")
    order = numpy.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    ripples = [complex(ripples[index]) for index in order]
    if numpy.any(numpy.diff(offsets) <= 0):
        raise MeasureError("two blocks share one offset")
    if numpy.any(numpy.diff(charges) <= 0):
        raise MeasureError("net charge does not rise with the fb delay")
    inside = numpy.nonzero((charges[:-1] <= 0) & (charges[1:] >= 0))[0]
    extrapolated = inside.size == 0
    first = int(inside[0]) if not extrapolated else (0 if charges[0] > 0 else offsets.size - 2)
    weight = -charges[first] / (charges[first + 1] - charges[first])
    offset = offsets[first] + weight * (offsets[first + 1] - offsets[first])
    ripple = ripples[first] + weight * (ripples[first + 1] - ripples[first])
    return float(offset), ripple, extrapolated


def spur_from_ripple(amplitude, kvco_hz_per_v, fref=FREF):
    """Reference spur in dBc from a vctrl tone of this peak amplitude, narrow-band FM."""
    amplitude = _number(amplitude, "ripple amplitude")
    kvco = _number(kvco_hz_per_v, "kvco")
    if amplitude <= 0 or kvco <= 0:
        raise MeasureError("ripple and gain must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def fb_pwl(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd}",
                   f"{edge + PERIOD / 2:.6e} {vdd}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    return " ".join(points)


def schedule(offsets=OFFSETS, block=BLOCK_CYCLES):
    """fb source edges (s) for the offsets, one block of cycles each, and the stop time."""
    edges = []
    for index, offset in enumerate(offsets):
        for cycle in range(block):
            number = index * block + cycle
            edges.append(PERIOD / 4 + number * PERIOD + offset)
    return edges, len(offsets) * block * PERIOD + PERIOD / 2


# Transient options of the zero-charge run, tried in order after an operating point that fails. At ff seed 8 at the
# loop's preset found no operating point by gmin or source stepping from noopiter ("Transient op failed"), and
# converged from a plain Newton start first; the offset it gave agreed within 0.15 ps with a run at a 1e10 ohm shunt.
CHARGE_OPTIONS = ("method=gear noopiter chgtol=1e-16 rshunt=1e12", "method=gear chgtol=1e-16 rshunt=1e12")
CHARGE_START_FAILURES = ("transient op failed", "operating point could not", "singular matrix")


def charge_deck(env, netlist_path, code, vctrl, fb_edges, stop, data_file, options=CHARGE_OPTIONS[0]):
    vdd = env["vdd"]
    lines = [f"* pump zero-charge offset, corner {env['corner']}", f".include {env['header']}",
             f".include {Path(netlist_path).resolve()}",
             "* Gear, not trapezoidal: with trap the time step collapses at the first detector edge.",
             "* chgtol as in the loop bench, and a shunt under 1 pA a node for the -40 C operating point",
             f".option {options}",
             "vdd vdd 0 {vdd}", "vaux vdd_aux 0 {vdd}",
             "",
             "* reference and feedback at 250 MHz through their source resistance",
             f"vref ref_src 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} "
             f"{PERIOD:.6e})",
             "rref ref_src ref_in 200", "cref_in ref_in 0 {10*cwire}",
             "xrefbuf ref_in ref vdd 0 refbuf", "cref ref 0 {10*cwire}",
             f"vfb fb_src 0 pwl({fb_pwl(fb_edges, vdd)})",
             "rfb fb_src fb_in 200", "cfb_in fb_in 0 {10*cwire}",
             "Nfb1p fb_mid fb_in vdd_aux vdd_aux pmos_lvt l=20n nfin=2",
             "Nfb1n fb_mid fb_in 0 0 nmos_lvt l=20n nfin=2",
             "cfb_mid fb_mid 0 {cwire}",
             "Nfb2p fb fb_mid vdd_aux vdd_aux pmos_lvt l=20n nfin=4",
             "Nfb2n fb fb_mid 0 0 nmos_lvt l=20n nfin=4",
             "cfb fb 0 {10*cwire}",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "",
             "* pump, buffer, filter and forcing, every force line low; the ammeter reads the filter's charge"]
    lines += [f"vi{bit} i{bit} 0 {_level(code >> bit & 1)}" for bit in range(4, -1, -1)]
    lines += ["vcp_en cp_en 0 {vdd}", "vforce force 0 0",
              "xbias icp_ref vdd 0 bias",
              "xcp up upb dn dnb cp_en i4 i3 i2 i1 i0 icp_ref vctrl dump vdd 0 cp",
              "xugb vctrl dump vdd 0 ugb",
              "vsense vctrl filter 0",
              "xlpf filter 0 lpf",
              "xvforce vctrl force force force vdd 0 vforce",
              "cvctrl vctrl 0 {10*cwire}",
              f".ic v(vctrl)={vctrl:.6f} v(filter)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f}",
              "",
              ".control",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}",
              f"wrdata {data_file} v(ref) v(fb) i(vsense) v(vctrl)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_charge(env, netlist_path, folder, code, vctrl, edges, stop):
    """The zero-charge run through CHARGE_OPTIONS, moving on only after an operating point that fails. Returns its
    CPU seconds."""
    _, cpu = spicerun.run_ladder(
        CHARGE_OPTIONS, lambda options: charge_deck(env, netlist_path, code, vctrl, edges, stop, "charge.dat", options),
        folder, "charge", CHARGE_START_FAILURES, lambda _: "again from a plain Newton start")
    return cpu


def zero_charge(env, netlist_path, folder, code, vctrl, kvco_hz_per_v, offsets=OFFSETS):
    """Detector-input offset (fb minus ref, s) of zero net charge into the filter, the spur of the vctrl ripple
    there, and the run's CPU seconds: {'offset_ps', 'spur_dbc', 'ripple_uv', 'extrapolated', 'cpu_s'}."""
    if not (isinstance(code, int) and 1 <= code <= 31):
        raise MeasureError(f"code must be 1 to 31, not {code!r}")
    vctrl = _number(vctrl, "vctrl")
    folder = Path(folder)
    edges, stop = schedule(offsets)
    cpu = run_charge(env, netlist_path, folder, code, vctrl, edges, stop)
    time, (ref, fb, current, vc) = read_columns(folder / "charge.dat", 4)
    result = judge(time, ref, fb, current, vc, env["vdd"], offsets)
    result["spur_dbc"] = spur_from_ripple(result["ripple_uv"] * 1e-6, kvco_hz_per_v)
    result["cpu_s"] = cpu
    return result


def judge(time, ref, fb, current, vctrl, vdd, offsets=OFFSETS, block=BLOCK_CYCLES):
    """Offset of zero charge and the ripple there from a run with one block of cycles per offset. Each block's
    last cycle is measured over one period centred on its ref edge, at the detector inputs."""
    ref_edges = edge_times(time, ref, vdd / 2)
    fb_edges = edge_times(time, fb, vdd / 2)
    if ref_edges.size < len(offsets) * block or fb_edges.size < ref_edges.size - 1:
        raise MeasureError(f"{ref_edges.size} ref and {fb_edges.size} fb edges for {len(offsets) * block} cycles")
    measured, charges, ripples = [], [], []
    for index in range(len(offsets)):
        last = (index + 1) * block - 1
        if last + 1 >= ref_edges.size:
            raise MeasureError(f"the run stops before the end of block {index}")
        # the window is centred on the ref edge, so a pulse that starts early on fb stays inside it
        edge, period = ref_edges[last], ref_edges[last + 1] - ref_edges[last]
        start, stop = edge - period / 2, edge + period / 2
        nearest = fb_edges[numpy.argmin(numpy.abs(fb_edges - edge))]
        measured.append(nearest - edge)
        # the ammeter reads the current into the filter
        charges.append(cycle_charge(time, current, start, stop))
        ripples.append(fundamental(time, vctrl, start, stop))
    offset, ripple, extrapolated = zero_crossing(measured, charges, ripples)
    return {"offset_ps": offset * 1e12, "ripple_uv": abs(ripple) * 1e6, "extrapolated": int(extrapolated),
            "charges_fc": [value * 1e15 for value in charges], "offsets_ps": [value * 1e12 for value in measured]}


# corners and seeds

def corner_environment(name, folder):
    """The corner as run_local.py gives it to a bench, with its header written into folder."""
    entry = run_local.corner(name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(run_local.header_text(name, entry))
    return {"dir": folder, "header": folder / "header.spice", "corner": name, "vdd": float(entry["vdd"])}


def seed_figures(env, netlist_path, folder, seed, code, vctrl, kvco_hz_per_v, charge=True):
    """Code currents and, when charge is set, the zero-charge offset of one seed of netlist_path."""
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    seeded = netlists.seed_netlist(dict(env, netlist=Path(netlist_path)), seed, folder)
    currents = code_currents(env, seeded, folder, vctrl)
    row = {"seed": seed, "corner": env["corner"], "currents_cpu_s": currents["cpu_s"]}
    for chosen in (8, 16, 31, code):
        up, down = currents[chosen]
        row[f"icp_ua_code{chosen}"] = down * 1e6
        row[f"updn_pct_code{chosen}"] = (up / down - 1) * 100
    if charge:
        zero = zero_charge(env, seeded, folder, code, vctrl, kvco_hz_per_v)
        row.update(offset_ps=zero["offset_ps"], spur_dbc=zero["spur_dbc"], extrapolated=zero["extrapolated"],
                   charge_cpu_s=zero["cpu_s"])
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--netlist", required=True, help="all cells, unseeded")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="seeds 1 to this")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, help="VDD/2 unless given")
    parser.add_argument("--kvco", type=float, default=3.1e9)
    parser.add_argument("--no-charge", action="store_true")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    env = corner_environment(arguments.corner, arguments.folder)
    vctrl = env["vdd"] / 2 if arguments.vctrl is None else arguments.vctrl
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(seed_figures, env, Path(arguments.netlist).resolve(), arguments.folder, seed,
                               arguments.code, vctrl, arguments.kvco, not arguments.no_charge)
                   for seed in range(1, arguments.seeds + 1)]
        rows = [future.result() for future in futures]
    with open(Path(arguments.folder) / "seeds.json", "w") as out:
        json.dump(rows, out, indent=1)
    for row in rows:
        print(json.dumps(row))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, ValueError) as error:
        print(f"pump seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
