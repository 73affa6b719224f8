"""The vco cell's band lines and one-band deck, the ladder of starts that every oscillator run goes through, and
the nominal part's frequency over bands and control voltages."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402

SKIP_CYCLES = 3
AVERAGE_CYCLES = 6
MAX_STEPS = ("2p", "1p")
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


def sweep(env, bands, vctrls, folder):
    """{(band, vctrl): (freq_ghz, duty_pct)} for every band and vctrl given, on the merged netlist of the nominal
    part, from the stepped runs of vco_seeds.measure_points. Raises on any failed run or measure."""
    import vco_seeds  # it imports this module

    nominal = netlists.nominal(env, folder)
    points = [(band, float(vctrl)) for band in bands for vctrl in vctrls]
    measured = vco_seeds.measure_points(nominal, nominal["netlist"], points, folder, "vco_sweep")
    print(f"vco sweep: {len(measured['freq_hz'])} points, {measured['cpu_s']:.1f} CPU s", file=sys.stderr)
    return {key: (value / 1e9, measured["duty_pct"][key]) for key, value in measured["freq_hz"].items()}
