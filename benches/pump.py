"""Charge pump testbench: bias, cp, ugb and vforce on transistors at one corner."""
import math
import os
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402

CODES = (1, 17, 31)
MAIN_CODE = 17
PERIOD = 4e-9
PULSE = 50e-12
EDGE = 25e-12
CYCLES = 4
MEASURED_CYCLES = 2
FORCE_TIME = 4e-6
RAMP_START = 0.2e-6
RAMP_STOP = 3.2e-6


class MeasureError(ValueError):
    pass


# measurements

def _vector(values, what):
    if values is None:
        raise MeasureError(f"missing {what}")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} must be a non-empty list")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def sweep_points(vdd, step=0.05):
    """vctrl points from 2/7 to 5/7 of vdd: the ends and every multiple of step between them."""
    low, high = 2 * vdd / 7, 5 * vdd / 7
    inner = numpy.arange(math.floor(low / step + 1e-9) + 1, math.ceil(high / step - 1e-9)) * step
    return numpy.concatenate(([low], inner, [high]))


def at(vctrl, values, points):
    """Values of a swept curve at the given vctrl points, by linear interpolation inside the sweep."""
    vctrl = _vector(vctrl, "vctrl")
    values = _vector(values, "values")
    points = _vector(points, "points")
    if vctrl.size != values.size:
        raise MeasureError(f"{vctrl.size} vctrl points but {values.size} values")
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise MeasureError("vctrl is not increasing")
    if points.min() < vctrl[0] - 1e-9 or points.max() > vctrl[-1] + 1e-9:
        raise MeasureError("a point lies outside the sweep")
    return numpy.interp(points, vctrl, values)


def mismatch_pct(up, down):
    """Worst |Iup - Idn| over their mean, in percent. Both are magnitudes at the same vctrl points."""
    up = _vector(up, "up current")
    down = _vector(down, "down current")
    if up.size != down.size:
        raise MeasureError(f"{up.size} up points but {down.size} down points")
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise MeasureError("a pump current is zero or flows the wrong way")
    return float(numpy.max(numpy.abs(up - down) / ((up + down) / 2)) * 100)


def within(values, reference, tolerance=0.10):
    """1 when every value lies within tolerance of the reference, else 0."""
    values = _vector(values, "currents")
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"bad reference current {reference}")
    return int(bool(numpy.all(numpy.abs(values / reference - 1) <= tolerance)))


def worst_offset(dump, vctrl):
    dump = _vector(dump, "dump")
    vctrl = _vector(vctrl, "vctrl")
    if dump.size != vctrl.size:
        raise MeasureError(f"{dump.size} dump points but {vctrl.size} vctrl points")
    return float(numpy.max(numpy.abs(dump - vctrl)))


def charge_per_cycle(time, current, start, cycles, period):
    """Mean charge per cycle of a current, integrated over whole cycles from start."""
    time = _vector(time, "time")
    current = _vector(current, "current")
    if time.size != current.size:
        raise MeasureError(f"{time.size} time points but {current.size} current points")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid) / cycles)


def read_columns(path, count):
    """wrdata file of count vectors against one scale. Returns the scale and the vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape} where {count} vectors were expected")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# decks

def pump_copy(tag, code, up, down, enable=1):
    """bias, cp, ugb and vforce around one vctrl node, fed from the shared supply vpwr."""
    def level(bit):
        return "{vdd}" if bit else "0"

    icp = " ".join(f"c{tag}_{bit}" for bit in range(4, -1, -1))
    lines = [f"* code {code}, up {up}, dn {down}"]
    lines += [f"vc{tag}_{bit} c{tag}_{bit} 0 {level(code >> bit & 1)}" for bit in range(4, -1, -1)]
    lines += [f"v{name}{tag} {name}{tag} 0 {level(value)}"
              for name, value in (("up", up), ("upb", 1 - up), ("dn", down), ("dnb", 1 - down))]
    lines += [f"ven{tag} en{tag} 0 {level(enable)}",
              f"xbias{tag} ref{tag} vpwr 0 bias",
              f"xcp{tag} up{tag} upb{tag} dn{tag} dnb{tag} en{tag} {icp} ref{tag} vc{tag} dump{tag} vpwr 0 cp",
              f"xugb{tag} vc{tag} dump{tag} vpwr 0 ugb",
              f"xvf{tag} vc{tag} 0 0 0 vpwr 0 vforce",
              f"vm{tag} vsweep vc{tag} 0"]
    return lines


def header(env):
    return [f"* pump bench, corner {env['corner']}", f".include {env['header']}", f".include {env['netlist']}",
            ".option method=trap",
            "* gmin stepping first: a plain Newton start warns of a singular matrix at -40 C",
            ".option noopiter"]


def sweep_deck(env):
    """A slow vctrl ramp stands in for a DC sweep. At ff (-40 C) every .dc start reports a singular matrix
    at an off transmission gate in vforce, while the transient's operating point converges cleanly."""
    low, high = 2 * env["vdd"] / 7, 5 * env["vdd"] / 7
    lines = header(env) + ["vpwr vpwr 0 {vdd}", f"vsw vsweep 0 pwl(0 {low} {RAMP_START} {low} {RAMP_STOP} {high})"]
    saves = ["v(vsweep)"]
    for code in CODES:
        for sense, (up, down) in (("u", (1, 0)), ("d", (0, 1))):
            tag = f"{sense}{code}"
            lines += pump_copy(tag, code, up, down)
            saves += [f"i(vm{tag})", f"v(dump{tag})"]
    lines += [".control", f"tran 5n {RAMP_STOP} 0 5n", "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def driver(name, start, width, vdd, inverted):
    """A pulse with real edges through two kit inverters, as a PFD output would arrive."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    return [f"vp{name} p{name} 0 pulse({low} {high} {start} {EDGE} {EDGE} {width - EDGE} {PERIOD})",
            f"rp{name} p{name} q{name} 200",
            f"Nd1{name} r{name} q{name} vdrv vdrv pmos_lvt l=20n nfin=2",
            f"Nd2{name} r{name} q{name} 0 0 nmos_lvt l=20n nfin=2",
            f"Nd3{name} {name}17 r{name} vdrv vdrv pmos_lvt l=20n nfin=6",
            f"Nd4{name} {name}17 r{name} 0 0 nmos_lvt l=20n nfin=4",
            f"cr{name} r{name} 0 {{cwire}}", f"cq{name} {name}17 0 {{cwire}}"]


def tran_deck(env):
    vdd = env["vdd"]
    lines = header(env) + ["vpwr vpwr 0 {vdd}", "vdrv vdrv 0 {vdd}", f"vsw held 0 {vdd / 2}", "rsw held vsweep 10"]
    copy = pump_copy("17", MAIN_CODE, 0, 0)
    copy = [line for line in copy if not line.startswith(("vup", "vdn"))]
    lines += copy
    start = PERIOD / 2
    lines += driver("up", start, PULSE, vdd, False) + driver("upb", start, PULSE, vdd, True)
    lines += driver("dn", start, PULSE, vdd, False) + driver("dnb", start, PULSE, vdd, True)
    stop = CYCLES * PERIOD
    lines += [".control", f"tran 0.5p {stop} 0 1p", "wrdata tran.txt i(vm17) i(vpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def force_deck(env):
    vdd = env["vdd"]
    lines = header(env) + ["vpwr vpwr 0 {vdd}", "vlow en 0 0",
                           f"vfm pf 0 pulse(0 {{vdd}} 10n {EDGE} {EDGE} 1 2)", "rf pf fm 200",
                           "xbias ref vpwr 0 bias",
                           "xcp 0 vpwr 0 vpwr en vpwr 0 0 0 vpwr ref vctrl dump vpwr 0 cp",
                           "xugb vctrl dump vpwr 0 ugb",
                           "xvf vctrl fm en en vpwr 0 vforce",
                           "xlpf vctrl 0 lpf",
                           f".ic v(vctrl)={2 * vdd / 7} v(xlpf.mid)={2 * vdd / 7}",
                           ".control", f"tran 1n {FORCE_TIME} 0 2n", "wrdata force.txt v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# run

def main():
    env = netlists.nominal(spicerun.corner_environment())
    folder = env["dir"] / "pump"
    vdd = env["vdd"]
    cpu = 0.0

    text, saves = sweep_deck(env)
    _, seconds = spicerun.run(text, folder, "pump_sweep")
    cpu += seconds
    time, columns = read_columns(folder / "sweep.txt", len(saves))
    ramp = time >= RAMP_START
    vctrl = columns[0][ramp]
    columns = [column[ramp] for column in columns]
    points = sweep_points(vdd)
    mid = numpy.array([vdd / 2])
    results = {}
    for code in CODES:
        up = -at(vctrl, columns[saves.index(f"i(vmu{code})")], points)
        down = at(vctrl, columns[saves.index(f"i(vmd{code})")], points)
        up_mid = -at(vctrl, columns[saves.index(f"i(vmu{code})")], mid)[0]
        down_mid = at(vctrl, columns[saves.index(f"i(vmd{code})")], mid)[0]
        offsets = [worst_offset(at(vctrl, columns[saves.index(f"v(dump{sense}{code})")], points), points)
                   for sense in "ud"]
        results[code] = dict(up=up, down=down, up_mid=up_mid, down_mid=down_mid, offset=max(offsets))
        print(f"code {code}: up {numpy.round(up * 1e6, 3)} uA, dn {numpy.round(down * 1e6, 3)} uA",
              file=sys.stderr)

    fit = results[MAIN_CODE]
    compliant = min(within(numpy.concatenate((item["up"], item["down"])), item["up_mid"])
                    for item in results.values())
    for code in CODES:
        spicerun.figure(f"icp_ua_code{code}", results[code]["up_mid"] * 1e6)
    spicerun.figure("idn_ua_code17", fit["down_mid"] * 1e6)
    spicerun.figure("updn_mismatch_pct", mismatch_pct(fit["up"], fit["down"]))
    spicerun.figure("compliance_ok", compliant)
    spicerun.figure("ugb_offset_mv", max(item["offset"] for item in results.values()) * 1e3)
    rspread = float(os.environ.get("SIGNOFF_RSPREAD", "nan"))
    if not math.isfinite(rspread):
        raise MeasureError("SIGNOFF_RSPREAD is not set")
    spicerun.figure("icp_r1_mv", fit["up_mid"] * 4e3 * rspread * 1e3)

    _, seconds = spicerun.run(tran_deck(env), folder, "pump_tran")
    cpu += seconds
    time, (into_source, supply) = read_columns(folder / "tran.txt", 2)
    start = (CYCLES - MEASURED_CYCLES) * PERIOD
    charge = -charge_per_cycle(time, into_source, start, MEASURED_CYCLES, PERIOD)
    power = -charge_per_cycle(time, supply, start, MEASURED_CYCLES, PERIOD) / PERIOD * vdd
    spicerun.figure("power_uw", power * 1e6)
    spicerun.figure("net_charge_fc", charge * 1e15)
    spicerun.figure("static_phase_ps_est", charge / fit["up_mid"] * 1e12)

    _, seconds = spicerun.run(force_deck(env), folder, "pump_force")
    cpu += seconds
    time, (forced,) = read_columns(folder / "force.txt", 1)
    error = numpy.abs(forced - vdd / 2)
    spicerun.figure("vforce_mid_error_mv", error[-1] * 1e3)
    outside = numpy.nonzero(error > 2e-3)[0]
    settle = time[outside[-1] + 1] - 10e-9 if outside.size and outside[-1] + 1 < time.size else float("nan")
    if not math.isfinite(settle):
        raise MeasureError("vctrl never settled within 2 mV of vdd/2")
    spicerun.figure("vforce_settle_ns", settle * 1e9)
    print(f"cpu {cpu:.1f} s", file=sys.stderr)
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
