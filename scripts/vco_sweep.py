"""Frequency and supply current of the vco cell over band codes and control voltages, on transistors."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402

SKIP_CYCLES = 3
AVERAGE_CYCLES = 6
MAX_STEPS = ("2p", "1p")
SLOWEST_GHZ = 0.8
BANDS = 16
LINES = 15


def band_levels(band, vdd):
    """Thermometer lines for band code c: line k is high for every k >= c."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band code {band} outside 0..{BANDS - 1}")
    return [vdd if k >= band else 0.0 for k in range(LINES)]


# Starts of the operating point, tried in turn while a run fails its operating point or reports a singular matrix.
# Each start keeps what the ones before it added: gmin stepping first; then .nodeset at the nominal part's V-to-I
# voltages, where the run has them; then the output buffer's latch held; then the plain Newton iteration first.
# A failed operating point and a singular matrix take the same next step, since seeded parts have failed at vpv
# from the first two starts and solved from the latch-held one.
OPERATING_POINT = ("singular matrix", "op failed", "operating point could not")


def starts(guess=None):
    """The ladder of (guess, latch, direct) starts for one run. Without a guess its rung is left out."""
    guess = guess or None
    ladder = [(None, False, False)] + ([(guess, False, False)] if guess else [])
    return ladder + [(guess, True, False), (guess, True, True)]


def failed_start(message):
    """True when a run's error means its operating point failed or went through a singular matrix."""
    lowered = message.lower()
    return any(text in lowered for text in OPERATING_POINT)


def next_start_text(before, after):
    if after[0] and not before[0]:
        return "from the nominal part's V-to-I voltages"
    if after[2] and not before[2]:
        return "with the plain Newton start as well"
    return "with the buffer's latch held"


def run_starts(text, folder, name, guess=None, max_steps=MAX_STEPS, memo=None):
    """(log, CPU seconds) of one run, through the ladder of starts. text(max_step, latch, guess, direct) gives the
    deck.

    A run whose operating point fails or reports a singular matrix is repeated from the next start, and a run
    that stops on a time step too small is repeated once at the next (shorter) maximum step within the same start.
    The last start alone accepts a singular matrix at a thermal node that gmin stepping recovered from
    (spicerun.unrecovered). A failure at the last start, a second time step too small or any other failure
    raises. With memo, the run begins at memo["start"] and leaves there the start that gave it, so that a sweep's
    next band skips the starts that its neighbour already failed: a failed start still runs the whole deck."""
    ladder = starts(guess)
    where = f"{Path(folder).name}/{name}"
    first = min(memo.get("start", 0), len(ladder) - 1) if memo is not None else 0
    for index, (start_guess, latch, direct) in enumerate(ladder):
        if index < first:
            continue
        for attempt, max_step in enumerate(max_steps):
            try:
                result = spicerun.run(text(max_step, latch, start_guess, direct), folder, name,
                                      thermal_recovery=index == len(ladder) - 1)
                if memo is not None:
                    memo["start"] = index
                return result
            except spicerun.SimulationError as error:
                message = str(error)
                if failed_start(message):
                    if index == len(ladder) - 1:
                        raise
                    kind = "singular matrix" if "singular matrix" in message.lower() else "no operating point"
                    print(f"{where}: {kind}, rerun {next_start_text(ladder[index], ladder[index + 1])}",
                          file=sys.stderr)
                    break
                if "timestep too small" not in message.lower() or attempt == len(max_steps) - 1:
                    raise
                print(f"{where}: time step too small at {max_step}, rerun at {max_steps[attempt + 1]}",
                      file=sys.stderr)


def options(direct=False):
    text = "method=trap chgtol=1e-16 noopiter rshunt=1e9"
    return ".option " + (text.replace(" noopiter", "") if direct else text)


def deck(env, band, vctrls, first_period, max_step, latch=False, direct=False):
    vdd = env["vdd"]
    half = vdd / 2

    # ASAP7 stops early here unless the charge tolerance is tightened, and the plain Newton start at the
    # operating point reports a singular thermal node, so gmin stepping goes first. The prescaler's TSPC nodes
    # float at DC, so every node gets 1 Gohm to ground, as in the divider and loop decks.
    lines = [f"* vco band {band} over vctrl",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {ROOT / 'spice' / 'clock_stub.sp'}",
             options(direct),
             "",
             "* supplies, the load inverters on their own",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vload vload 0 {vdd}",
             f"Vctl vctrl 0 {vctrls[0]}"]
    levels = band_levels(band, vdd)
    for k in range(LINES - 1, -1, -1):
        lines.append(f"Vband{k} band{k} 0 {levels[k]}")

    lines += ["",
              "Xvco vctrl " + " ".join(f"band{k}" for k in range(LINES - 1, -1, -1)) + " osc vdd vss vco",
              "",
              "* the loop's own osc load: prescaler, output buffer with its stub, and the long osc net",
              "* The load cells sit on their own supply so the ring's current stays apart.",
              "Xprescaler osc 0 pout vload 0 prescaler",
              "Cpout pout 0 {cwire}",
              "Xoutbuf osc vload clk_out vload 0 outbuf",
              "Xstub clk_out vload 0 clock_stub",
              "Cosc osc 0 {10*cwire}",
              "",
              "* break the ring's symmetry at the operating point",
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={vdd}" + (" v(xoutbuf.mb)=0" if latch else ""),
              ".save v(osc) vdd#branch",
              "",
              ".control",
              f"let period = {first_period:.6e}"]
    for vctrl in vctrls:
        lines += [f"alter vctl dc = {vctrl:.6f}",
                  f"let tstop = {SKIP_CYCLES + AVERAGE_CYCLES + 2}*period",
                  f"tran {max_step} $&tstop 0 {max_step}",
                  f"meas tran tfirst when v(osc)={half} rise={SKIP_CYCLES + 1}",
                  f"meas tran tlast when v(osc)={half} rise={SKIP_CYCLES + 1 + AVERAGE_CYCLES}",
                  "meas tran isupply avg i(vdd) from=$&tfirst to=$&tlast",
                  f"let period = (tlast - tfirst)/{AVERAGE_CYCLES}",
                  f'echo "point {vctrl:.6f} $&tfirst $&tlast $&isupply"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def parse_points(text, vctrls):
    """Frequency (GHz) and supply current (mA) for each vctrl of one band's log. Every point must be there once."""
    found = {}
    for match in POINT.finditer(text):
        vctrl, first, last, current = (float(value) for value in match.groups())
        if not last > first > 0:
            raise spicerun.SimulationError(f"edge times out of order at vctrl {vctrl}: {first}, {last}")
        key = round(vctrl, 6)
        if key in found:
            raise spicerun.SimulationError(f"vctrl {vctrl} reported twice")
        found[key] = (AVERAGE_CYCLES / (last - first) / 1e9, -current * 1e3)
    missing = [vctrl for vctrl in vctrls if round(vctrl, 6) not in found]
    if missing:
        raise spicerun.SimulationError(f"no result for vctrl {missing}")
    return {round(vctrl, 6): found[round(vctrl, 6)] for vctrl in vctrls}


def run_band(env, band, vctrls, period, folder, memo=None):
    """One band's run: its log and the CPU seconds of the run that gave it.

    Runs of this cell stop on a time step too small at a bias node once the maximum step reaches 5 ps.
    2 ps has held so far and 1 ps always has, so a run that stops at 2 ps is repeated once at 1 ps, which
    throughout would double the sweep's CPU time.

    The output buffer's master latch is bistable at DC. Its operating point can report a singular matrix
    (at ff, at one point of band 5), and holding the latch in one state at the operating point can instead
    move the same warning to one of the ring's thermal nodes (at ss, in band 0, and at ff with 0.665 V and
    125 C). There the plain Newton start goes through clean. So the run goes through the ladder of starts
    (run_starts), without the guess, which only seeded parts use."""
    return run_starts(lambda max_step, latch, guess, direct: deck(env, band, vctrls, period, max_step, latch, direct),
                      folder, f"vco_band{band:02d}", memo=memo)


def sweep(env, bands, vctrls, folder):
    """{(band, vctrl): (freq_ghz, supply_ma)} for every band and vctrl given. Raises on any failed run or measure.

    Bands run fastest last and vctrl runs upward, so each run's length comes from the slower point before it."""
    folder = Path(folder)
    vctrls = sorted(float(value) for value in vctrls)
    results = {}
    period = 1 / (SLOWEST_GHZ * 1e9)
    cpu_total = 0.0
    memo = {"start": 0}
    for band in sorted(bands):
        text, cpu = run_band(env, band, vctrls, period, folder, memo)
        cpu_total += cpu
        points = parse_points(text, vctrls)
        for vctrl, value in points.items():
            results[(band, vctrl)] = value
        period = 1 / (points[round(vctrls[0], 6)][0] * 1e9)
        print(f"band {band}: {points[round(vctrls[0], 6)][0]:.3f} to {points[round(vctrls[-1], 6)][0]:.3f} GHz, "
              f"{cpu:.1f} s", file=sys.stderr)
    sweep.cpu_seconds = cpu_total
    return results
