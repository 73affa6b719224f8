"""Phase-frequency detector and reference buffer at 250 MHz: dead zone, reset width, matching and power."""
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 4e-9
EDGE = 30e-12
OFFSETS_PS = [-200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200]
WARMUP_CYCLES = 1
CYCLES_PER_OFFSET = 2
FB_SLOW_PERIOD = 1 / 240e6
FB_SLOW_LAG = 2.5e-9
FREQUENCY_CYCLES = 12
GAIN_RANGE_PS = (10, 200)


class MeasurementError(RuntimeError):
    pass


# Waveform measurements

def check_waveform(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal-length vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, values


def crossings(time, values, level, direction):
    """Times where the signal crosses level, by linear interpolation. direction is 'rise' or 'fall'."""
    time, values = check_waveform(time, values)
    above = values >= level
    if direction == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"unknown direction {direction}")
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def pulses(time, values, level, start, stop):
    """High pulses (rise, fall) that begin and end inside [start, stop]."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            found.append((rise, later[0]))
    return found


def mean_width(time, values, level, start, stop, expected):
    """Average width of the high pulses in the window, which must hold exactly the expected count."""
    found = pulses(time, values, level, start, stop)
    if len(found) != expected:
        raise MeasurementError(f"{len(found)} pulses between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                               f"expected {expected}")
    return float(numpy.mean([fall - rise for rise, fall in found]))


def edge_offsets(first, second):
    """For each edge of first, the nearest edge of second minus it."""
    first, second = numpy.asarray(first, dtype=float), numpy.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasurementError("no edges to pair")
    nearest = numpy.abs(second[None, :] - first[:, None]).argmin(axis=1)
    return second[nearest] - first


def gain_error_pct(offsets, differences, low, high):
    """Worst |(up - dn) - offset| as a percent of |offset|, over low <= |offset| <= high."""
    offsets = numpy.asarray(offsets, dtype=float)
    differences = numpy.asarray(differences, dtype=float)
    if offsets.shape != differences.shape:
        raise MeasurementError("offsets and differences differ in length")
    chosen = (numpy.abs(offsets) >= low) & (numpy.abs(offsets) <= high)
    if not chosen.any():
        raise MeasurementError("no offset inside the gain range")
    errors = numpy.abs(differences[chosen] - offsets[chosen]) / numpy.abs(offsets[chosen]) * 100
    return float(errors.max())


def worst_skew(time, true_signal, complement, level, start, stop):
    """Largest |crossing of complement - crossing of true signal| over both edges in the window."""
    worst = 0.0
    for true_edge, other_edge in (("rise", "fall"), ("fall", "rise")):
        edges = crossings(time, true_signal, level, true_edge)
        others = crossings(time, complement, level, other_edge)
        edges = edges[(edges >= start) & (edges <= stop)]
        others = others[(others >= start - PERIOD / 4) & (others <= stop + PERIOD / 4)]
        if edges.size == 0 or edges.size != others.size:
            raise MeasurementError(f"{edges.size} {true_edge} edges against {others.size} complementary edges")
        worst = max(worst, float(numpy.abs(edge_offsets(edges, others)).max()))
    return worst


def detects_frequency(time, up, dn, level, start, stop):
    """True when up is high for at least a quarter of the window longer than dn."""
    time, up = check_waveform(time, up)
    time, dn = check_waveform(time, dn)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError("too few points in the frequency window")
    span = time[inside][-1] - time[inside][0]
    high_up = numpy.trapezoid((up[inside] > level).astype(float), time[inside]) / span
    high_dn = numpy.trapezoid((dn[inside] > level).astype(float), time[inside]) / span
    print(f"fb at 240 MHz: up high {high_up * 100:.1f}%, dn high {high_dn * 100:.1f}% of the run", file=sys.stderr)
    return high_up - high_dn > 0.25


def mean_power(time, current, vdd, start, stop):
    """Supply power, from the source current (negative when it delivers), averaged over [start, stop]."""
    time, current = check_waveform(time, current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError("too few points in the power window")
    charge = numpy.trapezoid(current[inside], time[inside])
    return float(-charge / (time[inside][-1] - time[inside][0]) * vdd)


def read_columns(path, count):
    """Time and count signals from a wrdata file, which repeats the time column before every signal."""
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise MeasurementError(f"no data in {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows for {count} signals")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


# Decks

def fb_pwl(edges, vdd):
    """Source ramps centred on the given 50% times."""
    points = ["0 0"]
    for middle in edges:
        rise = middle - EDGE / 2
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def deck(environment, fb_edges, cycles, signals, data_file, max_step=1e-12):
    vdd = environment["vdd"]
    stop = cycles * PERIOD
    probes = " ".join(signals)
    return f"""pfd bench
.include {environment['header']}
.include {environment['netlist']}
.option method=trap

vdut vdd_dut 0 {{vdd}}
vaux vdd_aux 0 {{vdd}}

* reference source and buffer
vref ref_source 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref ref_source ref_in 200
cref_in ref_in 0 {{10*cwire}}
xrefbuf ref_in ref vdd_dut 0 refbuf
cref ref 0 {{10*cwire}}

* divider flip-flop stand-in
vfb fb_source 0 pwl({fb_pwl(fb_edges, vdd)})
rfb fb_source fb_in 200
cfb_in fb_in 0 {{10*cwire}}
Nfb1p fb_mid fb_in vdd_aux vdd_aux pmos_lvt l=20n nfin=2
Nfb1n fb_mid fb_in 0 0 nmos_lvt l=20n nfin=2
cfb_mid fb_mid 0 {{cwire}}
Nfb2p fb fb_mid vdd_aux vdd_aux pmos_lvt l=20n nfin=4
Nfb2n fb fb_mid 0 0 nmos_lvt l=20n nfin=4
cfb fb 0 {{10*cwire}}

xpfd ref fb up upb dn dnb vdd_dut 0 pfd

* the real pump at code 31 as the load, on its own supply
{load_lines()}

* Start from zero node voltages (uic): the operating point with the pump attached warns of a singular matrix,
* which the run checker treats as a failure. The warm-up cycles settle the latches.
.tran {max_step:.3g} {stop:.6e} 0 {max_step:.3g} uic
.control
run
wrdata {data_file} {probes}
.endc
.end
"""


def load_lines():
    lines = ["vcode code 0 {vdd}", "vhold hold 0 {vdd/2}", "rhold hold vctrl 10"]
    for net in ("up", "upb", "dn", "dnb"):
        lines.append(f"cload_{net} {net} 0 {{cwire}}")
    lines += ["xbias icp_ref vdd_aux 0 bias",
              "xcp up upb dn dnb vdd_aux code code code code code icp_ref vctrl dump vdd_aux 0 cp",
              "xugb vctrl dump vdd_aux 0 ugb",
              "cvctrl vctrl 0 {10*cwire}"]
    return "\n".join(lines)


def ref_edges(cycles):
    return PERIOD / 4 + EDGE / 2 + numpy.arange(cycles) * PERIOD


def simulate(environment, name, fb_edges, cycles, signals):
    data_file = f"{name}.dat"
    text, cpu = spicerun.run(deck(environment, fb_edges, cycles, signals, data_file), environment["dir"], name)
    return read_columns(environment["dir"] / data_file, len(signals)), cpu


def main():
    environment = netlists.nominal(spicerun.corner_environment())
    vdd = environment["vdd"]
    level = vdd / 2
    cpu_total = 0.0

    # input path calibration
    cycles = WARMUP_CYCLES + 1
    nominal = ref_edges(cycles)
    columns, cpu = simulate(environment, "pfd_align", nominal, cycles, ["v(ref)", "v(fb)"])
    cpu_total += cpu
    time, ref, fb = columns
    start = WARMUP_CYCLES * PERIOD
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")
    skew_in = edge_offsets(ref_rises[ref_rises > start], fb_rises)
    path_difference = float(numpy.mean(skew_in))
    print(f"fb reaches the detector {path_difference * 1e12:.2f} ps after ref", file=sys.stderr)

    # offset sweep
    schedule = [0] * WARMUP_CYCLES + [offset for offset in OFFSETS_PS for _ in range(CYCLES_PER_OFFSET)]
    cycles = len(schedule)
    fb_edges = ref_edges(len(schedule)) + numpy.array(schedule) * 1e-12 - path_difference
    signals = ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vdut)", "v(xpfd.reset)",
               "v(xpfd.reset_late)"]
    columns, cpu = simulate(environment, "pfd_sweep", fb_edges, cycles, signals)
    cpu_total += cpu
    time, ref, fb, up, upb, dn, dnb, current, reset, reset_late = columns
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")

    results = {}
    for index, offset in enumerate(OFFSETS_PS):
        first = WARMUP_CYCLES + index * CYCLES_PER_OFFSET
        start = first * PERIOD
        stop = start + CYCLES_PER_OFFSET * PERIOD
        refs = ref_rises[(ref_rises >= start) & (ref_rises < stop)]
        actual = float(numpy.mean(edge_offsets(refs, fb_rises)))
        window = (start - PERIOD / 4, stop - PERIOD / 4)
        up_width = mean_width(time, up, level, *window, CYCLES_PER_OFFSET)
        dn_width = mean_width(time, dn, level, *window, CYCLES_PER_OFFSET)
        results[offset] = (actual, up_width, dn_width, window)
        print(f"offset {offset:5d} ps (at detector {actual * 1e12:7.2f}): up {up_width * 1e12:7.2f} ps, "
              f"dn {dn_width * 1e12:7.2f} ps", file=sys.stderr)

    actual, up_width, dn_width, window = results[0]
    if abs(actual) > 0.5e-12:
        raise MeasurementError(f"zero offset landed at {actual * 1e12:.2f} ps at the detector")
    reset_ps = (up_width + dn_width) / 2 * 1e12
    mismatch_ps = (up_width - dn_width) * 1e12
    offsets = [results[offset][0] * 1e12 for offset in OFFSETS_PS]
    differences = [(results[offset][1] - results[offset][2]) * 1e12 for offset in OFFSETS_PS]
    gain_error = gain_error_pct(offsets, differences, *GAIN_RANGE_PS)
    start, stop = WARMUP_CYCLES * PERIOD - PERIOD / 4, (len(schedule)) * PERIOD - PERIOD / 4
    skew = max(worst_skew(time, up, upb, level, start, stop), worst_skew(time, dn, dnb, level, start, stop))
    reset_falls = crossings(time, reset, level, "fall")
    late_falls = crossings(time, reset_late, level, "fall")
    reset_falls = reset_falls[(reset_falls >= window[0]) & (reset_falls <= window[1])]
    if reset_falls.size != CYCLES_PER_OFFSET:
        raise MeasurementError(f"{reset_falls.size} reset pulses in lock, expected {CYCLES_PER_OFFSET}")
    reset_delay_ps = float(numpy.mean(edge_offsets(reset_falls, late_falls))) * 1e12
    power_uw = mean_power(time, current, vdd, window[0], window[1]) * 1e6

    # frequency detection, fb at 240 MHz
    # fb starts 2.5 ns behind and slips past a whole reference period, so a detector without frequency
    # memory would turn to dn pulses near the end of the run.
    fb_edges = ref_edges(1)[0] + FB_SLOW_LAG - path_difference + numpy.arange(FREQUENCY_CYCLES) * FB_SLOW_PERIOD
    fb_edges = fb_edges[fb_edges < FREQUENCY_CYCLES * PERIOD]
    columns, cpu = simulate(environment, "pfd_frequency", fb_edges, FREQUENCY_CYCLES, ["v(up)", "v(dn)"])
    cpu_total += cpu
    time, up, dn = columns
    frequency_ok = 1 if detects_frequency(time, up, dn, level, PERIOD, FREQUENCY_CYCLES * PERIOD) else 0

    spicerun.figure("reset_ps", reset_ps)
    spicerun.figure("reset_delay_ps", reset_delay_ps)
    spicerun.figure("updn_mismatch_ps", mismatch_ps)
    spicerun.figure("gain_error_pct", gain_error)
    spicerun.figure("skew_ps", skew * 1e12)
    spicerun.figure("power_uw", power_uw)
    spicerun.figure("freq_detect_ok", frequency_ok)
    print(f"ngspice CPU {cpu_total:.1f} s", file=sys.stderr)
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and of every simulator run it waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
