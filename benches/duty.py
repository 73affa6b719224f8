"""Duty cycle of the output clock at 5.0 GHz, ring and output buffer on transistors, over the fixed mismatch seeds."""
import argparse
import math
import resource
import statistics
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402
import vco_sweep  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from waves import read_unique  # noqa: E402

STUB = ROOT / "spice" / "clock_stub.sp"
TARGET_HZ = 5.0e9
# The duty moves by up to 0.05 point per % of frequency, so 0.3% holds it within 0.015 point of its value at 5.0 GHz
TOLERANCE = 0.003
MAX_RUNS = 6
MAX_STEPS = ("2p", "1p")

# ngspice holds a 2 ps step through the buffer's output edges unless its step control is tightened, and the duty at
# clk_out then errs by up to 0.07 point over the measured cycles (seeds 3 and 9 at ff, against a 0.5 ps run). With
# trtol=3 those runs at tt, ss and ff stay within 0.025 point, for 1 to 17% more time points.
STEP_CONTROL = ".option trtol=3"

# Every run starts from the running state of the ring and of the buffer's coupling capacitor (see deck), so the
# duty is flat from the third cycle on. One run length serves the band probes, the search and the duty, with two
# spare cycles for the phase of the first edges and for a part that runs slower than 5.0 GHz.
SETTLE_CYCLES = 3
MEASURED_CYCLES = 5
RUN_CYCLES = SETTLE_CYCLES + MEASURED_CYCLES + 2
PROBE_SETTLE_CYCLES = 2

# The buffer's input node a starts each run where the run before it asked for. A run counts as settled when the
# mean of b and the mean of a over the measured cycles differ by at most CHARGE_TOLERANCE_V, which holds the duty
# within 0.025 point of its settled value (0.024 point per mV at ss). That difference falls by about 0.7 mV for
# each mV that a starts higher (0.72 at ss, 0.59 at tt and 0.39 at ff, where the bias time constant is shorter).
# Each part measures that gain from two of its runs at one band and vctrl, and the seeds begin with the nominal
# part's, or with CHARGE_GAIN where it has none.
CHARGE_TOLERANCE_V = 1e-3
CHARGE_GAIN = 0.70
CHARGE_GAINS = (0.3, 1.2)
CHARGE_LIMIT_V = 0.15

# The first step of the nominal search assumes a gain of 0.8 of the frequency per volt, close to the ring's own at
# every corner. The secant steps after it use the measured slope.
GAIN_GUESS = 0.8

WAVES = ("osc", "clk_out", "sink", "a", "b")


# Measurements

def clock_figures(time, value, level, start, cycles):
    """Duty in % and frequency in Hz over whole cycles from the first rise at or after start."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:g} s, need {cycles + 1}")
    rises = rises[:cycles + 1]
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles or numpy.any(falls <= rises[:-1]) or numpy.any(falls >= rises[1:]):
        raise MeasureError(f"{falls.size} falling edges inside {cycles} cycles, not one in each")
    span = rises[-1] - rises[0]
    return float(100.0 * numpy.sum(falls - rises[:-1]) / span), float(cycles / span)


def probe_frequency(time, value, level, start, least=2):
    """Mean frequency in Hz over every whole cycle after start, at least least of them."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < least + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:g} s, need {least + 1}")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def window_mean(time, value, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule with both ends interpolated."""
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"bad window {start!r} to {stop!r}")
    try:
        time = numpy.asarray(time, dtype=float)
        value = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be two flat series of the same length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("the waveform contains NaN or infinity")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    return float((numpy.interp(stop, time, area) - numpy.interp(start, time, area)) / (stop - start))


def charge_gap(time, osc, node_a, node_b, level, start, cycles):
    """Mean of b minus mean of a (V) over the whole osc cycles that clock_figures measures: the buffer's bias
    resistor carries no mean current, and the coupling capacitor holds its charge, when it is zero."""
    rises = crossings(time, osc, level, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges of osc after {start:g} s, need {cycles + 1}")
    first, last = rises[0], rises[cycles]
    return window_mean(time, node_b, first, last) - window_mean(time, node_a, first, last)


def next_charge(start, gap, gain=CHARGE_GAIN, limit=CHARGE_LIMIT_V):
    """Start of node a (V) for the next run from this run's start and gap, within +-limit."""
    for name, value in (("start", start), ("gap", gap)):
        if not (isinstance(value, float) and math.isfinite(value)):
            raise MeasureError(f"bad {name} {value!r} for the coupling capacitor")
    if not gain > 0:
        raise MeasureError(f"the charge gain must be positive, got {gain!r}")
    return min(max(start + gap / gain, -limit), limit)


def charge_gain(runs, least=2e-3, default=CHARGE_GAIN, bounds=CHARGE_GAINS):
    """How fast the gap falls with a's start, from the last two runs [(band, vctrl, start, gap)] at one band and
    vctrl whose starts differ by at least least, or default when there are none or the slope lies outside bounds."""
    for later in range(len(runs) - 1, 0, -1):
        band, vctrl, start, gap = runs[later]
        for earlier in range(later - 1, -1, -1):
            other = runs[earlier]
            if other[:2] == (band, vctrl) and abs(start - other[2]) >= least:
                gain = -(gap - other[3]) / (start - other[2])
                return gain if bounds[0] <= gain <= bounds[1] else default
    return default


def next_vctrl(points, target, gain, low, high):
    """vctrl of the next run from the runs so far [(vctrl, freq)]: a secant step through the last two, or after a
    single run a step along gain (df/dv over f, per volt). The result is clamped to [low, high]."""
    if not points:
        raise MeasureError("no run to step from")
    for vctrl, freq in points:
        if not (math.isfinite(vctrl) and math.isfinite(freq) and freq > 0):
            raise MeasureError(f"bad run ({vctrl!r} V, {freq!r} Hz)")
    last_v, last_f = points[-1]
    slope = gain * last_f
    if len(points) >= 2:
        before_v, before_f = points[-2]
        if last_v != before_v:
            slope = (last_f - before_f) / (last_v - before_v)
    if not (math.isfinite(slope) and slope > 0):
        raise MeasureError(f"the frequency does not rise with vctrl (slope {slope:g} Hz/V)")
    return min(max(last_v + (target - last_f) / slope, low), high)


class BandMissed(MeasureError):
    """The target lies beyond this band's tuning range; freq is the nearest the band came."""

    def __init__(self, message, freq):
        super().__init__(message)
        self.freq = freq


def neighbour(band, reached, target, bands=vco_sweep.BANDS):
    """The next band towards target: up when the band stayed below it, down when above."""
    following = band + 1 if reached < target else band - 1
    if not 0 <= following < bands:
        raise MeasureError(f"no band beyond {band} towards {target / 1e9:g} GHz")
    return following


def step_bands(locked, band, tried, bands=vco_sweep.BANDS):
    """locked(band) from band on, one band further towards 5.0 GHz each time the target lies beyond a band's tuning
    range, as the loop's band search goes on for such a part. tried gets every band in the order run. Raises when
    the target falls in the gap between two bands or beyond the last band."""
    direction = 0
    while True:
        tried.append(band)
        try:
            return locked(band)
        except BandMissed as missed:
            following = neighbour(band, missed.freq, TARGET_HZ, bands)
            if direction and following - band != direction:
                raise MeasureError(f"{TARGET_HZ / 1e9:g} GHz lies between bands {min(band, following)} and "
                                   f"{max(band, following)}") from missed
            direction = following - band
            print(f"band {band} misses {TARGET_HZ / 1e9:g} GHz ({missed}), band {following} next", file=sys.stderr)
            band = following


def search(run, start, gain, target, low, high, known=(), runs=MAX_RUNS, tolerance=TOLERANCE):
    """Runs run(vctrl) -> {"freq": Hz, "settled": bool, ...} from start until a settled run lies within tolerance
    (relative) of target. A run on target whose coupling capacitor has not settled is repeated at the same vctrl.

    known holds earlier (vctrl, freq) points for the first secant step. Returns (vctrl, figures, points), with
    points every (vctrl, freq) of this search. Raises after runs runs, or when the next step would repeat a run
    that missed the target."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise MeasureError(f"runs must be a positive integer, got {runs!r}")
    points, history, vctrl = [], list(known), start
    for count in range(1, runs + 1):
        figures = run(vctrl)
        freq = figures["freq"]
        points.append((vctrl, freq))
        history.append((vctrl, freq))
        on_target = abs(freq / target - 1) <= tolerance
        if on_target and figures["settled"]:
            return vctrl, figures, points
        if count == runs or on_target:
            continue
        following = next_vctrl(history, target, gain, low, high)
        if abs(following - vctrl) < 1e-6:
            raise BandMissed(f"{target / 1e9:g} GHz lies outside vctrl {low:.4f} to {high:.4f} V "
                             f"({freq / 1e9:.4f} GHz at {vctrl:.4f} V)", freq)
        vctrl = following
    found = ", ".join(f"{freq / 1e9:.4f} GHz at {vctrl:.4f} V" for vctrl, freq in points)
    raise MeasureError(f"no settled run within {tolerance:.1%} of {target / 1e9:g} GHz after {runs} runs: {found}")


def nearest_band(frequencies, target):
    """The band whose frequency is nearest target, from below or above; the lower band on a tie."""
    if not frequencies:
        raise MeasureError("no band measured")
    for band, freq in frequencies.items():
        if not (isinstance(freq, float) and math.isfinite(freq) and freq > 0):
            raise MeasureError(f"bad frequency {freq!r} for band {band}")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def choose_band(probe, target, bands=vco_sweep.BANDS):
    """(band, {band: freq}): bisection for the lowest band at or above target, then the nearer of it and the band
    below. probe(band) gives the frequency at the middle of the tuning range; bands count upward in frequency."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = probe(band)
        return measured[band]

    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = {low: frequency(low)}
    if low > 0:
        candidates[low - 1] = frequency(low - 1)
        if candidates[low - 1] >= candidates[low]:
            raise MeasureError(f"band {low - 1} runs at {candidates[low - 1] / 1e9:.3f} GHz and band {low} at "
                               f"{candidates[low] / 1e9:.3f} GHz, so the bands do not rise with the code")
    return nearest_band(candidates, target), measured


def widest(duties, centre=50.0):
    """Key of the duty furthest from centre; the first such key on a tie."""
    if not duties:
        raise MeasureError("no duty to judge")
    for key, value in duties.items():
        if not (isinstance(value, float) and math.isfinite(value)):
            raise MeasureError(f"bad duty {value!r} for {key}")
    return max(duties, key=lambda key: abs(duties[key] - centre))


# Decks

def deck(env, netlist, band, vctrl, cycles, data, max_step, layout, charge=0.0, latch=False, direct=False):
    vdd = env["vdd"]
    stop = cycles / TARGET_HZ
    levels = vco_sweep.band_levels(band, vdd)
    plates = vco_seeds.plate_levels(band, layout, vdd)
    lines = [f"* duty: vco band {band} at vctrl {vctrl:.6f} V with the loop's own load",
             f".include {env['header']}",
             f".include {netlist}",
             f".include {STUB}",
             vco_sweep.options(direct),
             STEP_CONTROL,
             "",
             "* supplies, the load cells on their own",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vload vload 0 {vdd}",
             "",
             "* vctrl from a source through the resistance of a filter",
             f"Vctl vctrl_source 0 {vctrl:.6f}",
             "Rctl vctrl_source vctrl {2k*rspread}",
             "Cctl vctrl 0 {cwire}"]
    for k in range(vco_sweep.LINES - 1, -1, -1):
        lines.append(f"Vband{k} band{k} 0 {levels[k]}")
    lines += ["",
              "Xvco vctrl " + " ".join(f"band{k}" for k in range(vco_sweep.LINES - 1, -1, -1)) + " osc vdd vss vco",
              "",
              "* the loop's own osc load: prescaler, output buffer with oe high into its stub, the long osc net",
              "Xprescaler osc 0 pout vload 0 prescaler",
              "Cpout pout 0 {cwire}",
              "Xoutbuf osc vload clk_out vload 0 outbuf",
              "Xstub clk_out vload 0 clock_stub",
              "Cosc osc 0 {10*cwire}",
              "",
              "* Start in the running state. The kick leaves osc low, the off elements' plates sit at their pumped",
              "* levels, and a starts where the run before found the coupling capacitor's running charge. From a",
              "* held at 0 V and the plates at 0 V the duty crept by up to 0.35 point over the next 10 ns.",
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xoutbuf.a)={charge:.6f}"
              + "".join(f" v(xvco.{plate})={volts:.4f}" for plate, volts in plates.items())
              + (" v(xoutbuf.mb)=0" if latch else ""),
              ".save v(osc) v(clk_out) v(xstub.sink) v(xoutbuf.a) v(xoutbuf.b)",
              f".tran {max_step} {stop:.6e} 0 {max_step}",
              "",
              ".control",
              "run",
              f"wrdata {data} v(osc) v(clk_out) v(xstub.sink) v(xoutbuf.a) v(xoutbuf.b)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + _children_cpu()


def simulate(env, netlist, band, vctrl, cycles, folder, name, layout, charge=0.0, memo=None):
    """(time, {osc, clk_out, sink, a, b}, cpu) of one run. cpu counts every attempt, failed ones too.

    The run goes through the oscillator runs' ladder of starts (vco_sweep.run_starts): a run whose operating point
    fails or reports a singular matrix is repeated with the buffer's master latch held, since the latch is bistable
    at DC, and then with the plain Newton start as well, which clears the singular thermal nodes of the ring's
    starving devices. With memo, a part's later runs begin at the start that served it last. There is no nominal
    guess here, because the duty runs sit at other bands and control voltages than the guess. A run that stops on
    a time step too small at 2 ps is repeated once at 1 ps."""
    before = _children_cpu()
    data = f"{name}.dat"
    vco_sweep.run_starts(lambda max_step, latch, guess, direct: deck(env, netlist, band, vctrl, cycles, data, max_step,
                                                                     layout, charge, latch, direct),
                         folder, name, max_steps=MAX_STEPS, memo=memo)
    time, waves = read_unique(Path(folder) / data, WAVES)
    return time, waves, _children_cpu() - before


class Runner:
    """Runs of one part, each measured at VDD/2, with their count, CPU time and the start of node a."""

    def __init__(self, env, netlist, folder, prefix, layout, charge=0.0, gain=CHARGE_GAIN):
        self.env, self.netlist, self.folder, self.prefix = env, netlist, Path(folder), prefix
        self.layout = layout
        self.charge, self.gain = charge, gain
        self.charges = []
        self.memo = {"start": 0}
        self.count = 0
        self.cpu = 0.0

    def _run(self, band, vctrl):
        self.count += 1
        name = f"{self.prefix}_run{self.count}"
        before = _children_cpu()
        try:
            time, waves, _ = simulate(self.env, self.netlist, band, vctrl, RUN_CYCLES, self.folder, name,
                                      self.layout, self.charge, self.memo)
        finally:
            self.cpu += _children_cpu() - before
        return name, time, waves

    def frequency(self, band, vctrl):
        """Frequency of osc over the whole cycles after the second, for the band choice. The start of a is kept,
        since the probes run away from the band and vctrl that the part settles at."""
        level = self.env["vdd"] / 2
        name, time, waves = self._run(band, vctrl)
        freq = probe_frequency(time, waves["osc"], level, PROBE_SETTLE_CYCLES / TARGET_HZ)
        (self.folder / f"{name}.dat").unlink()
        print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz", file=sys.stderr)
        return freq

    def duty(self, band, vctrl):
        """Frequency of osc, duty at clk_out and at the sink, and the coupling capacitor's gap over MEASURED_CYCLES
        after SETTLE_CYCLES. The next run's start of a follows from the gap. A run too slow to hold the measured
        cycles gives its frequency alone and counts as unsettled."""
        level = self.env["vdd"] / 2
        name, time, waves = self._run(band, vctrl)
        start = SETTLE_CYCLES / TARGET_HZ
        rises = crossings(time, waves["osc"], level, "rise")
        if numpy.count_nonzero(rises >= start) < MEASURED_CYCLES + 1:
            freq = probe_frequency(time, waves["osc"], level, start)
            print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, too slow for the measured cycles",
                  file=sys.stderr)
            return {"freq": freq, "settled": False}
        _, freq = clock_figures(time, waves["osc"], level, start, MEASURED_CYCLES)
        duty, _ = clock_figures(time, waves["clk_out"], level, start, MEASURED_CYCLES)
        sink, _ = clock_figures(time, waves["sink"], level, start, MEASURED_CYCLES)
        gap = charge_gap(time, waves["osc"], waves["a"], waves["b"], level, start, MEASURED_CYCLES)
        charge = self.charge
        self.charges.append((band, vctrl, charge, gap))
        self.gain = charge_gain(self.charges, default=self.gain)
        self.charge = next_charge(charge, gap, self.gain)
        settled = abs(gap) <= CHARGE_TOLERANCE_V
        print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, duty {duty:.2f} % at clk_out, "
              f"{sink:.2f} % at the sink, a from {charge * 1e3:+.1f} mV, gap {gap * 1e3:+.2f} mV", file=sys.stderr)
        return {"freq": freq, "duty": duty, "sink": sink, "gap": gap, "charge": charge, "settled": settled}

    def locked(self, band, start, gain, low, high, known=()):
        """(vctrl, figures, search points): the settled run at 5.0 GHz within MAX_RUNS runs."""
        return search(lambda value: self.duty(band, value), start, gain, TARGET_HZ, low, high, known=known)


def seeds_given(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=None,
                        help="run seeds 1 to SEEDS instead of the fixed sign-off seeds")
    options = parser.parse_args(argv)
    if options.seeds is None:
        return list(mismatch.SEEDS)
    if options.seeds < 1:
        parser.error("--seeds must be 1 or more")
    return list(range(1, options.seeds + 1))


def measured_gain(history):
    """Relative gain (per volt) of the last two distinct runs of a search, or GAIN_GUESS."""
    (before_v, before_f), (last_v, last_f) = history[-2], history[-1]
    return (last_f - before_f) / (last_v - before_v) / last_f if last_v != before_v else GAIN_GUESS


def main(argv=None):
    seeds = seeds_given(argv)
    env = spicerun.corner_environment()
    if not STUB.is_file():
        raise spicerun.SimulationError(f"no stub netlist {STUB}")
    env = dict(env, header=env["header"].resolve(), netlist=env["netlist"].resolve(), dir=env["dir"].resolve())
    folder = env["dir"]
    layout = vco_seeds.elements(env["netlist"].read_text())
    env = netlists.nominal(env)
    vdd = env["vdd"]
    low, high = 2 / 7 * vdd, 5 / 7 * vdd

    # band and vctrl of the nominal part
    nominal = Runner(env, env["netlist"], folder, "nominal", layout)
    band, probed = choose_band(lambda code: nominal.frequency(code, vdd / 2), TARGET_HZ)
    middle = probed[band]
    side = "below" if middle < TARGET_HZ else "above"
    print(f"band {band}: {middle / 1e9:.4f} GHz at VDD/2, the nearest to {TARGET_HZ / 1e9:g} GHz, from {side}",
          file=sys.stderr)
    known = [(vdd / 2, middle)]
    start = vdd / 2 if abs(middle / TARGET_HZ - 1) <= TOLERANCE else next_vctrl(known, TARGET_HZ, GAIN_GUESS, low,
                                                                               high)
    vctrl, figures, points = nominal.locked(band, start, GAIN_GUESS, low, high, known=known)
    gain = measured_gain(known + points)
    slope = nominal.gain
    print(f"nominal: band {band}, vctrl {vctrl:.4f} V, {figures['freq'] / 1e9:.4f} GHz, duty {figures['duty']:.2f} %, "
          f"sink {figures['sink']:.2f} %, gain {gain * figures['freq'] / 1e9:.2f} GHz/V, a from "
          f"{figures['charge'] * 1e3:+.1f} mV, gap gain {slope:.2f}, {nominal.count} runs, CPU {nominal.cpu:.1f} s",
          file=sys.stderr)

    # every seed, from the nominal vctrl, gains and start of a
    duties, failed, cpu_total = {}, [], nominal.cpu
    for seed in seeds:
        seed_folder = folder / f"seed{seed:03d}"
        netlist = netlists.seed_netlist(env, seed, seed_folder)
        runner = Runner(env, netlist, seed_folder, f"seed{seed:03d}", layout, charge=nominal.charge, gain=slope)
        tried = []
        try:
            found, result, _ = step_bands(lambda code: runner.locked(code, vctrl, gain, low, high), band, tried)
        except (spicerun.SimulationError, MeasureError) as error:
            failed.append(seed)
            print(f"seed {seed} failed: {error}", file=sys.stderr)
            continue
        finally:
            cpu_total += runner.cpu
            steps = len(tried) - 1
            print(f"seed {seed}: band {tried[-1]}" + (f" after {steps} band step" + "s" * (steps > 1) if steps else "")
                  + f", {runner.count} runs, CPU {runner.cpu:.1f} s", file=sys.stderr)
        duties[seed] = result["duty"]
        spicerun.figure("duty_pct", result["duty"])
        spicerun.figure("duty_sink_pct", result["sink"])
        spicerun.figure("freq_ghz", result["freq"] / 1e9)
        spicerun.figure("vctrl_v", found)

    print(f"CPU {cpu_total:.1f} s in ngspice, {(cpu_total - nominal.cpu) / len(seeds):.1f} s a seed", file=sys.stderr)
    if duties:
        values = list(duties.values())
        spread = statistics.stdev(values) if len(values) > 1 else 0.0
        worst = widest(duties)
        print(f"duty at clk_out over {len(values)} seeds: mean {statistics.mean(values):.3f} %, sigma {spread:.3f} %, "
              f"min {min(values):.3f} %, max {max(values):.3f} %, furthest from 50 % seed {worst} "
              f"({duties[worst]:.3f} %)", file=sys.stderr)
    print(f"bench_cpu_s = {bench_cpu():.1f}")
    sys.stdout.flush()
    if failed:
        raise MeasureError(f"{len(failed)} of {len(seeds)} seeds found no 5.0 GHz run: {failed}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
