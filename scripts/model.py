"""Driver for the real-number loop model (build/model/Vpll_model): cases, relock, bandwidth and phase margin."""
import argparse
import cmath
import concurrent.futures
import copy
import json
import math
import numbers
import os
import subprocess
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
# appended, so that benches/model.py (the model bench) never shadows this driver
sys.path.append(str(ROOT / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402

BINARY = ROOT / "build" / "model" / "Vpll_model"
SOURCE_FOLDERS = (ROOT / "model", ROOT / "rtl")
FREF = 250e6
PERIOD = 1 / FREF
BANDS = 16
CODES = 32
N_RANGE = range(10, 21)
MAGIC = 7071
PRESET_CODES = 16
MAX_CONDITIONS = 16
VWIN_KEYS = ("hi_v", "lo_v", "hi_ratio", "lo_ratio", "decision_s", "kickback_c")
STEPS_PER_PERIOD = 800
# Cold starts and relock cases run at a 10 ps step, at half the CPU time of 5 ps. At tt, ss and ff every judged
# figure of them came out the same as at 5 ps (see the model document).
CASE_STEPS = 400
POOL = 3

# register map
CTRL, STATUS, BAND, TRIM, GAIN_LO, GAIN_HI, TRACK_COUNT, CAL_VALID = range(8)
START = 1 << 8
RECAL = 1 << 9
LOCKED, FAST = 1 << 1, 1 << 5

# case timing
RESET_WIDTH = 20e-9
LOCK_BUDGET = 100e-6
SETTLE_AFTER_LOCK = 1e-6
RELOCK_WINDOW = 2e-6
RELOCK_TOL = 1e-3
LOCK_AVERAGE_CYCLES = 64

# the transistor settling run, as benches/loop.py runs it
PHASE_ERROR = 200e-12
STEP_AT = 400e-9
SETTLE_END = 880e-9
N_FIRST, N_SECOND = 16, 17


class ModelError(RuntimeError):
    pass


# parameters

def _numbers(value, where, length=None, positive=False, ascending=False):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where} must be a non-empty list of numbers")
    if length is not None and len(value) != length:
        raise ModelError(f"{where} has {len(value)} entries, {length} expected")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, numbers.Real) or not math.isfinite(item):
            raise ModelError(f"{where} holds {item!r}, not a finite number")
        if positive and item <= 0:
            raise ModelError(f"{where} holds {item!r}, not positive")
    if ascending and any(b <= a for a, b in zip(value, value[1:])):
        raise ModelError(f"{where} is not strictly ascending")
    return [float(item) for item in value]


def _number(value, where, positive=True):
    return _numbers([value], where, positive=positive)[0]


def _section(params, name):
    if not isinstance(params.get(name), dict):
        raise ModelError(f"parameter section {name} is missing")
    return params[name]


def _key(section, key, name):
    if key not in section:
        raise ModelError(f"parameter {name}.{key} is missing")
    return section[key]


def check_params(params):
    """Raises ModelError on any missing key or garbled value; returns params."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a JSON object")
    vdd = _number(params.get("vdd"), "vdd")
    vco = _section(params, "vco")
    vctrl = _numbers(_key(vco, "vctrl_v", "vco"), "vco.vctrl_v", ascending=True)
    table = _key(vco, "freq_hz", "vco")
    if not isinstance(table, list) or len(table) != BANDS:
        raise ModelError(f"vco.freq_hz must hold {BANDS} bands")
    for band, row in enumerate(table):
        _numbers(row, f"vco.freq_hz[{band}]", len(vctrl), positive=True)
    if vctrl[0] > 2 / 7 * vdd - 0.03 + 1e-6 or vctrl[-1] < 5 / 7 * vdd + 0.03 - 1e-6:
        raise ModelError(f"vco.vctrl_v covers {vctrl[0]} to {vctrl[-1]} V, short of the compliance range")

    pump = _section(params, "pump")
    for key in ("code_up_a", "code_dn_a"):
        _numbers(_key(pump, key, "pump"), f"pump.{key}", CODES)
    points = _numbers(_key(pump, "compliance_v", "pump"), "pump.compliance_v", ascending=True)
    for key in ("compliance_up", "compliance_dn"):
        _numbers(_key(pump, key, "pump"), f"pump.{key}", len(points))
    _number(_key(pump, "reset_s", "pump"), "pump.reset_s")

    lpf = _section(params, "filter")
    for key in ("r1_ohm", "c1_f", "c2_f"):
        _number(_key(lpf, key, "filter"), f"filter.{key}")
    force = _section(params, "vforce")
    for key in ("mid_v", "lo_v", "hi_v", "r_ohm"):
        _number(_key(force, key, "vforce"), f"vforce.{key}")

    div = _section(params, "divider")
    tested = _numbers(_key(div, "tested_hz", "divider"), "divider.tested_hz", positive=True)
    counts = _key(div, "counts", "divider")
    if not isinstance(counts, dict):
        raise ModelError("divider.counts must map N to counts")
    for n in N_RANGE:
        row = _key(counts, str(n), "divider.counts")
        if not isinstance(row, list) or len(row) != len(tested) or not all(
                isinstance(c, int) and not isinstance(c, bool) and c >= -1 for c in row):
            raise ModelError(f"divider.counts[{n}] must be {len(tested)} integers of -1 or more")
    _number(_key(div, "fmax_hz", "divider"), "divider.fmax_hz")

    _number(params.get("temp"), "temp", positive=False)
    window = _section(params, "vwin")
    for key in VWIN_KEYS:
        _number(_key(window, key, "vwin"), f"vwin.{key}")
    if not 0 < window["lo_ratio"] < window["hi_ratio"] < 1:
        raise ModelError(f"vwin thresholds {window['lo_ratio']} and {window['hi_ratio']} of VDD are out of order")
    dac = _section(params, "preset")
    _numbers(_key(dac, "tap_v", "preset"), "preset.tap_v", PRESET_CODES, positive=True, ascending=True)
    _number(_key(dac, "r_ohm", "preset"), "preset.r_ohm")

    drift = _section(params, "drift")
    for key, ratio in (("temps_c", "temp_ratio"), ("supplies_v", "supply_ratio")):
        points = _numbers(_key(drift, key, "drift"), f"drift.{key}", ascending=True, positive=key == "supplies_v")
        if len(points) > MAX_CONDITIONS:
            raise ModelError(f"drift.{key} has {len(points)} points, at most {MAX_CONDITIONS}")
        table = _key(drift, ratio, "drift")
        if not isinstance(table, list) or len(table) != BANDS:
            raise ModelError(f"drift.{ratio} must hold {BANDS} bands")
        for band, row in enumerate(table):
            _numbers(row, f"drift.{ratio}[{band}]", len(points), positive=True)
    _number(_key(drift, "vctrl_ratio", "drift"), "drift.vctrl_ratio")
    return params


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check_params(params)


def params_text(params):
    """The plain numbers that the model reads with $fscanf, in its own order."""
    check_params(params)
    vco, pump, lpf, force, div = (params[k] for k in ("vco", "pump", "filter", "vforce", "divider"))
    values = [MAGIC, params["vdd"], len(vco["vctrl_v"]), *vco["vctrl_v"]]
    for row in vco["freq_hz"]:
        values += row
    values += pump["code_up_a"] + pump["code_dn_a"]
    values += [len(pump["compliance_v"]), *pump["compliance_v"], *pump["compliance_up"], *pump["compliance_dn"]]
    values += [pump["reset_s"], lpf["r1_ohm"], lpf["c1_f"], lpf["c2_f"]]
    values += [force["mid_v"], force["lo_v"], force["hi_v"], force["r_ohm"]]
    values += [len(div["tested_hz"]), *div["tested_hz"]]
    for n in N_RANGE:
        values += div["counts"][str(n)]
    values.append(div["fmax_hz"])
    window, dac, drift = params["vwin"], params["preset"], params["drift"]
    values += [params["temp"], window["hi_ratio"], window["lo_ratio"], window["decision_s"]]
    values += [*dac["tap_v"], dac["r_ohm"]]
    values += [len(drift["temps_c"]), *drift["temps_c"], len(drift["supplies_v"]), *drift["supplies_v"]]
    for row in drift["temp_ratio"]:
        values += row
    for row in drift["supply_ratio"]:
        values += row
    values.append(MAGIC)
    return "\n".join(f"{float(v):.15g}" for v in values) + "\n"


# binary

def check_binary(binary=None, sources=SOURCE_FOLDERS):
    binary = Path(binary or BINARY)
    if not binary.is_file():
        raise ModelError(f"no model binary {binary}: run make model-bin")
    built = binary.stat().st_mtime
    stale = [path for folder in sources for path in sorted(Path(folder).glob("*.sv")) if path.stat().st_mtime > built]
    if stale:
        raise ModelError(f"model binary is older than {', '.join(p.name for p in stale)}:"
                         " run make model-bin")
    return binary


# trace

@dataclass
class Trace:
    ref_edges: numpy.ndarray
    fb_edges: numpy.ndarray
    cycle_t: numpy.ndarray
    cycle_freq_hz: numpy.ndarray
    cycle_vctrl: numpy.ndarray
    events: list = field(default_factory=list)
    registers: dict = field(default_factory=dict)
    violations: dict = field(default_factory=dict)
    step_s: float = 0.0
    cpu_s: float = 0.0

    def event_times(self, name, value=None):
        return [t for t, n, v in self.events if n == name and (value is None or v == value)]


def _event_number(word):
    """Logic events carry integers, the temp, supply and drift commands real numbers."""
    try:
        return int(word)
    except ValueError:
        value = float(word)
        if not math.isfinite(value):
            raise ValueError(word) from None
        return value


def read_trace(path):
    ref, fb, cycles, events, registers, violations = [], [], [], [], {}, {}
    step, ended = 0.0, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "R":
                ref.append(float(words[1]))
            elif kind == "F":
                fb.append(float(words[1]))
            elif kind == "C":
                cycles.append([float(w) for w in words[1:4]])
            elif kind == "E":
                data = tuple(_event_number(w) for w in words[3:])
                events.append((float(words[1]), words[2], data if len(data) > 1 else data[0]))
            elif kind == "G":
                registers[int(words[1])] = int(words[2])
            elif kind == "V":
                violations[words[1]] = int(words[2])
            elif kind == "S":
                step = float(words[1])
            elif kind == "END":
                ended = True
            else:
                raise ValueError(kind)
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: cannot read trace line {line!r}") from None
    if not ended:
        raise ModelError(f"{path} ends before the model finished")
    cycles = numpy.array(cycles, dtype=float).reshape(-1, 3)
    return Trace(numpy.array(ref), numpy.array(fb), cycles[:, 0], cycles[:, 1], cycles[:, 2], events, registers,
                 violations, step)


def run(params, case_lines, folder, steps=STEPS_PER_PERIOD):
    """Run one case. case_lines are the model's case commands (see the model document)."""
    binary = check_binary()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text(params_text(params))
    (folder / "case.txt").write_text("\n".join(case_lines) + "\n")
    trace = folder / "trace.txt"
    if trace.exists():
        trace.unlink()
    log = folder / "model.log"
    # rusage of this child alone, as spicerun takes it, so runs in parallel keep their own CPU time
    with spicerun.core_slot(), open(log, "w") as out:
        process = subprocess.Popen([str(binary), f"+params={folder / 'params.txt'}", f"+case={folder / 'case.txt'}",
                                    f"+trace={trace}", f"+steps={steps}"], stdout=out, stderr=subprocess.STDOUT,
                                   cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if code != 0 or "%Error" in output:
        tail = output.strip().splitlines()[-5:]
        raise ModelError(f"model run in {folder} failed (exit {code}): " + " | ".join(tail))
    if not trace.is_file():
        raise ModelError(f"model run in {folder} wrote no trace")
    result = read_trace(trace)
    result.cpu_s = usage.ru_utime + usage.ru_stime
    return result


# preset mode

def run_preset(params, band, code, vctrl, phase_error_s, n_first, n_second, step_at_s, stop_s, folder,
               steps=STEPS_PER_PERIOD):
    """The settling run's case: preset band, code and vctrl, fb phase_error_s early, N stepped at step_at_s.

    The new N is handed over half a period before step_at_s, as the logic launches it on the falling edge,
    so it loads at the divider reload next to step_at_s."""
    if not 0 <= band < BANDS or not 1 <= code < CODES:
        raise ModelError(f"preset band {band} or code {code} out of range")
    lines = [f"preset 0 {band} {code} {vctrl:.9g} {phase_error_s:.9g} {n_first}",
             f"nstep {step_at_s - PERIOD / 2:.12g} {n_second}",
             f"stop {stop_s - step_at_s + PERIOD / 2:.12g}"]
    return run(params, lines, folder, steps)


def settle_figures(trace, step_at_s=STEP_AT, stop_s=SETTLE_END):
    """Static phase, phase settling and N-step settling, through the transistor settling run's own analysis."""
    import loop
    return loop.settle_timing(trace.ref_edges, trace.fb_edges, stop_s, step_at_s)


# VCO table

def _compliance_range(params):
    return 2 / 7 * params["vdd"], 5 / 7 * params["vdd"]


def vco_frequency(params, band, vctrl):
    table = params["vco"]
    return float(numpy.interp(vctrl, table["vctrl_v"], table["freq_hz"][band]))


def local_slope(params, band, vctrl):
    """dF/dV of the table in Hz/V at vctrl: the segment holding vctrl, the mean of both at a table point."""
    volts = numpy.asarray(params["vco"]["vctrl_v"])
    hertz = numpy.asarray(params["vco"]["freq_hz"][band])
    if not volts[0] <= vctrl <= volts[-1]:
        raise ModelError(f"vctrl {vctrl} V lies outside the VCO table")
    slopes = numpy.diff(hertz) / numpy.diff(volts)
    index = int(numpy.searchsorted(volts, vctrl, side="right")) - 1
    index = min(max(index, 0), slopes.size - 1)
    if math.isclose(vctrl, volts[index], abs_tol=1e-12) and 0 < index:
        return float(0.5 * (slopes[index - 1] + slopes[index]))
    return float(slopes[index])


def vctrl_for(params, band, target_hz):
    """vctrl at which the band runs at target_hz inside the compliance range (the table is monotonic there)."""
    low, high = _compliance_range(params)
    bottom, top = vco_frequency(params, band, low), vco_frequency(params, band, high)
    if not bottom <= target_hz <= top:
        raise ModelError(f"band {band} spans {bottom / 1e9:.3f} to {top / 1e9:.3f} GHz, not {target_hz / 1e9:.3f}")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if vco_frequency(params, band, middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def preset(params):
    """Band, vctrl and code of the transistor settling run, chosen as benches/loop.py chooses them."""
    import loop
    low, high = _compliance_range(params)
    middle = (low + high) / 2
    best = None
    for band in range(BANDS):
        bottom, centre, top = (vco_frequency(params, band, v) for v in (low, middle, high))
        if not (bottom < N_FIRST * FREF and N_SECOND * FREF < top):
            continue
        score = abs((N_FIRST + N_SECOND) / 2 * FREF - centre) / centre
        if best is None or score < best[0]:
            best = (score, band)
    if best is None:
        raise ModelError("no band holds both 4.0 and 4.25 GHz inside the vctrl range")
    band = best[1]
    vctrl = vctrl_for(params, band, N_FIRST * FREF)
    kvco = local_slope(params, band, vctrl)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "code": loop.trim_code({"vdd": params["vdd"]}, kvco)}


# loop gain

def pump_current(params, code, vctrl):
    """Mean of up and down current at this code and vctrl."""
    pump = params["pump"]
    up = pump["code_up_a"][code] * numpy.interp(vctrl, pump["compliance_v"], pump["compliance_up"])
    dn = pump["code_dn_a"][code] * numpy.interp(vctrl, pump["compliance_v"], pump["compliance_dn"])
    return float(0.5 * (up + dn))


def open_loop(params, band, code, vctrl, n, *, delay_s=PERIOD / 2):
    """(fc_hz, pm_deg) of L(s) = Icp Kvco Z(s) exp(-s delay) / (N s), Kvco in Hz/V from the table's local slope."""
    icp = pump_current(params, code, vctrl)
    kvco = local_slope(params, band, vctrl)
    r1, c1, c2 = (params["filter"][k] for k in ("r1_ohm", "c1_f", "c2_f"))
    if icp <= 0 or kvco <= 0:
        raise ModelError(f"no loop gain: Icp {icp} A, Kvco {kvco} Hz/V")

    def impedance(omega):
        s = 1j * omega
        series = r1 + 1 / (s * c1)
        return series if c2 == 0 else series / (1 + s * c2 * series)

    def magnitude(omega):
        return icp * kvco * abs(impedance(omega)) / (n * omega)

    # |L| falls monotonically; bracket the crossing on a log grid, then bisect in log frequency
    grid = numpy.logspace(3, 12, 400) * 2 * math.pi
    values = numpy.array([magnitude(w) for w in grid])
    above = numpy.flatnonzero(values >= 1)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ModelError("the loop gain does not cross unity between 1 kHz and 1 THz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    phase = -90 + math.degrees(cmath.phase(impedance(omega))) - math.degrees(omega * delay_s)
    return omega / (2 * math.pi), 180 + phase



def seeded_pump(params, table):
    """A copy of params with the pump's code currents of one mismatch seed. table maps every code 1..31 to
    (up_A, dn_A) at VDD/2; the compliance shape over vctrl stays the nominal one."""
    up, down = [0.0], [0.0]
    for code in range(1, CODES):
        if code not in table:
            raise ModelError(f"the seeded pump table has no code {code}")
        pair = table[code]
        if len(pair) != 2:
            raise ModelError(f"code {code} needs an up and a down current, not {pair!r}")
        for value in pair:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"code {code} current {value!r} is not a positive number")
        up.append(float(pair[0]))
        down.append(float(pair[1]))
    seeded = copy.deepcopy(params)
    seeded["pump"]["code_up_a"], seeded["pump"]["code_dn_a"] = up, down
    return seeded


def seeded_loops(params, starts, table):
    """[(n, fc_hz, pm_deg)] of every locked cold start with one seed's pump. The band, trim and lock voltage stay
    those of the nominal start, because the logic's trim follows the gain counts and never sees the pump."""
    seeded = seeded_pump(params, table)
    result = []
    for start in starts:
        if not start.get("locked"):
            continue
        fc, pm = open_loop(seeded, start["band"], start["trim"], start["lock_vctrl"], start["n"])
        result.append((start["n"], fc, pm))
    if not result:
        raise ModelError("no locked cold start to judge a seed on")
    return result

# relock

def relock_time(cycle_t, cycle_freq_hz, target_hz, start, window, tolerance=RELOCK_TOL):
    """(seconds, settled): from start to the end of the last reference cycle within window whose mean VCO
    frequency is off target_hz by more than tolerance. A record that has not settled for the last
    measure.SETTLED_CYCLES cycles of the window gives the window itself and settled False."""
    cycle_t = numpy.asarray(cycle_t, dtype=float)
    cycle_freq_hz = numpy.asarray(cycle_freq_hz, dtype=float)
    if cycle_t.size != cycle_freq_hz.size:
        raise ModelError("cycle times and frequencies differ in length")
    inside = (cycle_t >= start - PERIOD) & (cycle_t + PERIOD <= start + window + 1e-15)
    times, freqs = cycle_t[inside], cycle_freq_hz[inside]
    if times.size == 0 or times[-1] + PERIOD < start + window - 2 * PERIOD:
        raise ModelError(f"the record does not cover the relock window {start:g} to {start + window:g} s")
    off = numpy.flatnonzero(numpy.abs(freqs / target_hz - 1) > tolerance)
    if off.size == 0:
        return 0.0, True
    if freqs.size - 1 - off[-1] < measure.SETTLED_CYCLES:
        return window, False
    return float(times[off[-1]] + PERIOD - start), True


def _start_lines(n):
    return ["vctrl 0 0", f"reset 0 {RESET_WIDTH:.6g}", f"write {RESET_WIDTH:.6g} {CTRL} {START | n}",
            f"wait_locked 0 {LOCK_BUDGET:.6g}"]


def _lock_summary(trace, params, n):
    writes = [t for t, name, value in trace.events if name == "write" and value[0] == CTRL]
    locked = trace.event_times("wait_locked", 1)
    band, trim = trace.registers.get(BAND), trace.registers.get(TRIM)
    result = {"n": n, "band": band, "trim": trim, "locked": bool(locked), "status": trace.registers.get(STATUS),
              "count_lo": trace.registers.get(GAIN_LO), "count_hi": trace.registers.get(GAIN_HI),
              "compliance_violations": trace.violations.get("pump_below_compliance", -1),
              "off_target_locks": trace.violations.get("locked_off_target", -1), "cpu_s": trace.cpu_s}
    if locked:
        at = locked[0]
        tail = (trace.cycle_t >= at - LOCK_AVERAGE_CYCLES * PERIOD) & (trace.cycle_t < at)
        result["lock_time_s"] = at - writes[0]
        result["lock_vctrl"] = float(numpy.mean(trace.cycle_vctrl[tail]))
        result["freq_error"] = float(trace.cycle_freq_hz[-1] / (n * FREF) - 1)
    return result


def cold_start(params, n, folder, steps=CASE_STEPS):
    """Reset, write n with start, run until locked (LOCK_BUDGET at most). Returns band, trim, lock vctrl,
    lock time and final frequency error (the last two absent when it never locked)."""
    lines = _start_lines(n) + [f"stop {SETTLE_AFTER_LOCK:.6g}"]
    trace = run(params, lines, folder, steps)
    return _lock_summary(trace, params, n)


# the logic's fast-path rule: the predicted lock position inside the guard, in tap units
GAIN_WINDOW = 1024
P_MIN, P_MAX = Fraction(-35, 100), Fraction(135, 100)


def lock_position(count_lo, count_hi, n_cal, n_new=None):
    """Predicted lock position in tap units (0 at force_lo, 1 at force_hi), None without gain."""
    n_new = n_cal if n_new is None else n_new
    if count_hi <= count_lo:
        return None
    return (Fraction(GAIN_WINDOW * n_new, n_cal) - count_lo) / (count_hi - count_lo)


def inside_guard(position):
    return position is not None and P_MIN <= position <= P_MAX


def relock_case(params, n_cal, n_new, folder, steps=CASE_STEPS):
    lines = _start_lines(n_cal) + [f"write {PERIOD * 16:.6g} {CTRL} {START | n_new}", f"stop {RELOCK_WINDOW:.6g}"]
    trace = run(params, lines, folder, steps)
    result = {"n_cal": n_cal, "n_new": n_new, "cpu_s": trace.cpu_s}
    summary = _lock_summary(trace, params, n_cal)
    result["calibrated_locked"] = summary["locked"]
    if not summary["locked"]:
        result["fast"] = False
        return result
    write_at = [t for t, name, value in trace.events if name == "write" and value == (CTRL, START | n_new)][0]
    result["fast"] = bool(trace.registers[STATUS] & FAST)
    if result["fast"]:
        seconds, settled = relock_time(trace.cycle_t, trace.cycle_freq_hz, n_new * FREF, write_at, RELOCK_WINDOW)
        result["relock_ns"], result["settled"] = seconds * 1e9, settled

        # The loop after the change, for its bandwidth: the band kept, the rescaled trim, the new lock voltage.
        # A loop that never relocked has no lock voltage (vctrl sits at a rail), so it gets no bandwidth, and its
        # relock figure, the whole window, is what fails.
        tail = trace.cycle_t >= trace.cycle_t[-1] - LOCK_AVERAGE_CYCLES * PERIOD
        result["band"], result["trim"] = trace.registers[BAND], trace.registers[TRIM]
        result["lock_vctrl"] = float(numpy.mean(trace.cycle_vctrl[tail]))
        result["fc_hz"], result["pm_deg"] = None, None
        if settled:
            result["fc_hz"], result["pm_deg"] = open_loop(params, result["band"], result["trim"],
                                                          result["lock_vctrl"], n_new)
    result["locked_at_end"] = bool(trace.registers[STATUS] & LOCKED)
    return result


def relock_cases(params, folder, starts, steps=CASE_STEPS):
    """The N changes that the logic takes on its fast path, from a cold calibration at each N_cal, with their
    relock_ns. The pairs come from the rule applied to the gain counts of the cold starts; each run then reports
    whether the logic really took the fast path. The other changes rerun the search, which the logic bench
    covers, so they are not run here."""
    folder = Path(folder)
    counts = {start["n"]: (start["count_lo"], start["count_hi"]) for start in starts if start["locked"]}
    pairs = [(n_cal, n_new) for n_cal in N_RANGE if n_cal in counts for n_new in N_RANGE
             if n_new != n_cal and inside_guard(lock_position(*counts[n_cal], n_cal, n_new))]
    with concurrent.futures.ProcessPoolExecutor(POOL) as pool:
        jobs = [pool.submit(relock_case, params, a, b, folder / f"relock_{a}_{b}", steps) for a, b in pairs]
        return [job.result() for job in jobs]


def cold_starts(params, folder, steps=CASE_STEPS):
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(POOL) as pool:
        jobs = [pool.submit(cold_start, params, n, folder / f"cold_{n}", steps) for n in N_RANGE]
        starts = [job.result() for job in jobs]
    for start in starts:
        if start["locked"]:
            start["fc_hz"], start["pm_deg"] = open_loop(params, start["band"], start["trim"], start["lock_vctrl"],
                                                        start["n"])
    return starts


def preset_case(params, folder, steps=STEPS_PER_PERIOD):
    chosen = preset(params)
    trace = run_preset(params, chosen["band"], chosen["code"], chosen["vctrl"], PHASE_ERROR, N_FIRST, N_SECOND,
                       STEP_AT, SETTLE_END, folder, steps)
    return dict(chosen, cpu_s=trace.cpu_s), settle_figures(trace)


# make model CORNER=x

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", help="parameter file (default model/params/CORNER.json)")
    arguments = parser.parse_args()
    params = load_params(arguments.params or ROOT / "model" / "params" / f"{arguments.corner}.json")
    folder = ROOT / "build" / "run" / "model" / arguments.corner

    chosen, settle = preset_case(params, folder / "preset")
    print(f"preset (as the settling run): band {chosen['band']}, code {chosen['code']}, vctrl {chosen['vctrl']:.4f} V")
    print(f"  static phase {settle['static_phase_ps']:.2f} ps, phase settling {settle['settle_phase_ns']:.1f} ns,"
          f" N 16 to 17 settling {settle['settle_freq_ns']:.1f} ns")

    starts = cold_starts(params, folder)
    print(" N  band trim  lock_us  vctrl_V  fc_MHz  pm_deg")
    for start in starts:
        if not start["locked"]:
            print(f"{start['n']:2d}  no lock within {LOCK_BUDGET * 1e6:.0f} us, status {start['status']}")
            continue
        print(f"{start['n']:2d}  {start['band']:4d} {start['trim']:4d} {start['lock_time_s'] * 1e6:8.2f}"
              f" {start['lock_vctrl']:8.4f} {start['fc_hz'] / 1e6:7.2f} {start['pm_deg']:7.2f}")

    cases = relock_cases(params, folder, starts)
    fast = [case for case in cases if case.get("fast")]
    print(f"N changes predicted in band: {len(cases)}, of which {len(fast)} took the fast path")
    for case in fast:
        flag = "" if case["settled"] else "  not settled in the window"
        print(f"  {case['n_cal']:2d} -> {case['n_new']:2d}  relock {case['relock_ns']:7.1f} ns{flag}")
    worst = max((case["relock_ns"] for case in fast), default=float("nan"))
    print(f"worst relock {worst:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
