"""Closed-loop bench at N = 16: the settling run, then ten reference cycles on transistors alone."""
import argparse
import concurrent.futures
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402
import waves  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
N_FIRST, N_SECOND = 16, 17
ICP_UNIT = 6e-6
C1, C2 = 20e-12, 0.5e-12
NOMINAL_VDD = 0.7
R1 = 4e3
FC_AIM = 12e6
BLOCKS = ["refbuf", "pfd", "bias", "cp", "ugb", "lpf", "vforce"]

# settling run
PHASE_ERROR = 200e-12
STEP_AT = 400e-9
SETTLE_END = 880e-9
LOCK_WINDOW = 40
LOCK_PHASE_TOL = 100e-12
LOCK_FREQ_TOL = 1e-3
SETTLE_TOL = 10e-12
RELOCK_TOL = 1e-3
SPUR_CYCLES = 32
FIT_LIMIT = 0.02

# transistor runs
TEN_CYCLES = 10
TEN_CYCLE_LEAD = 20e-12
SIGN_THRESHOLD = 5e-12
WHOLE_CYCLES = 64
WHOLE_PHASE_ERROR = 100e-12


def time_average(time, value, start, stop):
    import numpy
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise spicerun.SimulationError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(numpy.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def say(text):
    print(text, file=sys.stderr, flush=True)


def codes(env):
    """Range of vctrl that the pump's compliance allows at this supply."""
    return 2 / 7 * env["vdd"], 5 / 7 * env["vdd"]


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# preset band and fit

def choose_band(env, folder):
    """The band whose range holds both 4.0 and 4.25 GHz with their mid-point nearest the middle of vctrl."""
    low, high = codes(env)
    middle = (low + high) / 2
    table = vco_sweep.sweep(env, list(range(16)), [low, middle, high], folder / "bands")
    best = None
    for band in range(16):
        bottom, centre, top = (table[(band, round(value, 6))][0] * 1e9 for value in (low, middle, high))
        if not (bottom < N_FIRST * FREF and N_SECOND * FREF < top):
            continue
        target = (N_FIRST + N_SECOND) / 2 * FREF
        score = abs(target - centre) / centre
        if best is None or score < best[0]:
            best = (score, band)
    if best is None:
        raise spicerun.SimulationError("no band holds both 4.0 and 4.25 GHz inside the vctrl range")
    return best[1]


def fit_band(env, band, folder):
    """Quadratic fit f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 over the band, in Hz."""
    import numpy
    low, high = codes(env)
    points = list(numpy.linspace(low - 0.05, high + 0.05, 9))
    table = vco_sweep.sweep(env, [band], points, folder / "fit")
    volts = numpy.array(points)
    hertz = numpy.array([table[(band, round(float(value), 6))][0] * 1e9 for value in points])
    v0 = (low + high) / 2
    k2, k1, f0 = numpy.polyfit(volts - v0, hertz, 2)
    worst = max(abs(numpy.polyval([k2, k1, f0], volts - v0) - hertz) / hertz)
    if worst > FIT_LIMIT:
        raise spicerun.SimulationError(f"the quadratic fit of band {band} is off by {worst * 100:.2f}%")
    return {"f0": f0, "k1": k1, "k2": k2, "v0": v0, "fit_error": worst, "low": low, "high": high}


def lock_voltage(fit, target):
    """vctrl at which the fitted oscillator runs at target (Hz)."""
    a, b, c = fit["k2"], fit["k1"], fit["f0"] - target
    if abs(a) < 1e-6 * abs(b):
        dv = -c / b
    else:
        root = b * b - 4 * a * c
        if root < 0:
            raise spicerun.SimulationError(f"the fitted band never reaches {target / 1e9:.3f} GHz")
        dv = min(((-b + math.sqrt(root)) / (2 * a), (-b - math.sqrt(root)) / (2 * a)), key=abs)
    volts = fit["v0"] + dv
    if "low" in fit and not fit["low"] <= volts <= fit["high"]:
        raise spicerun.SimulationError(f"{target / 1e9:.3f} GHz needs vctrl {volts:.3f} V, outside the band's range")
    return volts


def local_gain(fit, volts):
    return fit["k1"] + 2 * fit["k2"] * (volts - fit["v0"])


def trim_code(env, kvco):
    """Pump code for the aimed bandwidth, fc = Icp R1 Kvco / (2 pi N), as the gain trim sets it.

    The bias makes the unit current times R1 follow VDD, 24.3 mV a unit at 0.7 V in the pump bench."""
    unit_volts = ICP_UNIT * R1 * env["vdd"] / NOMINAL_VDD
    code = round(FC_AIM * 2 * math.pi * N_FIRST / (unit_volts * kvco))
    return min(max(code, 1), 31)


# decks

def header(env, behavioural=()):
    """Includes of the corner, the cells and the loop. Blocks named in behavioural are swapped for their
    spice/behavioural.sp models in a copy of the loop written into the deck."""
    lines = [f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'spice' / 'behavioural.sp'}", f".include {ROOT / 'spice' / 'clock_stub.sp'}"]
    loop = (ROOT / "spice" / "pll.sp").read_text()
    for block in behavioural:
        if f" {block}\n" not in loop:
            raise spicerun.SimulationError(f"the loop has no instance of {block}")
        loop = loop.replace(f" {block}\n", f" {block}_beh\n")
    if behavioural:
        lines.append(loop)
    else:
        lines.append(f".include {ROOT / 'spice' / 'pll.sp'}")
    # chgtol well below the default: with the default, the pump's switching stalls the time step at 4 ps
    return "\n".join(lines + [".option method=trap chgtol=1e-16"])


def lpf_inner_node():
    """The filter's R1-C1 node, which .ic presets with vctrl."""
    return "mid"


# One ring node is held low while the operating point is found, so the ring starts at once instead of
# resting at its mid-supply point, where the buffers and latches behind it have no clean DC state.
RING_START = "v(xloop.xvco.ring0)=0"


def settle_deck(env, fit, code, vlock, behavioural=()):
    low, high = codes(env)
    body = [f"* loop settling run at {env['corner']}", header(env, behavioural)]
    code_bits = bits(code, 5)
    level = lambda bit: "{vdd}" if bit else "0"  # noqa: E731
    body += [
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {PERIOD - 15e-12:.6g} 30p 30p {PERIOD / 2 - 30e-12:.6g} {PERIOD:.6g})",
        "rsource ref_src ref_in 200",
        "cref_in ref_in 0 {10*cwire}",
    ]
    for index, bit in zip(range(4, -1, -1), code_bits):
        body.append(f"vi{index} i{index} 0 {level(bit)}")
    body += ["vcp_en cp_en 0 {vdd}", "vforce_mid force_mid 0 0", "vforce_lo force_lo 0 0",
             "vforce_hi force_hi 0 0"]
    top = "pll_settle"
    body.append(f"xloop ref_in i4 i3 i2 i1 i0 cp_en force_mid force_lo force_hi vdd 0 {top}"
                f" f0={fit['f0']:.8g} k1={fit['k1']:.8g} k2={fit['k2']:.8g} v0={fit['v0']:.6g}"
                f" vlow={low - 0.1:.4g} vhigh={high + 0.1:.4g} nfirst={N_FIRST} nsecond={N_SECOND}"
                f" tstep={STEP_AT:.6g} psi0={PHASE_ERROR * FREF:.6g}")
    body.append(f".ic v(xloop.vctrl)={vlock:.6f} v(xloop.xlpf.{lpf_inner_node()})={vlock:.6f}"
                f" v(xloop.xosc.psi)={PHASE_ERROR * FREF:.6g}")
    body += [
        f".tran 1p {SETTLE_END:.6g} 0 4p",
        ".control",
        "run",
        "wrdata settle.dat v(xloop.ref) v(xloop.fb) v(xloop.vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def analyse_settle(env, folder, fit):
    time, columns = waves.read_unique(folder / "settle.dat", ["ref", "fb", "vctrl", "supply"])
    half = env["vdd"] / 2
    ref_edges = measure.crossings(time, columns["ref"], half, "rise")
    fb_edges = measure.crossings(time, columns["fb"], half, "rise")
    first_end = STEP_AT - PERIOD / 4
    before = [edge for edge in ref_edges if edge < first_end]
    fb_before = [edge for edge in fb_edges if edge < first_end]

    # phase-error case, judged on the cycles just before the N step
    locked_first, info_first = measure.lock_state(before, fb_before, LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_FREQ_TOL,
                                                  stop=first_end)
    static = measure.static_phase(before, fb_before, LOCK_WINDOW, stop=first_end)
    settle_phase = measure.settling_time(before, [edge - static for edge in fb_before], SETTLE_TOL, 0.0,
                                         stop=first_end)
    vlock = time_average(time, columns["vctrl"], STEP_AT - 20 * PERIOD, STEP_AT)
    kvco = local_gain(fit, vlock)
    spur = measure.spur_dbc(time, columns["vctrl"], FREF, kvco, STEP_AT - (SPUR_CYCLES + 2) * PERIOD, SPUR_CYCLES)

    # N from 16 to 17, judged at the end of the record
    locked_second, info_second = measure.lock_state(ref_edges, fb_edges, LOCK_WINDOW, LOCK_PHASE_TOL,
                                                    LOCK_FREQ_TOL, stop=time[-1])
    settle_freq = measure.frequency_settling_time(fb_edges, PERIOD, RELOCK_TOL, STEP_AT)
    return {
        "locked": int(locked_first and locked_second),
        "static_phase_ps": static * 1e12,
        "spur_dbc": spur,
        "settle_phase_ns": settle_phase * 1e9,
        "settle_freq_ns": settle_freq * 1e9,
        "vctrl_lock_v": vlock,
        "kvco_ghz_per_v": kvco / 1e9,
        "lock_info": (info_first, info_second),
    }


# transistor decks

TRANSISTOR_COLUMNS = ["ref", "fb", "vctrl", "supply", "osc", "clk", "mid"]

def transistor_deck(env, band, code, vlock, stop, ref_delay, enable_at, name):
    """The whole loop on transistors. ref_delay None holds the reference low (the pre-run)."""
    # The divider's TSPC outputs float at DC with the clock low, so every node gets 1 Gohm to ground for the
    # operating point. It leaks 0.35 nA from vctrl, 4e-6 of the pump current.
    body = [f"* loop on transistors at {env['corner']}", header(env), ".option rshunt=1e9 noopiter",
            "vdd vdd 0 {vdd}"]
    if ref_delay is None:
        body.append("vref ref_src 0 0")
    else:
        body.append(f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 30p 30p {PERIOD / 2 - 30e-12:.6g} {PERIOD:.6g})")
    body += ["rsource ref_src ref_in 200", "cref_in ref_in 0 {10*cwire}"]
    lines = [1 if index >= band else 0 for index in range(15)]
    for index in range(14, -1, -1):
        body.append(f"vb{index} b{index} 0 {'{vdd}' if lines[index] else '0'}")
    for index, bit in zip(range(4, -1, -1), bits(code, 5)):
        body.append(f"vi{index} i{index} 0 {'{vdd}' if bit else '0'}")
    m_value, s_value = N_FIRST // 2, N_FIRST % 2
    for index, bit in zip(range(3, -1, -1), bits(m_value, 4)):
        body.append(f"vm{index} m{index} 0 {'{vdd}' if bit else '0'}")
    body.append(f"vs s 0 {'{vdd}' if s_value else '0'}")
    if enable_at is None:
        body.append("vcp_en cp_en 0 0")
    else:
        body.append(f"vcp_en cp_en 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 20e-12:.6g} {{vdd}})")
    body += ["vforce_mid force_mid 0 0", "vforce_lo force_lo 0 0", "vforce_hi force_hi 0 0", "voe oe 0 {vdd}"]
    body.append("xloop ref_in clk_out b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0"
                " m3 m2 m1 m0 s cp_en force_mid force_lo force_hi oe vdd 0 pll")
    body.append(f".ic v(xloop.vctrl)={vlock:.6f} v(xloop.xlpf.{lpf_inner_node()})={vlock:.6f} {RING_START}")
    body += [
        f".tran 2p {stop:.6g} 0 2p",
        ".control",
        "run",
        f"wrdata {name}.dat v(xloop.ref) v(xloop.fb) v(xloop.vctrl) i(vdd) v(xloop.osc) v(clk_out)"
        f" v(xloop.xlpf.{lpf_inner_node()})",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def align(env, band, code, vlock, folder, lead, cycles, name):
    """Pre-run with the reference held low to find the divider's own fb edges, then place the reference on them.

    The pump is held off until the detector has seen one aligned pair, so start-up edges leave vctrl alone."""
    pre_stop = 2.2 * PERIOD
    text, cpu_pre = spicerun.run(transistor_deck(env, band, code, vlock, pre_stop, None, None, "prerun"),
                                 folder, "prerun")
    time, columns = waves.read_unique(folder / "prerun.dat", TRANSISTOR_COLUMNS)
    fb_edges = [edge for edge in measure.crossings(time, columns["fb"], env["vdd"] / 2, "rise") if edge > 0.3e-9]
    if not fb_edges:
        raise spicerun.SimulationError("the divider gave no fb edge in the pre-run")
    first = fb_edges[0]
    if first - lead - 20e-12 < 0.1e-9:
        if len(fb_edges) < 2:
            raise spicerun.SimulationError("the divider gave one early fb edge only in the pre-run")
        first = fb_edges[1]
    # 20 ps for refbuf between the source and the detector's ref input
    ref_delay = first - lead - 20e-12
    enable_at = ref_delay + PERIOD + PERIOD / 2
    stop = enable_at + cycles * PERIOD + PERIOD / 4
    deck = transistor_deck(env, band, code, vlock, stop, ref_delay, enable_at, name)
    text, cpu = spicerun.run(deck, folder, name)
    return enable_at, stop, cpu_pre + cpu


def analyse_transistors(env, folder, name, enable_at):
    """Count of oscillator edges in each fb period, and whether each cycle's pump charge has the sign of its
    phase error: fb late (positive offset) must raise vctrl, fb early must lower it."""
    import numpy
    time, columns = waves.read_unique(folder / f"{name}.dat", TRANSISTOR_COLUMNS)
    half = env["vdd"] / 2
    ref_edges = measure.crossings(time, columns["ref"], half, "rise")
    fb_edges = measure.crossings(time, columns["fb"], half, "rise")
    osc_edges = measure.crossings(time, columns["osc"], half, "rise")
    window_fb = [edge for edge in fb_edges if edge > enable_at]
    counts = [sum(1 for edge in osc_edges if first <= edge < second)
              for first, second in zip(window_fb, window_fb[1:])]
    pairs, missing = measure.pair_edges([e for e in ref_edges if e > enable_at], window_fb, stop=time[-1])

    # The filter's charge over cspread, C1 v(mid) + C2 v(vctrl), just before each pair. Its change over a cycle
    # is that cycle's net pump charge, which vctrl alone hides under the decaying kick of the last pulse.
    charge = C1 * columns["mid"] + C2 * columns["vctrl"]
    samples = [float(numpy.interp(min(ref, fb) - PERIOD / 10, time, charge)) for ref, fb in pairs]
    agree, judged = 0, 0
    for (ref, fb), before, after in zip(pairs, samples, samples[1:]):
        offset = fb - ref
        if abs(offset) < SIGN_THRESHOLD:
            continue
        judged += 1
        agree += int((after - before) * offset > 0)
    power = measure.average_power(time, -columns["supply"], env["vdd"], enable_at, time[-1])
    return {"counts": counts, "offsets": [fb - ref for ref, fb in pairs], "missing": len(missing),
            "sign_agree": agree, "sign_judged": judged, "power_mw": power * 1e3,
            "osc_ghz": measure.frequency([e for e in osc_edges if e > enable_at]) / 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true",
                        help="the whole loop on transistors, settling from a phase error (make loop)")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks of the settling run to take from spice/behavioural.sp")
    parser.add_argument("--skip-ten", action="store_true", help="settling run only")
    arguments = parser.parse_args()
    env = spicerun.corner_environment()
    folder = env["dir"]

    band = choose_band(env, folder)
    fit = fit_band(env, band, folder)
    vlock = lock_voltage(fit, N_FIRST * FREF)
    kvco = local_gain(fit, vlock)
    code = trim_code(env, kvco)
    say(f"preset band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, pump code {code},"
        f" fit error {fit['fit_error'] * 100:.2f}%")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")

    if arguments.whole:
        run_whole(env, folder, band, code, vlock, kvco)
        return

    behavioural = [block for block in arguments.behavioural.split(",") if block]

    def settle():
        settle_folder = folder / "settle"
        text, cpu = spicerun.run(settle_deck(env, fit, code, vlock, behavioural), settle_folder, "settle")
        return analyse_settle(env, settle_folder, fit), cpu

    def ten_cycles():
        ten_folder = folder / "ten"
        enable_at, stop, cpu = align(env, band, code, vlock, ten_folder, TEN_CYCLE_LEAD, TEN_CYCLES, "ten")
        return analyse_transistors(env, ten_folder, "ten", enable_at), cpu

    # the two runs are independent, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle)
        ten = None if arguments.skip_ten else pool.submit(ten_cycles)
        result, settle_cpu = settling.result()
        ten, ten_cpu = ten.result() if ten else (None, 0.0)

    say(f"settling run: CPU {settle_cpu:.0f} s, lock info {result['lock_info']}")
    say("from the settling run (refbuf, pfd, bias, cp, ugb, lpf, vforce on transistors, fitted oscillator and"
        " divider): static_phase_ps, spur_dbc, settle_phase_ns, settle_freq_ns")
    print(f"static_phase_ps = {result['static_phase_ps']:.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"settle_phase_ns = {result['settle_phase_ns']:.2f}")
    print(f"settle_freq_ns = {result['settle_freq_ns']:.2f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    if ten is None:
        say("locked is not printed without the ten-cycle run")
        return

    right_count = int(len(ten["counts"]) >= TEN_CYCLES - 1 and all(count == N_FIRST for count in ten["counts"]))
    right_sign = int(ten["sign_judged"] > 0 and ten["sign_agree"] == ten["sign_judged"] and not ten["missing"])
    say(f"ten cycles: counts {ten['counts']}, offsets {[round(o * 1e12, 1) for o in ten['offsets']]} ps,"
        f" correction sign right in {ten['sign_agree']} of {ten['sign_judged']} cycles, CPU {ten_cpu:.0f} s")
    say("from the ten-cycle run (every cell on transistors): ten_count_ok, ten_sign_ok, power_mw;"
        " locked needs both runs")
    print(f"ten_count_ok = {right_count}")
    print(f"ten_sign_ok = {right_sign}")
    print(f"ten_cpu_s = {ten_cpu:.1f}")
    print(f"power_mw = {ten['power_mw']:.3f}")

    # lock on transistors needs the settling run locked and the ten cycles right in count and sign
    print(f"locked = {int(result['locked'] and right_count and right_sign)}")


def run_whole(env, folder, band, code, vlock, kvco):
    whole_folder = folder / "whole"
    enable_at, stop, cpu = align(env, band, code, vlock, whole_folder, WHOLE_PHASE_ERROR, WHOLE_CYCLES, "whole")
    time, columns = waves.read_unique(whole_folder / "whole.dat", TRANSISTOR_COLUMNS)
    half = env["vdd"] / 2
    ref_edges = [e for e in measure.crossings(time, columns["ref"], half, "rise") if e > enable_at]
    fb_edges = [e for e in measure.crossings(time, columns["fb"], half, "rise") if e > enable_at - PERIOD / 4]
    osc_edges = [e for e in measure.crossings(time, columns["osc"], half, "rise") if e > stop - 20 * PERIOD]
    locked, info = measure.lock_state(ref_edges, fb_edges, 20, LOCK_PHASE_TOL, LOCK_FREQ_TOL, stop=time[-1])
    static = measure.static_phase(ref_edges, fb_edges, 20, stop=time[-1])
    spur = measure.spur_dbc(time, columns["vctrl"], FREF, kvco, stop - 18 * PERIOD, 16)
    power = measure.average_power(time, -columns["supply"], env["vdd"], stop - 20 * PERIOD, time[-1])
    say(f"whole loop: CPU {cpu:.0f} s for {stop * 1e9:.0f} ns, lock info {info}")
    print(f"locked = {int(locked)}")
    print(f"frequency_ghz = {measure.frequency(osc_edges) / 1e9:.5f}")
    print(f"static_phase_ps = {static * 1e12:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"whole_cpu_s = {cpu:.1f}")
    print(f"whole_cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        say(f"loop bench failed: {error}")
        sys.exit(1)
