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


# Starts of the operating point, tried in turn while it reports a singular matrix: gmin stepping first; then with
# the output buffer's latch held; then with the latch held and the plain Newton iteration first.
STARTS = ((False, False), (True, False), (True, True))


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


def run_band(env, band, vctrls, period, folder):
    """One band's run: its log and the CPU seconds of the run that gave it.

    Runs of this cell stop on a time step too small at a bias node once the maximum step reaches 5 ps.
    2 ps has held so far and 1 ps always has, so a run that stops at 2 ps is repeated once at 1 ps, which
    throughout would double the sweep's CPU time. Any other failure, or a failure at 1 ps, raises.

    The output buffer's master latch is bistable at DC. Its operating point can report a singular matrix
    (at ff, at one point of band 5), and holding the latch in one state at the operating point can instead
    move the same warning to one of the ring's thermal nodes (at ss, in band 0, and at ff with 0.665 V and
    125 C). There the plain Newton start goes through clean. So a run that reports a singular matrix is
    repeated with the next of STARTS, and the last must be clean as well."""
    for index, (latch, direct) in enumerate(STARTS):
        for attempt, max_step in enumerate(MAX_STEPS):
            try:
                return spicerun.run(deck(env, band, vctrls, period, max_step, latch, direct), folder,
                                    f"vco_band{band:02d}")
            except spicerun.SimulationError as error:
                message = str(error).lower()
                if "singular matrix" in message and index < len(STARTS) - 1:
                    print(f"band {band}: singular matrix at the operating point, rerun with the buffer's latch held"
                          + (" and the plain Newton start" if STARTS[index + 1][1] else ""), file=sys.stderr)
                    break
                if "timestep too small" not in message or attempt == len(MAX_STEPS) - 1:
                    raise
                print(f"band {band}: time step too small at {max_step}, rerun at {MAX_STEPS[attempt + 1]}",
                      file=sys.stderr)


def sweep(env, bands, vctrls, folder):
    """{(band, vctrl): (freq_ghz, supply_ma)} for every band and vctrl given. Raises on any failed run or measure.

    Bands run fastest last and vctrl runs upward, so each run's length comes from the slower point before it."""
    folder = Path(folder)
    vctrls = sorted(float(value) for value in vctrls)
    results = {}
    period = 1 / (SLOWEST_GHZ * 1e9)
    cpu_total = 0.0
    for band in sorted(bands):
        text, cpu = run_band(env, band, vctrls, period, folder)
        cpu_total += cpu
        points = parse_points(text, vctrls)
        for vctrl, value in points.items():
            results[(band, vctrl)] = value
        period = 1 / (points[round(vctrls[0], 6)][0] * 1e9)
        print(f"band {band}: {points[round(vctrls[0], 6)][0]:.3f} to {points[round(vctrls[-1], 6)][0]:.3f} GHz, "
              f"{cpu:.1f} s", file=sys.stderr)
    sweep.cpu_seconds = cpu_total
    return results
