"""Pump start-up from vctrl = 0 with the detector asserting up every cycle."""
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 4e-9
EDGE = 30e-12
CODE = 16
STOP = 250e-9
PROBE_TIME = 200e-9
# At half the code-16 current, C1 + C2 reach 2/7 VDD in 85 ns at tt and 125 ns at ss (C +20%),
# so a pump that starts must pass well inside 200 ns.
BOUND = 200e-9
# vctrl moves over tens of nanoseconds and the reference edges set their own points. At ss the rise came out
# within 0.3 ps of the 10 ps step's at a fifth of the CPU.
MAX_STEP = 100e-12
SIGNALS = ["v(vctrl)", "v(dump)", "v(xcp.pbias)", "v(up)"]


class MeasureError(ValueError):
    pass


# measurements

def waveform(time, values):
    try:
        time = numpy.asarray(time, dtype=float)
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("waveform is not numeric") from None
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and vctrl must be equal-length vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinity")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def rise_time(time, values, level):
    """First time the signal reaches level from below, by linear interpolation. None when it never does."""
    time, values = waveform(time, values)
    if values[0] >= level:
        raise MeasureError(f"vctrl starts at {values[0]:.4g} V, already above {level:.4g} V")
    index = numpy.nonzero(values >= level)[0]
    if index.size == 0:
        return None
    after = index[0]
    before = after - 1
    fraction = (level - values[before]) / (values[after] - values[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def value_at(time, values, moment):
    time, values = waveform(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    return float(numpy.interp(moment, time, values))


def judge(time, vctrl, vdd, bound=BOUND, probe=PROBE_TIME):
    """Start-up figures from a vctrl waveform that begins at 0 V."""
    if not 0.3 < vdd < 1.0:
        raise MeasureError(f"implausible supply {vdd} V")
    rise = rise_time(time, vctrl, 2 * vdd / 7)
    return {
        "startup_rise_ns": float("inf") if rise is None else rise * 1e9,
        "startup_ok": int(rise is not None and rise <= bound),
        "vctrl_200ns_mv": value_at(time, vctrl, probe) * 1e3,
    }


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
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# deck

def deck(env, data_file):
    level = lambda bit: "{vdd}" if bit else "0"  # noqa: E731
    lines = [f"* pump start-up bench, corner {env['corner']}",
             f".include {env['header']}", f".include {env['netlist']}",
             "* chgtol as in the loop bench: with the default the first detector edge stalls the time step",
             ".option method=trap noopiter chgtol=1e-16",
             "* At -40 C the operating point with vctrl at 0 fails in every mode without a shunt (under 1 pA a node)",
             ".option rshunt=1e12",
             "vdd vdd 0 {vdd}",
             "",
             "* reference at 250 MHz through its source resistance",
             f"vref ref_src 0 pulse(0 {{vdd}} {PERIOD / 4:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} "
             f"{PERIOD:.6g})",
             "rref ref_src ref_in 200",
             "cref_in ref_in 0 {10*cwire}",
             "xrefbuf ref_in ref vdd 0 refbuf",
             "cref ref 0 {10*cwire}",
             "",
             "* feedback held low, so up is asserted from the first reference edge on",
             "vfb fb_src 0 0",
             "rfb fb_src fb 200",
             "cfb fb 0 {10*cwire}",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "",
             "* pump, buffer, filter and forcing, every force line low"]
    lines += [f"vi{bit} i{bit} 0 {level(CODE >> bit & 1)}" for bit in range(4, -1, -1)]
    lines += ["vcp_en cp_en 0 {vdd}",
              "vforce force 0 0",
              "xbias icp_ref vdd 0 bias",
              "xcp up upb dn dnb cp_en i4 i3 i2 i1 i0 icp_ref vctrl dump vdd 0 cp",
              "xugb vctrl dump vdd 0 ugb",
              "xlpf vctrl 0 lpf",
              "xvforce vctrl force force force vdd 0 vforce",
              "cvctrl vctrl 0 {10*cwire}",
              ".ic v(vctrl)=0 v(xlpf.mid)=0",
              "",
              ".control",
              f"tran 1p {STOP:.6g} 0 {MAX_STEP:.3g}",
              f"wrdata {data_file} " + " ".join(SIGNALS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# run

def measure(env, folder):
    """Run the start-up deck in folder and return its figures, with the run's CPU seconds as cpu_s."""
    folder = Path(folder)
    _, cpu = spicerun.run(deck(env, "startup.dat"), folder, "startup")
    time, columns = read_columns(folder / "startup.dat", len(SIGNALS))
    vctrl, dump, pbias, _ = columns
    figures = judge(time, vctrl, env["vdd"])
    start = numpy.nonzero(time >= 5e-9)[0][0]
    print(f"start-up at {env['corner']}: pbias {pbias[start]:.3f} V and dump {dump[start] * 1e3:.1f} mV at 5 ns, "
          f"vctrl {vctrl[-1] * 1e3:.1f} mV at {time[-1] * 1e9:.0f} ns", file=sys.stderr)
    figures["cpu_s"] = cpu
    return figures


def main():
    env = netlists.nominal(spicerun.corner_environment())
    figures = measure(env, env["dir"] / "startup")
    for name in ("startup_rise_ns", "startup_ok", "vctrl_200ns_mv"):
        spicerun.figure(name, figures[name])
    print(f"ngspice CPU {figures['cpu_s']:.1f} s", file=sys.stderr)
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
