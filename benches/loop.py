"""Closed-loop bench at N = 16: the settling run, ten cycles on transistors alone, and an odd-N divider check."""
import argparse
import concurrent.futures
import importlib.util
import math
import numbers
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import netlists  # noqa: E402
import pump_seeds  # noqa: E402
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
BLOCKS = ["refbuf", "pfd", "bias", "cp", "ugb", "lpf", "vforce", "vpreset", "vwin"]

# settling run
PHASE_ERROR = 200e-12
SETTLE_MAX_STEP = 200e-12
STEP_AT = 400e-9
SETTLE_END = 880e-9
LOCK_WINDOW = 40
LOCK_PHASE_TOL = 100e-12
LOCK_FREQ_TOL = 1e-3
SETTLE_TOL = 10e-12
RELOCK_TOL = 1e-3
SPUR_CYCLES = 32
MODEL_GRID_POINTS = 41
FIT_LIMIT = 0.02

# transistor runs
TEN_CYCLES = 10
TEN_CYCLE_LEAD = 20e-12
REF_EDGE = 30e-12
REFBUF_DELAY = 20e-12
SIGN_THRESHOLD = 5e-12
OSC_TOL = 5e-3
TEN_OFFSET_LIMIT = 100e-12
PRE_RUN_PERIODS = 1.25

# divider chain on transistors: N = 17 exercises the swallow counter and the divide-by-3 path
# Both N at both targets and at 5.0 GHz, above any overshoot of the N step, so that the model's divider has
# counts measured here for every frequency the preset case reaches.
DIVIDER_CHECKS = tuple((divide, hertz) for hertz in (N_FIRST * FREF, N_SECOND * FREF, 5.0e9)
                       for divide in (N_SECOND, N_FIRST))

# whole loop
WHOLE_CYCLES = 64
WHOLE_PHASE_ERROR = 100e-12
WHOLE_LOCK_WINDOW = 20
WHOLE_SPUR_CYCLES = 16
TAIL_SKIP = 16
TAIL_TAU_LOW = PERIOD
TAIL_ITERATIONS = 60
TAIL_RESIDUAL = 3e-12
TAIL_FLAT = 3e-12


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

def sweep_bands(env, folder):
    """Every band at the bottom, middle and top of the vctrl range."""
    low, high = codes(env)
    return vco_sweep.sweep(env, list(range(16)), [low, (low + high) / 2, high], folder / "bands")


def choose_band(env, folder, table=None):
    """The band whose range holds both 4.0 and 4.25 GHz with their mid-point nearest the middle of vctrl."""
    low, high = codes(env)
    middle = (low + high) / 2
    if table is None:
        table = sweep_bands(env, folder)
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
    return {"f0": f0, "k1": k1, "k2": k2, "v0": v0, "fit_error": worst, "low": low, "high": high,
            "table": {float(volt): float(value) for volt, value in zip(volts, hertz)}}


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
    # icp_ref is a current for cp_beh but the sink gate voltage for the transistor cp
    if ("bias" in behavioural) != ("cp" in behavioural):
        raise spicerun.SimulationError("bias and cp must be swapped together")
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

# The output buffer's master latch is bistable at DC. An operating point that reports a singular matrix is
# found again once with the latch held in one state (see run_transistors).
LATCH_START = "v(xloop.xoutbuf.mb)=0"


def vwin_start(vdd):
    """.ic values that start both of vwin's latches with their output low, as vctrl sits inside the window. Left
    to the operating point, each latch rests on its balanced point, and its resolution in the first tens of ps
    stopped the tt settling run with a time step too small at ref_in."""
    return f"v(xloop.xvwin.hi_qb)={vdd:.6g} v(xloop.xvwin.lo_qb)={vdd:.6g}"


# The settling run's step guard. ngspice keeps every step of an OSDI device within its $bound_step, so the guard
# holds the step at inside from before ahead of each edge to after_rise or after_fall behind it, and otherwise
# lets the step reach the next window. The fb edges fall at whole and half cycles of fref*t + psi, the
# reference's at whole and half periods of t - tref, with rate the fb frequency in GHz. vwin's comparators decide
# on the reference's falling edge, so that edge keeps the step for after_ref_fall: with 60 ps the tt run stopped
# with a time step too small at ref_in 75 ps after the second falling edge.
STEP_GUARD_VA = """`include "disciplines.vams"

module step_guard(psi, rate);
    inout psi, rate;
    electrical psi, rate;
    parameter real fref = 250e6;
    parameter real tref = 0;
    parameter real tstep = 1;
    parameter real inside = 4e-12;
    parameter real inside_fall = 4e-12;
    parameter real before = 60e-12;
    parameter real after_rise = 250e-12;
    parameter real after_fall = 60e-12;
    parameter real after_ref_fall = 250e-12;
    real t, step;

    analog function real window;
        input halves, frequency, step, hold_fall;
        real halves, frequency, step, hold_fall, frac, since, until, rising;
        begin
            frac = halves - floor(halves);
            rising = (floor(halves) - 2 * floor(halves / 2)) < 0.5;
            since = frac / (2 * frequency);
            until = (1 - frac) / (2 * frequency);
            if (since < (rising ? after_rise : hold_fall))
                window = rising ? inside : inside_fall;
            else if (until < before)
                window = rising ? inside_fall : inside;
            else
                window = min(step, until - before);
        end
    endfunction

    analog begin
        t = $abstime;
        step = window(2 * (fref * t + V(psi)), max(1e9 * V(rate), 0.1 * fref), 1, after_fall);
        step = window(2 * fref * (t - tref), fref, step, after_ref_fall);
        if (abs(t - tstep) < before)
            step = inside;
        else if (t < tstep)
            step = min(step, tstep - before - t);
        $bound_step(max(step, min(inside, inside_fall)));
    end
endmodule
"""


def step_guard(folder):
    """STEP_GUARD_VA compiled by OpenVAF into folder. Returns the path of the OSDI file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source, target = folder / "step_guard.va", folder / "step_guard.osdi"
    source.write_text(STEP_GUARD_VA)
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", source.name, "-o", target.name], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spicerun.SimulationError(f"the settling run's step guard did not compile: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise spicerun.SimulationError("the settling run's step guard did not compile: "
                                       + (done.stderr or done.stdout).strip()[-500:])
    return target


def run_transistors(build, folder, name):
    """spicerun.run of build(latch) with latch False, and once more with it True when the first run's operating
    point reports a singular matrix; the second run must be clean too. A singular matrix at a thermal node of
    mcounter at ss_wire2 went away with the latch held, and the loop starts the same way either way, because
    the latch follows oe within two cycles of the oscillator."""
    try:
        return spicerun.run(build(False), folder, name)
    except spicerun.SimulationError as error:
        if "singular matrix" not in str(error).lower():
            raise
        say(f"{name}: singular matrix at the operating point, rerun with the output buffer's latch held")
    return spicerun.run(build(True), folder, name)


PRESET_PORTS = "preset pcode3 pcode2 pcode1 pcode0"


def preset_off():
    """The preset DAC's enable and code, held low."""
    return [f"v{port} {port} 0 0" for port in PRESET_PORTS.split()]


# The settling deck stops now and then with a time step too small at ref_in, on a change as small as one cell
# more on vctrl, and gear then runs where trap stopped. A run that needs gear says so on stderr.
SETTLE_METHODS = ("trap", "gear")


def settle_deck(env, fit, code, vlock, guard, behavioural=()):
    """The settling run. guard is the compiled step guard (step_guard), which the fitted oscillator holds."""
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
             "vforce_hi force_hi 0 0"] + preset_off()
    top = "pll_settle"
    body.append(f"xloop ref_in i4 i3 i2 i1 i0 cp_en force_mid force_lo force_hi {PRESET_PORTS} vdd 0 {top}"
                f" f0={fit['f0']:.8g} k1={fit['k1']:.8g} k2={fit['k2']:.8g} v0={fit['v0']:.6g}"
                f" vlow={low - 0.1:.4g} vhigh={high + 0.1:.4g} nfirst={N_FIRST} nsecond={N_SECOND}"
                f" tstep={STEP_AT:.6g} psi0={PHASE_ERROR * FREF:.6g}")
    body.append(f".ic v(xloop.vctrl)={vlock:.6f} v(xloop.xlpf.{lpf_inner_node()})={vlock:.6f}"
                f" v(xloop.xosc.psi)={PHASE_ERROR * FREF:.6g} {vwin_start(env['vdd'])}")
    body += [
        f".tran 1p {SETTLE_END:.6g} 0 {SETTLE_MAX_STEP:.6g}",
        ".control",
        f"pre_osdi {Path(guard).resolve()}",
        "run",
        "wrdata settle.dat v(xloop.ref) v(xloop.fb) v(xloop.vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def settle_timing(ref_edges, fb_edges, stop, step_at=STEP_AT):
    """Lock, static phase and settling times from the ref and fb edges of a settling record.

    The transistor run and the model's preset run both go through here. The static phase comes from the cycles
    before the N step only, and the lock after the step from a window that lies wholly after it."""
    ref_edges = [float(edge) for edge in ref_edges]
    fb_edges = [float(edge) for edge in fb_edges]
    first_end = step_at - PERIOD / 4
    before = [edge for edge in ref_edges if edge < first_end]
    fb_before = [edge for edge in fb_edges if edge < first_end]

    # phase-error case, judged on the cycles just before the N step
    locked_first, info_first = measure.lock_state(before, fb_before, LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_FREQ_TOL,
                                                  stop=first_end)
    static = measure.static_phase(before, fb_before, LOCK_WINDOW, stop=first_end)
    settle_phase = measure.settling_time(before, [edge - static for edge in fb_before], SETTLE_TOL, 0.0,
                                         stop=first_end)

    # N from 16 to 17, judged at the end of the record
    judged = [edge for edge in ref_edges if edge < stop - PERIOD / 2]
    if len(judged) < LOCK_WINDOW or judged[-LOCK_WINDOW] < step_at:
        raise measure.MeasureError(f"the last {LOCK_WINDOW} reference cycles before {stop:.4g} s do not all lie"
                                   f" after the N step at {step_at:.4g} s")
    locked_second, info_second = measure.lock_state(ref_edges, fb_edges, LOCK_WINDOW, LOCK_PHASE_TOL,
                                                    LOCK_FREQ_TOL, stop=stop)
    settle_freq = measure.frequency_settling_time(fb_edges, PERIOD, RELOCK_TOL, step_at)
    return {
        "locked": int(locked_first and locked_second),
        "locked_first": int(locked_first),
        "locked_second": int(locked_second),
        "static_phase_ps": static * 1e12,
        "settle_phase_ns": settle_phase * 1e9,
        "settle_freq_ns": settle_freq * 1e9,
        "lock_info": (info_first, info_second),
    }


def settle_spur(time, vctrl, fit, step_at=STEP_AT):
    """Lock voltage, local gain and reference spur over the cycles just before the N step."""
    vlock = time_average(time, vctrl, step_at - 20 * PERIOD, step_at)
    kvco = local_gain(fit, vlock)
    spur = measure.spur_dbc(time, vctrl, FREF, kvco, step_at - (SPUR_CYCLES + 2) * PERIOD, SPUR_CYCLES)
    return {"spur_dbc": spur, "vctrl_lock_v": vlock, "kvco_ghz_per_v": kvco / 1e9}


def analyse_settle(env, folder, fit):
    time, columns = waves.read_unique(folder / "settle.dat", ["ref", "fb", "vctrl", "supply"])
    half = env["vdd"] / 2
    ref_edges = measure.crossings(time, columns["ref"], half, "rise")
    fb_edges = measure.crossings(time, columns["fb"], half, "rise")
    result = settle_timing(ref_edges, fb_edges, time[-1])
    result.update(settle_spur(time, columns["vctrl"], fit))
    result["first_offset_s"] = first_offset(ref_edges, fb_edges)
    return result


def first_offset(ref_edges, fb_edges):
    """fb - ref of the first pair: the phase error that the detector sees at the start, refbuf's delay included."""
    pairs, _ = measure.pair_edges(ref_edges, fb_edges)
    if not pairs:
        raise measure.MeasureError("no reference edge has a feedback edge")
    return pairs[0][1] - pairs[0][0]


def agreement(model, transistors):
    """agree_phase_pct and agree_freq_pct: |model - transistors| / transistors of the two settling times."""
    result = {}
    for key, name in (("settle_phase_ns", "agree_phase_pct"), ("settle_freq_ns", "agree_freq_pct")):
        values = []
        for source, record in (("model", model), ("transistors", transistors)):
            value = record.get(key) if isinstance(record, dict) else None
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise measure.MeasureError(f"{source} gives no {key}: {value!r}")
            values.append(float(value))
        if values[1] <= 0:
            raise measure.MeasureError(f"the transistor {key} is {values[1]}, not a settling time")
        result[name] = abs(values[0] - values[1]) / values[1] * 100
    return result


class ModelUnavailable(RuntimeError):
    pass


def model_parts():
    """Paths the model comparison needs, and the ones that are missing."""
    parts = {"driver": ROOT / "scripts" / "model.py", "blocks": ROOT / "scripts" / "blocks.py",
             "binary": ROOT / "build" / "model" / "Vpll_model"}
    return parts, [str(path.relative_to(ROOT)) for path in parts.values() if not path.exists()]


def script_module(name, path):
    """A file of scripts/ loaded by its path. A bench's own folder comes first on its import path, and there
    benches/model.py and benches/blocks.py are benches, not the driver and the block characterisation."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules[name] = module
    return sys.modules[name]


def model_driver(path):
    return script_module("model_driver", path)


def model_blocks(env, folder):
    """The pump (current per code and compliance), the detector's reset width and the forcing taps at this
    corner, measured the way make blocks measures them, on env's netlist (the merged one for nominal runs)."""
    parts, missing = model_parts()
    if missing:
        raise ModelUnavailable("missing " + ", ".join(missing))
    blocks = script_module("blocks_script", parts["blocks"])
    corner = dict(blocks.corner_environment(), netlist=env["netlist"])
    if env.get("cells"):
        corner["cells"] = env["cells"]
    pump, cpu_pump = blocks.run_pump(corner, folder / "pump")
    reset, cpu_reset = blocks.run_reset(corner, folder / "reset")
    vforce, cpu_vforce = blocks.run_vforce(corner, folder / "vforce")
    pump.update(reset)
    return {"corner": corner, "pump": pump, "vforce": vforce}, cpu_pump + cpu_reset + cpu_vforce


def divider_params(divided):
    """The model's divider from this bench's own counts: N = 16 and 17 at each checked input. The other N are
    not counted here and hold -1, which the preset case never reaches."""
    tested = sorted({hertz for _, hertz, _ in divided})
    counts = {str(divide): [-1] * len(tested) for divide in range(10, 21)}
    for divide, hertz, periods in divided:
        wrong = [count for count in periods if count != divide]
        counts[str(divide)][tested.index(hertz)] = (divide if len(periods) >= divider.PERIODS and not wrong
                                                    else wrong[0] if wrong else -1)
    right = [hertz for hertz in tested
             if all(counts[str(divide)][tested.index(hertz)] == divide for divide in (N_FIRST, N_SECOND))]
    fmax = 0.0
    for hertz in tested:
        if hertz not in right:
            break
        fmax = hertz
    return {"tested_hz": tested, "counts": counts, "fmax_hz": fmax,
            "rule": f"counted on transistors in the loop bench for N = {N_FIRST} and {N_SECOND} only"}


def neutral_sections(vdd, bands):
    """The model's vwin, preset and drift sections for the preset run, which holds the corner's temperature and
    supply, steps no band and never presets vctrl: the window at its design fractions of VDD, the DAC's design taps,
    and unit drift ratios. This bench measures none of the three."""
    hi, lo = 0.725, 0.275
    return {"vwin": {"source": "design values, unused by the preset run", "hi_v": hi * vdd, "lo_v": lo * vdd,
                     "hi_ratio": hi, "lo_ratio": lo, "decision_s": 100e-12, "kickback_c": 1e-15},
            "preset": {"source": "design values, unused by the preset run",
                       "tap_v": [(0.300 + 0.025 * k) * vdd for k in range(16)], "r_ohm": 1000.0},
            "drift": {"source": "unit ratios: the preset run holds temperature and supply",
                      "vctrl_ratios": [lo, hi], "temps_c": [-40.0, 25.0, 125.0], "supplies_v": [0.665, 0.7, 0.735],
                      "temp_ratio": [[[1.0] * 3 for _ in range(2)] for _ in range(bands)],
                      "supply_ratio": [[[1.0] * 3 for _ in range(2)] for _ in range(bands)]}}


def model_settling(env, band, code, vlock, phase_error, fit, bands, measured, divided, folder):
    """The model's preset run from the same start as the settling run, through settle_timing.

    Every parameter comes from this bench's own runs at the corner: the chosen band is the settling run's own
    quadratic fit on a 10 mV grid (a coarser table would put the model's lock voltage a millivolt away from the
    preset, a 0.1% frequency error at the start), the other bands come from the three-point band sweep (held
    flat beyond it, and never reached by the preset case), the pump, reset and forcing taps from model_blocks,
    the divider from the divider check, and the filter from the netlist's values at the corner's spread.
    phase_error is the offset that the transistor run's detector saw at its first edge pair (fb early is
    positive), which includes refbuf's delay."""
    import numpy
    parts, missing = model_parts()
    if missing:
        raise ModelUnavailable("missing " + ", ".join(missing))
    model = model_driver(parts["driver"])
    blocks = script_module("blocks_script", parts["blocks"])
    corner = measured["corner"]

    low, high = codes(env)
    volts = [float(value) for value in numpy.linspace(low - 0.05, high + 0.05, MODEL_GRID_POINTS)]
    points = [low, (low + high) / 2, high]
    freq = []
    for index in range(16):
        row = [bands[(index, round(value, 6))][0] * 1e9 for value in points]
        freq.append([float(value) for value in numpy.interp(volts, points, row)])
    freq[band] = [float(numpy.polyval([fit["k2"], fit["k1"], fit["f0"]], value - fit["v0"])) for value in volts]
    params = {
        "corner": env["corner"], "vdd": env["vdd"], "temp": corner["temp"], "rspread": corner["rspread"],
        "cspread": corner["cspread"], "cwire": corner["cwire"],
        "vco": {"vctrl_v": volts, "freq_hz": freq},
        "pump": measured["pump"],
        "filter": blocks.filter_values(Path(env["netlist"]).read_text(), corner),
        "vforce": measured["vforce"],
        "divider": divider_params(divided),
    }
    params.update(neutral_sections(env["vdd"], len(freq)))
    params = model.check_params(params)
    say(f"model preset: pump code {code} gives {params['pump']['code_up_a'][code] * 1e6:.2f} uA up and"
        f" {params['pump']['code_dn_a'][code] * 1e6:.2f} uA down at VDD/2, reset"
        f" {params['pump']['reset_s'] * 1e12:.1f} ps")
    trace = model.run_preset(params, band, code, vlock, phase_error, N_FIRST, N_SECOND, STEP_AT, SETTLE_END,
                             folder)
    return settle_timing(trace.ref_edges, trace.fb_edges, SETTLE_END)


def seed_phase(env, seed, code, vlock, kvco, folder):
    """Zero-charge phase offset and spur of one mismatch seed's detector and pump, at the preset code and vctrl."""
    seed_folder = Path(folder) / f"seed{seed:02d}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    netlist = netlists.seed_netlist(env, seed, seed_folder)
    return pump_seeds.zero_charge(env, netlist, seed_folder, code, vlock, kvco)


def seed_figures(seeded):
    """Print each seed's static phase and spur under the rows' own names, after the nominal settling run's."""
    if not seeded:
        return
    say("static_phase_ps and spur_dbc again for each fixed mismatch seed (10 mV sigma threshold offset on every"
        " device): refbuf, pfd, bias, cp, ugb, lpf and vforce on transistors at the preset code and vctrl, the"
        " feedback offset that gives zero net charge per reference cycle, and the spur from the ripple there")
    for seed, job in seeded:
        figures = job.result()
        print(f"static_phase_ps = {figures['offset_ps']:.3f}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")
        say(f"  seed {seed}: {figures['offset_ps']:+.2f} ps, {figures['spur_dbc']:.2f} dBc,"
            f" CPU {figures['cpu_s']:.0f} s")


def lock_gate(settled, count_ok, sign_ok, bounds_ok, divider_ok):
    """locked: every input must be 1. Anything but 0 or 1 is an error, not a pass."""
    gates = {"settled": settled, "count": count_ok, "sign": sign_ok, "bounds": bounds_ok, "divider": divider_ok}
    for name, value in gates.items():
        if isinstance(value, bool):
            value = int(value)
        if value not in (0, 1) or not isinstance(value, numbers.Integral):
            raise measure.MeasureError(f"lock input {name} is {value!r}, not 0 or 1")
    return int(all(int(value) == 1 for value in gates.values()))


def ten_verdict(ten):
    """Count, sign and bounds of the ten-cycle run: 16 oscillator edges per fb period, the pump charge with the
    sign of each phase error, the oscillator within OSC_TOL of 4.0 GHz and every offset within TEN_OFFSET_LIMIT."""
    counts, offsets = list(ten["counts"]), list(ten["offsets"])
    if not offsets:
        raise measure.MeasureError("the ten-cycle run paired no reference and fb edges")
    osc = float(ten["osc_ghz"]) * 1e9
    worst = max(abs(float(offset)) for offset in offsets)
    right_count = int(len(counts) >= TEN_CYCLES - 1 and all(count == N_FIRST for count in counts))
    right_sign = int(ten["sign_judged"] > 0 and ten["sign_agree"] == ten["sign_judged"] and not ten["missing"])
    bounded = int(abs(osc / (N_FIRST * FREF) - 1) <= OSC_TOL and worst <= TEN_OFFSET_LIMIT
                  and len(offsets) >= TEN_CYCLES and not ten["missing"])
    return {"ten_count_ok": right_count, "ten_sign_ok": right_sign, "ten_bounds_ok": bounded,
            "osc_ghz_ten": osc / 1e9, "ten_offset_ps": worst * 1e12}


# divider check

def divider_check(env, folder):
    """Input cycles per fb period of the transistor divider chain at each of DIVIDER_CHECKS."""
    corner = dict(env, dir=folder)
    results, cpu = [], 0.0
    for divide, hertz in DIVIDER_CHECKS:
        edges, _, _, spent = divider.simulate(corner, divide, hertz / 1e9)
        cpu += spent
        results.append((divide, hertz, divider.cycles_per_period(edges["clk"], edges["fb"])))
    return results, cpu


def divider_verdict(results):
    """1 when every checked N divided right over divider.PERIODS fb periods and N = 17 was among them."""
    if not results:
        raise measure.MeasureError("no divider case was run")
    checked = {divide for divide, _, _ in results}
    if N_SECOND not in checked:
        raise measure.MeasureError(f"the divider check has no case at N {N_SECOND}")
    wrong = sum(divider.divide_errors(counts, divide, divider.PERIODS) for divide, _, counts in results)
    return int(wrong == 0)


# transistor decks

TRANSISTOR_COLUMNS = ["ref", "fb", "vctrl", "supply", "osc", "clk", "mid"]

def transistor_deck(env, band, code, vlock, stop, ref_delay, enable_at, name, latch=False):
    """The whole loop on transistors. ref_delay None holds the reference low (the pre-run)."""
    # The divider's TSPC outputs float at DC with the clock low, so every node gets 1 Gohm to ground for the
    # operating point. It leaks 0.35 nA from vctrl, 4e-6 of the pump current.
    body = [f"* loop on transistors at {env['corner']}", header(env), ".option rshunt=1e9 noopiter",
            "vdd vdd 0 {vdd}"]
    if ref_delay is None:
        body.append("vref ref_src 0 0")
    else:
        body.append(f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g}"
                    f" {PERIOD / 2 - REF_EDGE:.6g} {PERIOD:.6g})")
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
    body += preset_off()
    body.append("xloop ref_in clk_out b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0"
                f" m3 m2 m1 m0 s cp_en force_mid force_lo force_hi {PRESET_PORTS} oe vdd 0 pll")
    body.append(f".ic v(xloop.vctrl)={vlock:.6f} v(xloop.xlpf.{lpf_inner_node()})={vlock:.6f} {RING_START}"
                f" {vwin_start(env['vdd'])}" + (f" {LATCH_START}" if latch else ""))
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
    # The alignment needs one fb edge after 0.3 ns, and the divider gives one within a period of its start.
    pre_stop = PRE_RUN_PERIODS * PERIOD
    text, cpu_pre = run_transistors(lambda latch: transistor_deck(env, band, code, vlock, pre_stop, None, None,
                                                                 "prerun", latch),
                                 folder, "prerun")
    time, columns = waves.read_unique(folder / "prerun.dat", TRANSISTOR_COLUMNS)
    fb_edges = [edge for edge in measure.crossings(time, columns["fb"], env["vdd"] / 2, "rise") if edge > 0.3e-9]
    if not fb_edges:
        raise spicerun.SimulationError("the divider gave no fb edge in the pre-run")
    first = fb_edges[0]
    # The source's delay is the start of its edge, whose middle comes half an edge later, and refbuf adds about
    # REFBUF_DELAY on the way to the detector.
    ahead = lead + REFBUF_DELAY + REF_EDGE / 2
    if first - ahead < 0.1e-9:
        if len(fb_edges) < 2:
            raise spicerun.SimulationError("the divider gave one early fb edge only in the pre-run")
        first = fb_edges[1]
    ref_delay = first - ahead
    enable_at = ref_delay + PERIOD + PERIOD / 2
    stop = enable_at + cycles * PERIOD + PERIOD / 4
    text, cpu = run_transistors(lambda latch: transistor_deck(env, band, code, vlock, stop, ref_delay, enable_at,
                                                             name, latch),
                                folder, name)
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
    parser.add_argument("--whole-cycles", type=int, default=WHOLE_CYCLES,
                        help="reference cycles of the whole-loop run after the pump is enabled")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks of the settling run to take from spice/behavioural.sp")
    parser.add_argument("--skip-ten", action="store_true", help="settling run only")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (settling, ten cycles, divider)")
    arguments = parser.parse_args()
    # two cycles of margin over the fit's need, for the cycle that the last pair loses to the record's end
    if arguments.jobs < 1 or arguments.whole_cycles < TAIL_SKIP + WHOLE_LOCK_WINDOW + 2:
        parser.error("--jobs must be at least 1 and --whole-cycles at least"
                     f" {TAIL_SKIP + WHOLE_LOCK_WINDOW + 2}")
    env = netlists.nominal(spicerun.corner_environment())
    folder = env["dir"]

    bands = sweep_bands(env, folder)
    band = choose_band(env, folder, bands)
    fit = fit_band(env, band, folder)
    vlock = lock_voltage(fit, N_FIRST * FREF)
    kvco = local_gain(fit, vlock)
    code = trim_code(env, kvco)
    say(f"preset band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, pump code {code},"
        f" fit error {fit['fit_error'] * 100:.2f}%")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")

    if arguments.whole:
        run_whole(env, folder, band, code, vlock, kvco, arguments.whole_cycles)
        print_bench_cpu()
        return

    behavioural = [block for block in arguments.behavioural.split(",") if block]
    guard = step_guard(folder / "settle")

    def settle():
        settle_folder = folder / "settle"
        deck = settle_deck(env, fit, code, vlock, guard, behavioural)
        text, cpu = spicerun.run_ladder(SETTLE_METHODS, lambda method: deck.replace(".option method=trap",
                                                                                    f".option method={method}"),
                                        settle_folder, "settle", ("timestep too small",),
                                        lambda method: f"again with method={method}")
        return analyse_settle(env, settle_folder, fit), cpu

    def ten_cycles():
        ten_folder = folder / "ten"
        enable_at, stop, cpu = align(env, band, code, vlock, ten_folder, TEN_CYCLE_LEAD, TEN_CYCLES, "ten")
        return analyse_transistors(env, ten_folder, "ten", enable_at), cpu

    # independent runs, one ngspice thread each; the short divider runs go first so that two jobs do not
    # leave them behind the long ones
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        dividing = None if arguments.skip_ten else pool.submit(divider_check, env, folder / "divider")
        settling = pool.submit(settle)
        ten = None if arguments.skip_ten else pool.submit(ten_cycles)
        measuring = pool.submit(model_blocks, env, folder / "model_blocks")
        seeded = [(seed, pool.submit(seed_phase, env, seed, code, vlock, kvco, folder / "seeds"))
                  for seed in ([] if arguments.skip_ten else mismatch.SEEDS)]
        result, settle_cpu = settling.result()
        ten, ten_cpu = ten.result() if ten else (None, 0.0)
        divided, divider_cpu = dividing.result() if dividing else (None, 0.0)
        try:
            measuring.result()
        except (RuntimeError, ValueError, OSError) as error:
            say(f"the model's block runs failed: {error}")

    say(f"settling run: CPU {settle_cpu:.0f} s, lock before and after the N step"
        f" {result['locked_first']} {result['locked_second']}, lock info {result['lock_info']}")
    say("from the settling run (refbuf, pfd, bias, cp, ugb, lpf, vforce, vpreset, vwin on transistors, fitted oscillator"
        " and divider): static_phase_ps, spur_dbc, settle_phase_ns, settle_freq_ns")
    print(f"static_phase_ps = {result['static_phase_ps']:.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"settle_phase_ns = {result['settle_phase_ns']:.2f}")
    print(f"settle_freq_ns = {result['settle_freq_ns']:.2f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    seed_figures(seeded)
    if ten is None:
        say("locked is not printed without the ten-cycle run and the divider check")
        compare_model(env, band, code, vlock, fit, bands, measuring, divided, folder, result)
        print_bench_cpu()
        return

    verdict = ten_verdict(ten)
    say(f"ten cycles: counts {ten['counts']}, offsets {[round(o * 1e12, 1) for o in ten['offsets']]} ps,"
        f" correction sign right in {ten['sign_agree']} of {ten['sign_judged']} cycles, oscillator"
        f" {verdict['osc_ghz_ten']:.4f} GHz, CPU {ten_cpu:.0f} s")
    say("from the ten-cycle run (every cell on transistors): ten_count_ok, ten_sign_ok, ten_bounds_ok,"
        " osc_ghz_ten, ten_offset_ps, power_mw")
    print(f"ten_count_ok = {verdict['ten_count_ok']}")
    print(f"ten_sign_ok = {verdict['ten_sign_ok']}")
    print(f"ten_bounds_ok = {verdict['ten_bounds_ok']}")
    print(f"osc_ghz_ten = {verdict['osc_ghz_ten']:.5f}")
    print(f"ten_offset_ps = {verdict['ten_offset_ps']:.2f}")
    print(f"ten_cpu_s = {ten_cpu:.1f}")
    print(f"power_mw = {ten['power_mw']:.3f}")

    divided_right = divider_verdict(divided)
    for divide, hertz, counts in divided:
        say(f"divider N {divide} at {hertz / 1e9:.2f} GHz: input cycles per fb period {counts}")
    print(f"divider_counts_ok = {divided_right}")
    print(f"divider_cpu_s = {divider_cpu:.1f}")

    locked = lock_gate(result["locked"], verdict["ten_count_ok"], verdict["ten_sign_ok"],
                       verdict["ten_bounds_ok"], divided_right)
    print(f"locked = {locked}")

    # last, so that a failing model run still leaves the transistor figures printed
    compare_model(env, band, code, vlock, fit, bands, measuring, divided, folder, result)
    print_bench_cpu()


def bench_cpu():
    """CPU seconds of this process and of every simulator process it has waited for."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_bench_cpu():
    print(f"bench_cpu_s = {bench_cpu():.1f}")


def compare_model(env, band, code, vlock, fit, bands, measuring, divided, folder, transistors):
    """agree_phase_pct and agree_freq_pct against the model's preset run, when the model is there.
    measuring is the future of model_blocks, divided the divider check's results.

    Without them the two rows have no value and fail, so a missing or failing model never passes."""
    try:
        if divided is None:
            raise ModelUnavailable("the divider check did not run, and the model's divider comes from it")
        measured, cpu = measuring.result()
        say(f"model blocks (pump, reset, forcing taps): CPU {cpu:.0f} s")
        model = model_settling(env, band, code, vlock, -transistors["first_offset_s"], fit, bands, measured,
                               divided, folder / "model")
        figures = agreement(model, transistors)
    except ModelUnavailable as error:
        say(f"agree_phase_pct and agree_freq_pct are not printed, the model comparison cannot run: {error}")
        return
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        say(f"agree_phase_pct and agree_freq_pct are not printed, the model comparison failed: {error}")
        return
    say(f"model preset run: settle_phase_ns {model['settle_phase_ns']:.2f},"
        f" settle_freq_ns {model['settle_freq_ns']:.2f}, static_phase_ps {model['static_phase_ps']:.2f},"
        f" locked {model['locked']}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


def tail_figures(ref_edges, fb_edges, stop, time, vctrl, kvco, skip=TAIL_SKIP):
    """Static phase and spur of a record whose phase is still drifting toward its settled value.

    The per-cycle offset after the first skip cycles is fitted to a + b exp(-t/tau), and a is the static phase.
    The fitted tail, with the same tau, is then taken out of vctrl before the spur over the last cycles."""
    import numpy
    pairs, missing = measure.pair_edges(ref_edges, fb_edges, stop=stop)
    if missing:
        raise measure.MeasureError(f"{len(missing)} reference edges have no fb edge, first at {missing[0]:.4g} s")
    pairs = pairs[skip:]
    if len(pairs) < WHOLE_LOCK_WINDOW:
        raise measure.MeasureError(f"{len(pairs)} cycles after the first {skip}, fewer than {WHOLE_LOCK_WINDOW}")
    ref = numpy.array([pair[0] for pair in pairs])
    offsets = numpy.array([pair[1] - pair[0] for pair in pairs])
    origin = ref[0]
    tail = measure.exponential_tail(ref - origin, offsets, TAIL_TAU_LOW, ref[-1] - origin, TAIL_ITERATIONS,
                                    flat=TAIL_FLAT)
    if tail["residual"] > TAIL_RESIDUAL:
        raise measure.MeasureError(f"the exponential tail leaves {tail['residual'] * 1e12:.2f} ps rms,"
                                   f" over {TAIL_RESIDUAL * 1e12:.1f} ps")

    # vctrl's drift: cycle means against the same exponential
    middles = (ref[:-1] + ref[1:]) / 2
    means = numpy.array([time_average(time, vctrl, first, second) for first, second in zip(ref[:-1], ref[1:])])
    level, drift = measure.exponential_fixed(middles - origin, means, tail["tau"])
    settled = vctrl - drift * numpy.exp(-(time - origin) / tail["tau"])
    spur = measure.spur_dbc(time, settled, FREF, kvco, ref[-1] - WHOLE_SPUR_CYCLES * PERIOD, WHOLE_SPUR_CYCLES)
    return {"static_phase_ps": tail["a"] * 1e12, "tail_ps": tail["b"] * 1e12, "tail_tau_ns": tail["tau"] * 1e9,
            "tail_residual_ps": tail["residual"] * 1e12, "spur_dbc": spur, "vctrl_settled_v": level,
            "last_offset_ps": offsets[-1] * 1e12}


def run_whole(env, folder, band, code, vlock, kvco, cycles=WHOLE_CYCLES):
    whole_folder = folder / "whole"
    enable_at, stop, cpu = align(env, band, code, vlock, whole_folder, WHOLE_PHASE_ERROR, cycles, "whole")
    time, columns = waves.read_unique(whole_folder / "whole.dat", TRANSISTOR_COLUMNS)
    half = env["vdd"] / 2
    ref_edges = [e for e in measure.crossings(time, columns["ref"], half, "rise") if e > enable_at]
    fb_edges = [e for e in measure.crossings(time, columns["fb"], half, "rise") if e > enable_at - PERIOD / 4]
    osc_edges = [e for e in measure.crossings(time, columns["osc"], half, "rise") if e > stop - 20 * PERIOD]
    locked, info = measure.lock_state(ref_edges, fb_edges, WHOLE_LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_FREQ_TOL,
                                      stop=time[-1])
    figures = tail_figures(ref_edges, fb_edges, time[-1], time, columns["vctrl"], kvco)
    power = measure.average_power(time, -columns["supply"], env["vdd"], stop - 20 * PERIOD, time[-1])
    say(f"whole loop: CPU {cpu:.0f} s for {stop * 1e9:.0f} ns, lock info {info}, last cycle's offset"
        f" {figures['last_offset_ps']:.2f} ps")
    say(f"static phase from a + b exp(-t/tau) over cycles {TAIL_SKIP} on: b {figures['tail_ps']:.2f} ps;"
        f" spur over the last {WHOLE_SPUR_CYCLES} cycles with the fitted tail taken out of vctrl")
    print(f"locked = {int(locked)}")
    print(f"frequency_ghz = {measure.frequency(osc_edges) / 1e9:.5f}")
    print(f"static_phase_ps = {figures['static_phase_ps']:.3f}")
    print(f"static_fit_tau_ns = {figures['tail_tau_ns']:.1f}")
    print(f"static_fit_residual_ps = {figures['tail_residual_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"whole_cpu_s = {cpu:.1f}")
    print(f"whole_cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        say(f"loop bench failed: {error}")
        sys.exit(1)
