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
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from waves import read_unique  # noqa: E402

STUB = ROOT / "spice" / "clock_stub.sp"
TARGET_HZ = 5.0e9
TOLERANCE = 0.005
MAX_RUNS = 5
MAX_STEPS = ("2p", "1p")

# The buffer's coupling capacitor starts near its running charge (see deck), so 8 cycles settle the duty.
# The ring's period still creeps by 0.1 to 0.2 % after the short runs' window, so the seeds aim their short runs
# at 5.0 GHz times the nominal part's short-to-long frequency ratio, and land within 0.2 % of that.
SETTLE_CYCLES = 8
MEASURED_CYCLES = 12
DUTY_RUN_CYCLES = SETTLE_CYCLES + MEASURED_CYCLES + 2
SHORT_SETTLE_CYCLES = 6
SHORT_RUN_CYCLES = 13
SEARCH_TOLERANCE = 0.002

# The first step of the nominal search assumes a gain of 0.8 of the frequency per volt, close to the ring's own at
# every corner. The secant steps after it use the measured slope.
GAIN_GUESS = 0.8

WAVES = ("osc", "clk_out", "sink")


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
    """Runs run(vctrl) -> {"freq": Hz, ...} from start until a run lies within tolerance (relative) of target.

    known holds earlier (vctrl, freq) points for the first secant step. Returns (vctrl, figures, points), with
    points every (vctrl, freq) of this search. Raises after runs runs, or when the next step would repeat a run."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise MeasureError(f"runs must be a positive integer, got {runs!r}")
    points, history, vctrl = [], list(known), start
    for count in range(1, runs + 1):
        figures = run(vctrl)
        freq = figures["freq"]
        points.append((vctrl, freq))
        history.append((vctrl, freq))
        if abs(freq / target - 1) <= tolerance:
            return vctrl, figures, points
        if count == runs:
            break
        following = next_vctrl(history, target, gain, low, high)
        if abs(following - vctrl) < 1e-6:
            raise BandMissed(f"{target / 1e9:g} GHz lies outside vctrl {low:.4f} to {high:.4f} V "
                             f"({freq / 1e9:.4f} GHz at {vctrl:.4f} V)", freq)
        vctrl = following
    found = ", ".join(f"{freq / 1e9:.4f} GHz at {vctrl:.4f} V" for vctrl, freq in points)
    raise MeasureError(f"no run within {tolerance:.1%} of {target / 1e9:g} GHz after {runs} runs: {found}")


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

def deck(env, netlist, band, vctrl, cycles, data, max_step, latch=False, direct=False):
    vdd = env["vdd"]
    stop = cycles / TARGET_HZ
    levels = vco_sweep.band_levels(band, vdd)
    lines = [f"* duty: vco band {band} at vctrl {vctrl:.6f} V with the loop's own load",
             f".include {env['header']}",
             f".include {netlist}",
             f".include {STUB}",
             vco_sweep.options(direct),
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
              "* The ring's kick leaves osc low at the operating point, and the buffer's input node a is held low",
              "* with it. The coupling capacitor then starts near its running charge (osc and a both centred near",
              "* mid-supply) instead of half a supply off, which would take about 8 ns to settle. Holding osc",
              "* itself at mid-supply did the same but left the operating point unsolved on some seeds.",
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xoutbuf.a)=0" + (" v(xoutbuf.mb)=0" if latch else ""),
              ".save v(osc) v(clk_out) v(xstub.sink)",
              f".tran {max_step} {stop:.6e} 0 {max_step}",
              "",
              ".control",
              "run",
              f"wrdata {data} v(osc) v(clk_out) v(xstub.sink)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(env, netlist, band, vctrl, cycles, folder, name):
    """(time, {osc, clk_out, sink}, cpu) of one run. cpu counts every attempt, failed ones too.

    The run goes through the oscillator sweep's ladder of starts (vco_sweep.run_starts): a run whose operating
    point fails or reports a singular matrix is repeated with the buffer's master latch held, since the latch is
    bistable at DC, and then with the plain Newton start as well, which clears the singular thermal nodes of the
    ring's starving devices. There is no nominal guess here, because the duty runs sit at other bands and control
    voltages than the guess. A run that stops on a time step too small at 2 ps is repeated once at 1 ps."""
    before = _children_cpu()
    data = f"{name}.dat"
    vco_sweep.run_starts(lambda max_step, latch, guess, direct: deck(env, netlist, band, vctrl, cycles, data, max_step,
                                                                     latch, direct),
                         folder, name, max_steps=MAX_STEPS)
    time, waves = read_unique(Path(folder) / data, WAVES)
    return time, waves, _children_cpu() - before


class Runner:
    """Runs of one netlist, each measured at VDD/2, with their count and CPU time."""

    def __init__(self, env, netlist, folder, prefix):
        self.env, self.netlist, self.folder, self.prefix = env, netlist, Path(folder), prefix
        self.count = 0
        self.cpu = 0.0

    def _run(self, band, vctrl, cycles):
        self.count += 1
        name = f"{self.prefix}_run{self.count}"
        before = _children_cpu()
        try:
            time, waves, _ = simulate(self.env, self.netlist, band, vctrl, cycles, self.folder, name)
        finally:
            self.cpu += _children_cpu() - before
        return name, time, waves

    def frequency(self, band, vctrl):
        """Frequency of osc from a short run, for the band choice and the search."""
        level = self.env["vdd"] / 2
        name, time, waves = self._run(band, vctrl, SHORT_RUN_CYCLES)
        freq = probe_frequency(time, waves["osc"], level, SHORT_SETTLE_CYCLES / TARGET_HZ)
        (self.folder / f"{name}.dat").unlink()
        print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz", file=sys.stderr)
        return {"freq": freq}

    def duty(self, band, vctrl):
        """Frequency of osc and duty at clk_out and at the sink over MEASURED_CYCLES after SETTLE_CYCLES."""
        level = self.env["vdd"] / 2
        name, time, waves = self._run(band, vctrl, DUTY_RUN_CYCLES)
        start = SETTLE_CYCLES / TARGET_HZ
        _, freq = clock_figures(time, waves["osc"], level, start, MEASURED_CYCLES)
        duty, _ = clock_figures(time, waves["clk_out"], level, start, MEASURED_CYCLES)
        sink, _ = clock_figures(time, waves["sink"], level, start, MEASURED_CYCLES)
        print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.4f} GHz, duty {duty:.2f} % at clk_out, "
              f"{sink:.2f} % at the sink", file=sys.stderr)
        return {"freq": freq, "duty": duty, "sink": sink}

    def locked(self, band, start, gain, low, high, known=(), aim=TARGET_HZ):
        """(vctrl, duty run figures, search points): short runs to aim, then the duty run, within MAX_RUNS.

        aim is 5.0 GHz corrected for the short runs' bias, so that the duty run lands on 5.0 GHz."""
        vctrl, _, points = search(lambda value: self.frequency(band, value), start, gain, aim, low, high,
                                  known=known, runs=MAX_RUNS - 1, tolerance=SEARCH_TOLERANCE)
        figures = self.duty(band, vctrl)
        if abs(figures["freq"] / TARGET_HZ - 1) > TOLERANCE:
            raise MeasureError(f"{self.prefix}: the duty run at {vctrl:.4f} V runs at {figures['freq'] / 1e9:.4f} "
                               f"GHz, more than {TOLERANCE:.1%} from {TARGET_HZ / 1e9:g} GHz")
        return vctrl, figures, points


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


def main(argv=None):
    seeds = seeds_given(argv)
    env = spicerun.corner_environment()
    if not STUB.is_file():
        raise spicerun.SimulationError(f"no stub netlist {STUB}")
    env = dict(env, header=env["header"].resolve(), netlist=env["netlist"].resolve())
    folder = env["dir"].resolve()
    vdd = env["vdd"]
    low, high = 2 / 7 * vdd, 5 / 7 * vdd

    # band and vctrl of the nominal part
    nominal = Runner(env, env["netlist"], folder, "nominal")
    band, probed = choose_band(lambda code: nominal.frequency(code, vdd / 2)["freq"], TARGET_HZ)
    middle = probed[band]
    side = "below" if middle < TARGET_HZ else "above"
    print(f"band {band}: {middle / 1e9:.4f} GHz at VDD/2, the nearest to {TARGET_HZ / 1e9:g} GHz, from {side}",
          file=sys.stderr)
    known = [(vdd / 2, middle)]
    start = vdd / 2 if abs(middle / TARGET_HZ - 1) <= SEARCH_TOLERANCE else next_vctrl(known, TARGET_HZ, GAIN_GUESS,
                                                                                        low, high)
    vctrl, figures, points = nominal.locked(band, start, GAIN_GUESS, low, high, known=known)
    aim = TARGET_HZ * points[-1][1] / figures["freq"]
    history = known + points
    (before_v, before_f), (last_v, last_f) = history[-2], history[-1]
    gain = (last_f - before_f) / (last_v - before_v) / last_f if last_v != before_v else GAIN_GUESS
    print(f"nominal: band {band}, vctrl {vctrl:.4f} V, {figures['freq'] / 1e9:.4f} GHz, duty {figures['duty']:.2f} %, "
          f"sink {figures['sink']:.2f} %, gain {gain * last_f / 1e9:.2f} GHz/V, short runs aim at {aim / 1e9:.4f} GHz, "
          f"{nominal.count} runs, "
          f"CPU {nominal.cpu:.1f} s", file=sys.stderr)

    # every seed, from the nominal vctrl and gain
    duties, failed, cpu_total = {}, [], nominal.cpu
    for seed in seeds:
        netlist = folder / f"cells_seed{seed:03d}.spice"
        mismatch.write(env["netlist"], seed, netlist)
        runner = Runner(env, netlist, folder, f"seed{seed:03d}")
        tried = []
        try:
            found, result, _ = step_bands(lambda code: runner.locked(code, vctrl, gain, low, high, aim=aim), band,
                                          tried)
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

    print(f"CPU {cpu_total:.1f} s, {(cpu_total - nominal.cpu) / len(seeds):.1f} s a seed", file=sys.stderr)
    if duties:
        values = list(duties.values())
        spread = statistics.stdev(values) if len(values) > 1 else 0.0
        worst = widest(duties)
        print(f"duty at clk_out over {len(values)} seeds: mean {statistics.mean(values):.3f} %, sigma {spread:.3f} %, "
              f"min {min(values):.3f} %, max {max(values):.3f} %, furthest from 50 % seed {worst} "
              f"({duties[worst]:.3f} %)", file=sys.stderr)
    if failed:
        raise MeasureError(f"{len(failed)} of {len(seeds)} seeds found no 5.0 GHz run: {failed}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
