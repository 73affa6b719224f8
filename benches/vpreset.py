"""vctrl preset DAC testbench: taps, Thevenin resistance, settling onto the loop filter and leakage at one corner."""
import math
import numbers
import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from waves import read_unique, read_wrdata  # noqa: E402

CODES = 16
FIRST_TAP = 0.300
TAP_STEP = 0.025

# Thevenin probe: a few mV at a few hundred ohms, small against the switch's overdrive
PROBE_CURRENT = 10e-6

# settling onto the loop filter
REF_PERIOD = 4e-9
PRESET_CYCLES = 96
WINDOW = PRESET_CYCLES * REF_PERIOD
BAND = 2e-3
PRESET_AT = 10e-9
# twice the window, so that a corner that misses it still gives its settling time
SETTLE_STOP = PRESET_AT + 2 * WINDOW
MAX_STEP = 0.5e-9
EDGE = 25e-12
SOURCE_OHM = 200

# leakage with preset low: the pump's compliance range and both halves of the tree
LEAK_FRACTIONS = (2 / 7, 1 / 2, 5 / 7)
LEAK_CODES = (0, 15)


# measurements

def _finite(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def tap_fraction(code):
    """Ideal tap of a code as a fraction of VDD."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise MeasureError(f"no code {code!r}")
    return FIRST_TAP + TAP_STEP * code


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


def thevenin(zero, into, out, current=PROBE_CURRENT):
    """Open voltage and resistance of an output from its voltage at zero, +current and -current into it."""
    zero, into, out = (_finite(value, "output voltage") for value in (zero, into, out))
    current = _finite(current, "probe current")
    if not current > 0:
        raise MeasureError(f"probe current {current}")
    resistance = (into - out) / (2 * current)
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance} from {into} and {out}")
    return zero, resistance


def probe_points(probe, values, current=PROBE_CURRENT):
    """The values at -current, 0 and +current of a three-point sweep, in that order."""
    probe = numpy.asarray(probe, dtype=float)
    values = numpy.asarray(values, dtype=float)
    expected = numpy.array([-current, 0.0, current])
    if probe.shape != (3,) or values.shape != (3,) or not numpy.allclose(probe, expected, rtol=0, atol=current * 1e-3):
        raise MeasureError(f"the sweep ran {probe.tolist()} where {expected.tolist()} A were expected")
    return tuple(float(value) for value in values)


def check_taps(taps, vdd):
    """The sixteen open voltages, which must rise with the code inside the rails."""
    if taps is None or len(taps) != CODES:
        raise MeasureError(f"need {CODES} taps, got {None if taps is None else len(taps)}")
    values = [_finite(value, f"tap {code}") for code, value in enumerate(taps)]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"taps do not rise with the code: {values}")
    if not (0 < values[0] and values[-1] < vdd):
        raise MeasureError(f"taps leave the rails: {values[0]} to {values[-1]} V")
    return values


def worst_resistance(resistances):
    """(code, ohms) of the highest Thevenin resistance, which settles slowest."""
    values = [_finite(value, f"resistance of code {code}") for code, value in enumerate(resistances or [])]
    if len(values) != CODES:
        raise MeasureError(f"need {CODES} resistances, got {len(values)}")
    code = int(numpy.argmax(values))
    return code, values[code]


def farthest(code):
    """The code whose tap lies farthest from that of code."""
    tap_fraction(code)
    return 0 if code >= CODES / 2 else CODES - 1


def settle_time(time, value, target, start, band=BAND):
    """Time from start until value last enters target +- band, interpolated. Fails when it ends outside."""
    time, value = measure._series(time, value)
    target = _finite(target, "target")
    start = _finite(start, "start")
    band = _finite(band, "band")
    if not band > 0:
        raise MeasureError(f"band {band}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    after = time >= start
    time, error = time[after], numpy.abs(value[after] - target)
    if error[-1] > band:
        raise MeasureError(f"still {error[-1] * 1e3:.2f} mV off at {time[-1]:g} s")
    outside = numpy.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def edge_time(time, value, level):
    """The one rising crossing of level, where preset reaches the cell."""
    rises = measure.crossings(time, value, level, "rise")
    if rises.size != 1:
        raise MeasureError(f"preset rises {rises.size} times")
    return float(rises[0])


def worst_leak(currents):
    """Largest magnitude of the currents."""
    values = [_finite(value, "leakage") for value in (currents or [])]
    if not values:
        raise MeasureError("no leakage current")
    return max(abs(value) for value in values)


# decks

def header(env, title):
    return [f"* {title}, corner {env['corner']}", f".include {env['header']}", f".include {env['netlist']}",
            "* chgtol as in the loop bench: with the default the step collapses at the preset edge",
            ".option method=trap chgtol=1e-16"]


def rails():
    """Static levels from the rails through their source resistance."""
    return ["vone one_source 0 {vdd}", f"rone one_source one {{{SOURCE_OHM}*rspread}}", "cone one 0 {10*cwire}",
            "vzero zero_source 0 0", f"rzero zero_source zero {{{SOURCE_OHM}*rspread}}", "czero zero 0 {10*cwire}"]


def bits(code):
    return " ".join("one" if code >> bit & 1 else "zero" for bit in range(3, -1, -1))


def thevenin_deck(env):
    """Every code with preset high on its own supply, vctrl swept through -PROBE_CURRENT, 0 and +PROBE_CURRENT.
    One master source sets the probe current, and each copy takes it through a current-controlled source."""
    lines = header(env, "vpreset taps") + rails()
    lines += ["imaster 0 master dc 0", "vmaster master 0 0"]
    saves = []
    for code in range(CODES):
        lines += [f"vsupply{code} vdd{code} 0 {{vdd}}",
                  f"x{code} vc{code} one {bits(code)} vdd{code} 0 vpreset",
                  f"c{code} vc{code} 0 {{10*cwire}}",
                  f"f{code} 0 vc{code} vmaster 1"]
        saves += [f"v(vc{code})", f"i(vsupply{code})"]
    lines += [".control", f"dc imaster {-PROBE_CURRENT:.3e} {PROBE_CURRENT:.3e} {PROBE_CURRENT:.3e}",
              "wrdata taps.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def preset_driver(start):
    """preset rising at start with real edges, through the source resistance and two kit inverters."""
    return [f"vpulse preset_source 0 pulse(0 {{vdd}} {start:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)",
            f"rpreset preset_source preset_in {{{SOURCE_OHM}*rspread}}",
            "Ndrive1p preset_b preset_in vdd vdd pmos_lvt l=20n nfin=2",
            "Ndrive1n preset_b preset_in 0 0 nmos_lvt l=20n nfin=2",
            "Ndrive2p preset preset_b vdd vdd pmos_lvt l=20n nfin=6",
            "Ndrive2n preset preset_b 0 0 nmos_lvt l=20n nfin=4",
            "cpreset_b preset_b 0 {cwire}", "cpreset preset 0 {10*cwire}"]


def settle_deck(env, runs, starts):
    """One cell and filter for each (start code, target code) of runs, vctrl and C1 at starts[index] volts,
    preset rising at PRESET_AT."""
    lines = header(env, "vpreset settling") + ["vdd vdd 0 {vdd}"] + rails() + preset_driver(PRESET_AT)
    saves = ["v(preset)"]
    conditions = []
    for (start, target), volts in zip(runs, starts):
        tag = f"{start}to{target}"
        lines += [f"x{tag} vc{tag} preset {bits(target)} vdd 0 vpreset",
                  f"xlpf{tag} vc{tag} 0 lpf",
                  f"c{tag} vc{tag} 0 {{10*cwire}}"]
        conditions += [f"v(vc{tag})={volts:.6f}", f"v(xlpf{tag}.mid)={volts:.6f}"]
        saves += [f"v(vc{tag})", f"v(xlpf{tag}.mid)"]
    lines += [".ic " + " ".join(conditions),
              ".control", f"tran 10p {SETTLE_STOP:.6g} 0 {MAX_STEP:.3g}", "wrdata settle.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def leak_deck(env):
    """preset low, vctrl swept across the pump's compliance range, each code on its own supply. The points are
    evenly spaced, so one sweep carries them all."""
    vdd = env["vdd"]
    points = [fraction * vdd for fraction in LEAK_FRACTIONS]
    step = points[1] - points[0]
    lines = header(env, "vpreset leakage") + rails() + [f"vhold held 0 {points[0]:.6f}"]
    saves = []
    for code in LEAK_CODES:
        lines += [f"vsupply{code} vdd{code} 0 {{vdd}}",
                  f"vonto{code} held vc{code} 0",
                  f"x{code} vc{code} zero {bits(code)} vdd{code} 0 vpreset"]
        saves += [f"i(vonto{code})", f"i(vsupply{code})"]
    lines += [".control", f"dc vhold {points[0]:.6f} {points[-1] + step / 2:.6f} {step:.6f}",
              "wrdata leak.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves, points


# runs

def run_taps(env, folder):
    text, saves = thevenin_deck(env)
    _, cpu = spicerun.run(text, folder, "taps")
    probe, columns = read_wrdata(folder / "taps.txt", saves)
    taps, resistances, supply = [], [], []
    for code in range(CODES):
        out, zero, into = probe_points(probe, columns[f"v(vc{code})"])
        tap, resistance = thevenin(zero, into, out)
        taps.append(tap)
        resistances.append(resistance)
        supply.append(-probe_points(probe, columns[f"i(vsupply{code})"])[1])
    return taps, resistances, supply, cpu


def settle_runs(worst_code):
    """Both ends from the other end, and the slowest code from its farthest code."""
    runs = [(0, CODES - 1), (CODES - 1, 0)]
    if worst_code not in (0, CODES - 1):
        runs.append((farthest(worst_code), worst_code))
    return runs


def run_settle(env, folder, taps, worst_code):
    runs = settle_runs(worst_code)
    text, saves = settle_deck(env, runs, [taps[start] for start, _ in runs])
    _, cpu = spicerun.run(text, folder, "settle")
    time, columns = read_unique(folder / "settle.txt", [re.sub(r"\W", "_", name) for name in saves])
    by_name = dict(zip(saves, (columns[re.sub(r"\W", "_", name)] for name in saves)))
    edge = edge_time(time, by_name["v(preset)"], env["vdd"] / 2)
    settles, c1_errors = {}, {}
    for start, target in runs:
        tag = f"{start}to{target}"
        settles[tag] = settle_time(time, by_name[f"v(vc{tag})"], taps[target], edge)
        c1 = numpy.interp(edge + WINDOW, time, by_name[f"v(xlpf{tag}.mid)"])
        c1_errors[tag] = abs(float(c1) - taps[target])
    return settles, c1_errors, cpu


def run_leak(env, folder):
    text, saves, points = leak_deck(env)
    _, cpu = spicerun.run(text, folder, "leak")
    held, columns = read_wrdata(folder / "leak.txt", saves)
    if held.shape != (len(points),) or not numpy.allclose(held, points, rtol=0, atol=1e-6):
        raise MeasureError(f"the leakage sweep held vctrl at {held.tolist()} V")
    # i(vonto) flows from the held node into the cell's vctrl, so the leakage onto vctrl is its negative
    onto = [-float(value) for code in LEAK_CODES for value in columns[f"i(vonto{code})"]]
    supply = [-float(value) for code in LEAK_CODES for value in columns[f"i(vsupply{code})"]]
    return onto, supply, cpu


def measure_preset(env, folder):
    """The model's preset parameters at the corner of env, with settling, leakage and supply figures.
    Returns (parameters, CPU seconds of the three runs)."""
    folder = Path(folder)
    taps, resistances, on_supply, cpu = run_taps(env, folder)
    taps = check_taps(taps, env["vdd"])
    worst_code, worst = worst_resistance(resistances)
    settles, c1_errors, spent = run_settle(env, folder, taps, worst_code)
    cpu += spent
    onto, off_supply, spent = run_leak(env, folder)
    cpu += spent
    slowest = max(settles, key=settles.get)
    result = {
        "tap_v": taps,
        "r_ohm": worst,
        "r_code": worst_code,
        "r_each_ohm": resistances,
        "r_rule": "highest Thevenin resistance of the sixteen codes, string and switches together",
        "settle_s": settles[slowest],
        "settle_run": f"code {slowest.replace('to', ' to code ')} with the loop filter, to within "
                      f"{BAND * 1e3:g} mV of the tap",
        "settle_each_s": settles,
        "c1_error_v": max(c1_errors.values()),
        "leak_a": worst_leak(onto),
        "leak_each_a": onto,
        "off_supply_a": worst_leak(off_supply),
        "on_supply_a": max(on_supply),
    }
    return result, cpu


# run

def main():
    env = netlists.nominal(spicerun.corner_environment())
    result, cpu = measure_preset(env, env["dir"] / "vpreset")
    vdd = env["vdd"]
    error = max(abs(tap / vdd - tap_fraction(code)) for code, tap in enumerate(result["tap_v"])) / TAP_STEP
    spicerun.figure("tap_error_lsb", error)
    spicerun.figure("r_ohm", result["r_ohm"])
    spicerun.figure("settle_ns", result["settle_s"] * 1e9)
    spicerun.figure("c1_error_mv", result["c1_error_v"] * 1e3)
    spicerun.figure("leak_na", result["leak_a"] * 1e9)
    spicerun.figure("off_supply_na", result["off_supply_a"] * 1e9)
    spicerun.figure("on_supply_ua", result["on_supply_a"] * 1e6)
    print(f"taps {[round(tap, 5) for tap in result['tap_v']]} V", file=sys.stderr)
    print(f"resistances {[round(value, 1) for value in result['r_each_ohm']]} ohm, worst code {result['r_code']}",
          file=sys.stderr)
    print(f"settling {({key: round(value * 1e9, 1) for key, value in result['settle_each_s'].items()})} ns",
          file=sys.stderr)
    print(f"ngspice CPU {cpu:.1f} s", file=sys.stderr)
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"vpreset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
