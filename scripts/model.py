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
POOL = 2

# register map
CTRL, STATUS, BAND, TRIM, GAIN_LO, GAIN_HI, TRACK_COUNT, CAL_VALID = range(8)
START = 1 << 8
RECAL = 1 << 9
CALIBRATED, LOCKED, LOST_LOCK, ERR_RANGE, BUSY, FAST, TRACKING, STORED, RANGE_LOST = (1 << k for k in range(9))
N_MASK = 0x1F
SNAPSHOT = (BAND, TRIM, GAIN_LO, GAIN_HI, STATUS)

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

    # ratios per band, per control voltage (a fraction of the supply), per condition
    drift = _section(params, "drift")
    vctrls = _numbers(_key(drift, "vctrl_ratios", "drift"), "drift.vctrl_ratios", positive=True, ascending=True)
    if vctrls[-1] >= 1:
        raise ModelError(f"drift.vctrl_ratios reach {vctrls[-1]} of VDD")
    for key, ratio in (("vctrl_ratios", None), ("temps_c", "temp_ratio"), ("supplies_v", "supply_ratio")):
        points = _numbers(_key(drift, key, "drift"), f"drift.{key}", ascending=True, positive=key != "temps_c")
        if len(points) > MAX_CONDITIONS:
            raise ModelError(f"drift.{key} has {len(points)} points, at most {MAX_CONDITIONS}")
        if ratio is None:
            continue
        table = _key(drift, ratio, "drift")
        if not isinstance(table, list) or len(table) != BANDS:
            raise ModelError(f"drift.{ratio} must hold {BANDS} bands")
        for band, rows in enumerate(table):
            if not isinstance(rows, list) or len(rows) != len(vctrls):
                raise ModelError(f"drift.{ratio}[{band}] must hold one row for each of the {len(vctrls)} vctrl_ratios")
            for index, row in enumerate(rows):
                _numbers(row, f"drift.{ratio}[{band}][{index}]", len(points), positive=True)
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
    values += [len(drift["vctrl_ratios"]), *drift["vctrl_ratios"]]
    values += [len(drift["temps_c"]), *drift["temps_c"], len(drift["supplies_v"]), *drift["supplies_v"]]
    for key in ("temp_ratio", "supply_ratio"):
        for rows in drift[key]:
            for row in rows:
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
    reads: list = field(default_factory=list)

    def event_times(self, name, value=None):
        return [t for t, n, v in self.events if n == name and (value is None or v == value)]

    def changes(self, name):
        return [(t, v) for t, n, v in self.events if n == name]

    @property
    def end_s(self):
        stops = self.event_times("stop")
        last = float(self.cycle_t[-1]) + PERIOD if self.cycle_t.size else 0.0
        return max(stops + [last])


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
                if len(words) != 4:
                    raise ValueError(line)
                cycles.append([float(w) for w in words[1:4]])
            elif kind == "E":
                if len(words) < 4 or (words[2] == "write" and len(words) != 5):
                    raise ValueError(line)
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


def read_replies(path):
    """[(t, address, value)] of the model's read commands."""
    replies = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] != "R" or len(words) != 4:
                raise ValueError(line)
            replies.append((float(words[1]), int(words[2]), int(words[3])))
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read reply line {line!r}") from None
    return replies


def run(params, case_lines, folder, steps=STEPS_PER_PERIOD):
    """Run one case. case_lines are the model's case commands (see the model document)."""
    binary = check_binary()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text(params_text(params))
    (folder / "case.txt").write_text("\n".join(case_lines) + "\n")
    trace = folder / "trace.txt"
    reply = folder / "reply.txt"
    for old in (trace, reply):
        if old.exists():
            old.unlink()
    log = folder / "model.log"
    # rusage of this child alone, as spicerun takes it, so runs in parallel keep their own CPU time
    with spicerun.core_slot(), open(log, "w") as out:
        process = subprocess.Popen([str(binary), f"+params={folder / 'params.txt'}", f"+case={folder / 'case.txt'}",
                                    f"+trace={trace}", f"+reply={reply}", f"+steps={steps}"], stdout=out,
                                   stderr=subprocess.STDOUT,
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
    result.reads = read_replies(reply) if reply.is_file() else []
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


def _snapshot_lines():
    """Reads of the calibration registers SETTLE_AFTER_LOCK after wait_locked, where a plain cold start stops."""
    return [f"read {SETTLE_AFTER_LOCK if k == 0 else 0:.6g} {address}" for k, address in enumerate(SNAPSHOT)]


def _snapshot(trace, after):
    """{address: value} of the first read of each snapshot register at or after the time after."""
    values = {}
    for t, address, value in trace.reads:
        if t >= after - PERIOD / 4 and address not in values:
            values[address] = value
    missing = [address for address in SNAPSHOT if address not in values]
    if missing:
        raise ModelError(f"the trace has no read of register {missing[0]} after {after:g} s")
    return values


def _count_until(trace, name, until):
    if name not in trace.violations:
        return -1
    return sum(1 for t in trace.event_times(name) if t <= until)


def _lock_summary(trace, params, n, snapshot=False):
    """Band, trim, gain counts, lock time and lock vctrl of a cold start, and the highest band it visited (band 0
    from reset when the trace notes no change). With snapshot, every figure stops
    SETTLE_AFTER_LOCK after wait_locked, as the plain cold start did, and the registers come from the reads there,
    so cases that carry on after it give the same figures."""
    writes = [t for t, name, value in trace.events if name == "write" and value[0] == CTRL]
    waits = trace.changes("wait_locked")
    if not writes or not waits:
        raise ModelError("the cold start's trace has no start write or no wait_locked")
    locked = waits[0][1] == 1
    until = waits[0][0] + SETTLE_AFTER_LOCK if snapshot else trace.end_s
    registers = _snapshot(trace, until) if snapshot else trace.registers
    result = {"n": n, "band": registers.get(BAND), "trim": registers.get(TRIM), "locked": locked,
              "status": registers.get(STATUS), "count_lo": registers.get(GAIN_LO),
              "count_hi": registers.get(GAIN_HI),
              "compliance_violations": _count_until(trace, "pump_below_compliance", until),
              "off_target_locks": _count_until(trace, "locked_off_target", until), "cpu_s": trace.cpu_s,
              "highest_band": max((band for t, band in trace.changes("band") if t <= until), default=0)}
    if locked:
        at = waits[0][0]
        tail = (trace.cycle_t >= at - LOCK_AVERAGE_CYCLES * PERIOD) & (trace.cycle_t < at)
        ended = numpy.flatnonzero(trace.cycle_t + PERIOD <= until + PERIOD / 4)
        result["lock_at_s"] = at
        result["lock_time_s"] = at - writes[0]
        result["lock_vctrl"] = float(numpy.mean(trace.cycle_vctrl[tail]))
        result["freq_error"] = float(trace.cycle_freq_hz[ended[-1]] / (n * FREF) - 1)
    return result


def cold_start(params, n, folder, steps=CASE_STEPS, environment=False):
    """Reset, write n with start, run until locked (LOCK_BUDGET at most). Returns band, trim, lock vctrl,
    lock time and final frequency error (the last two absent when it never locked). With environment, the case
    carries on through the temperature ramps and supply steps, and "drift" holds their result."""
    lines = _start_lines(n) + _snapshot_lines()
    if environment:
        lines += environment_lines(params)
    trace = run(params, lines + ["stop 0"], folder, steps)
    result = _lock_summary(trace, params, n, snapshot=True)
    result["oe_error"] = oe_error(trace)
    if environment:
        result["drift"] = drift_result(trace)
    return result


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
    result = {"n_cal": n_cal, "n_new": n_new, "cpu_s": trace.cpu_s, "oe_error": oe_error(trace)}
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


def cold_starts(params, folder, steps=CASE_STEPS, environment=True):
    """The cold start at every N, each carried on through the temperature ramps and supply steps."""
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(POOL) as pool:
        jobs = [pool.submit(cold_start, params, n, folder / f"cold_{n}", steps, environment) for n in N_RANGE]
        starts = [job.result() for job in jobs]
    for start in starts:
        if start["locked"]:
            start["fc_hz"], start["pm_deg"] = open_loop(params, start["band"], start["trim"], start["lock_vctrl"],
                                                        start["n"])
    return starts


# continuous lock: case timing
TEMP_RANGE = (-40.0, 125.0)
TEMP_RAMP = 20e-6
TEMP_HOLD = 2e-6
SUPPLY_STEPS = (0.735, 0.665, 0.735)
SUPPLY_RAMP = 1e-6
SUPPLY_HOLD = 4e-6
CALIBRATION_ORDER = (10, 15, 20, 14, 19, 13, 18, 12, 17, 11, 16)
RETUNES = (10, 20, 13, 18, 11, 16, 17, 20, 19, 10)
RETUNES_AFTER_RAMP = (11, 20)
RETUNE_GAP = 3e-6
WRITE_TO_WAIT = 100e-9
R12_N = 16
R12_DRIFTS = (-0.15, 0.20)
R12_RAMP = 2e-6
R12_HOLD = 8e-6
RANGE_MARGIN = 0.05
RANGE_RATE = 0.025e6
RANGE_HOLD = 4e-6
TIME_TOL = PERIOD / 100


def corner(params):
    try:
        return _number(params.get("temp"), "temp", positive=False), _number(params.get("vdd"), "vdd")
    except ModelError:
        raise ModelError("the parameter file gives no corner temperature (temp) or supply (vdd)") from None


def far_temperature(corner_c):
    low, high = TEMP_RANGE
    return low if abs(corner_c - low) > abs(corner_c - high) else high


def environment_lines(params):
    """Temperature to the far end of the range and back, then the supply steps, each command after the last
    one's ramp and hold."""
    corner_c, corner_v = corner(params)
    lines = [f"temp 0 {far_temperature(corner_c):.6g} {TEMP_RAMP:.6g}",
             f"temp {TEMP_RAMP + TEMP_HOLD:.6g} {corner_c:.6g} {TEMP_RAMP:.6g}"]
    delay = TEMP_RAMP + TEMP_HOLD
    for volts in SUPPLY_STEPS + (corner_v,):
        lines.append(f"supply {delay:.6g} {volts:.6g} {SUPPLY_RAMP:.6g}")
        delay = SUPPLY_RAMP + SUPPLY_HOLD
    return lines + [f"stop {delay:.6g}"]


# continuous lock: reading the trace

def _levels(changes, initial=0):
    times = numpy.array([t for t, _ in changes], dtype=float)
    values = numpy.array([initial] + [int(v) for _, v in changes])
    return times, values


def high_intervals(changes, end_s, initial=0):
    """[(start, stop)] where a logged 0/1 signal is high; one still high at the end stops at end_s."""
    intervals, since, level = [], 0.0 if initial else None, initial
    for t, value in changes:
        if value and not level:
            since = t
        elif level and not value:
            intervals.append((since, t))
        level = value
    if level:
        intervals.append((since, end_s))
    return intervals


def low_intervals(changes, end_s, initial=0):
    return high_intervals([(t, 0 if v else 1) for t, v in changes], end_s, 0 if initial else 1)


def status_bit(trace, bit):
    """The status bit's changes, from the status events."""
    changes, level = [], 0
    for t, value in trace.changes("status"):
        now = 1 if value & bit else 0
        if now != level:
            changes.append((t, now))
        level = now
    return changes


def oe_high_cycles(trace):
    """Mask of the reference cycles with oe high from their start to their end."""
    times, values = _levels(trace.changes("oe"))
    start = numpy.searchsorted(times, trace.cycle_t + TIME_TOL, side="right")
    stop = numpy.searchsorted(times, trace.cycle_t + PERIOD - TIME_TOL, side="right")
    return (values[start] == 1) & (start == stop)


def targets(trace):
    """[(write time, N, exempt until)] of every start write: until locked rises after it, the N change is in
    progress."""
    rises = [t for t, v in status_bit(trace, LOCKED) if v]
    result = []
    for t, name, value in trace.events:
        if name == "write" and value[0] == CTRL and value[1] & START:
            later = [r for r in rises if r > t]
            result.append((t, value[1] & N_MASK, later[0] if later else math.inf))
    return result


def oe_error(trace):
    """(largest |f / f_target - 1|, cycle start, f, f_target) over the cycles with oe high throughout, None when
    oe never was. During an N change, from the write until locked rises again, only the part above the higher of
    the old and new targets counts."""
    writes = targets(trace)
    high = numpy.flatnonzero(oe_high_cycles(trace))
    worst = None
    for index in high:
        t, f = float(trace.cycle_t[index]), float(trace.cycle_freq_hz[index])
        before = [k for k, (at, _, _) in enumerate(writes) if at < t + PERIOD - TIME_TOL]
        if not before:
            raise ModelError(f"oe is high at {t:g} s, before any N was written")
        k = before[-1]
        at, n, until = writes[k]
        changing = [j for j in before if t < writes[j][2] - TIME_TOL and t + PERIOD > writes[j][0] + TIME_TOL]
        if changing:
            j = changing[-1]
            old = writes[j - 1][1] if j > 0 else writes[j][1]
            target = max(old, writes[j][1]) * FREF
            error = max(0.0, f / target - 1)
        else:
            target = n * FREF
            error = abs(f / target - 1)
        if worst is None or error > worst[0]:
            worst = (error, t, f, target)
    return worst


def first_lock(trace):
    waits = trace.event_times("wait_locked", 1)
    return waits[0] if waits else None


def lock_losses(trace, after_s):
    """What went wrong after after_s: lost_lock or range_lost set, a search (busy or a force line), or locked
    falling outside a tracking step. An empty list is a clean run."""
    reasons = []
    for bit, what in ((LOST_LOCK, "lost_lock set"), (RANGE_LOST, "range_lost set"), (BUSY, "busy (a search)")):
        rises = [t for t, v in status_bit(trace, bit) if v and t > after_s]
        if rises:
            reasons.append(f"{what} at {rises[0] * 1e6:.3f} us")
    # locked falls inside a tracking step by design, with status.tracking set in the same word
    tracking = dict(trace.changes("status"))
    falls = [t for t, v in status_bit(trace, LOCKED) if not v and t > after_s and not tracking[t] & TRACKING]
    if falls:
        reasons.append(f"locked fell at {falls[0] * 1e6:.3f} us")
    for line in ("force_mid", "force_lo", "force_hi"):
        rises = [t for t, v in trace.changes(line) if v and t > after_s]
        if rises:
            reasons.append(f"{line} rose at {rises[0] * 1e6:.3f} us (a search)")
    return reasons


def tracking_steps(trace, after_s=0.0):
    """[(start, stop, oe low)] of every tracking step: status.tracking high, and the oe-low gap around it."""
    end = trace.end_s
    gaps = low_intervals(trace.changes("oe"), end)
    steps = []
    for start, stop in high_intervals(status_bit(trace, TRACKING), end):
        if start <= after_s:
            continue
        around = [b - a for a, b in gaps if a < stop + TIME_TOL and b > start - PERIOD]
        if not around:
            raise ModelError(f"the tracking step at {start:g} s has no oe-low gap")
        steps.append((start, stop, max(around)))
    return steps


def drift_result(trace):
    """Losses, tracking steps and their oe-low gaps after the first lock of a case."""
    at = first_lock(trace)
    if at is None:
        return {"losses": ["never locked"], "steps": [], "end_band": None}
    losses = lock_losses(trace, at)
    steps = tracking_steps(trace, at)
    if steps and steps[-1][1] >= trace.end_s:
        losses.append(f"a tracking step from {steps[-1][0] * 1e6:.3f} us was still running at the end")
    counted = trace.registers.get(TRACK_COUNT)
    if counted is not None and counted != min(len(steps), 255):
        raise ModelError(f"{len(steps)} tracking steps in the status events, track_count {counted}")
    bands = trace.changes("band")
    return {"losses": losses, "steps": steps, "end_band": bands[-1][1] if bands else None}


# continuous lock: stored retunes

def stored_lines(params):
    """Every N calibrated cold, then retunes through the stored entries, a temperature ramp across the range,
    and one retune in band and one out of band."""
    corner_c, _ = corner(params)
    low, high = TEMP_RANGE
    near = low if far_temperature(corner_c) == high else high
    lines = ["vctrl 0 0", f"reset 0 {RESET_WIDTH:.6g}"]
    for k, n in enumerate(CALIBRATION_ORDER):
        lines += [f"write {RESET_WIDTH if k == 0 else 0:.6g} {CTRL} {START | n}",
                  f"wait_locked {WRITE_TO_WAIT:.6g} {LOCK_BUDGET:.6g}", f"read 0 {BAND}"]
    for k, n in enumerate(RETUNES):
        lines.append(f"write {SETTLE_AFTER_LOCK if k == 0 else RETUNE_GAP:.6g} {CTRL} {START | n}")

    # to the near end of the range at the full ramp's rate, then across it
    delay = RETUNE_GAP
    if near != corner_c:
        ramp = abs(near - corner_c) / (high - low) * TEMP_RAMP
        lines.append(f"temp {delay:.6g} {near:.6g} {ramp:.6g}")
        delay = ramp
    lines.append(f"temp {delay:.6g} {far_temperature(near):.6g} {TEMP_RAMP:.6g}")
    lines.append(f"write {TEMP_RAMP + TEMP_HOLD:.6g} {CTRL} {START | RETUNES_AFTER_RAMP[0]}")
    lines.append(f"write {RETUNE_GAP:.6g} {CTRL} {START | RETUNES_AFTER_RAMP[1]}")
    return lines + [f"stop {RETUNE_GAP:.6g}"]


def calibrated_bands(trace):
    """{N: band} from the band read after each calibration's wait_locked."""
    waits = trace.changes("wait_locked")
    if len(waits) != len(CALIBRATION_ORDER):
        raise ModelError(f"{len(waits)} calibrations in the trace, {len(CALIBRATION_ORDER)} expected")
    bands = {}
    for n, (t, locked) in zip(CALIBRATION_ORDER, waits):
        if locked != 1:
            raise ModelError(f"the calibration of N {n} never locked")
        reads = [value for at, address, value in trace.reads if address == BAND and at >= t]
        if not reads:
            raise ModelError(f"no band read after the calibration of N {n}")
        bands[n] = reads[0]
    return bands


def _value_before(changes, t):
    before = [v for at, v in changes if at <= t]
    return before[-1] if before else None


def retunes(trace, bands, window=RELOCK_WINDOW):
    """Every start write after the calibrations: from and to N, the band in use and the calibrated band of the
    target, the path the logic took and the time to within RELOCK_TOL of the new target."""
    writes = targets(trace)[len(CALIBRATION_ORDER):]
    previous = CALIBRATION_ORDER[-1]
    status = trace.changes("status")
    result = []
    for at, n, _ in writes:
        seen = 0
        for t, value in status:
            if at < t <= at + window:
                seen |= value
        path = "search" if seen & BUSY else "stored" if seen & STORED else "fast" if seen & FAST else "none"
        seconds, settled = relock_time(trace.cycle_t, trace.cycle_freq_hz, n * FREF, at, window)
        band = _value_before(trace.changes("band"), at)
        kept = all(value == band for t, value in trace.changes("band") if at < t <= at + window)

        # A change that the fast path takes stays in its band whatever band the target's entry holds.
        other = bands[n] != band and not (path == "fast" and kept)
        result.append({"at": at, "n_from": previous, "n_to": n, "band_from": band, "band_to": bands[n],
                       "other_band": other, "path": path, "ns": seconds * 1e9, "settled": settled})
        previous = n
    return result


def stored_case(params, folder, steps=CASE_STEPS):
    trace = run(params, stored_lines(params), folder, steps)
    bands = calibrated_bands(trace)
    return {"bands": bands, "retunes": retunes(trace, bands), "oe_error": oe_error(trace),
            "steps": tracking_steps(trace), "cpu_s": trace.cpu_s}


# continuous lock: drift at N = 16 and running out of range

def range_drift(params, starts):
    """(N, fraction) that needs a band past an end: N 10 drifted up past band 0, or N 20 down past band 15,
    whichever band end lies fewer bands from its cold start."""
    corner_v = corner(params)[1]
    try:
        low, high = (params["vwin"][key] for key in ("lo_ratio", "hi_ratio"))
    except (KeyError, TypeError):
        raise ModelError("the parameter file has no vwin thresholds") from None
    bands = {start["n"]: start["band"] for start in starts if start.get("locked")}
    if 10 not in bands or 20 not in bands:
        raise ModelError("the out-of-range case needs the cold starts at N 10 and 20")
    if bands[10] <= BANDS - 1 - bands[20]:
        edge = vco_frequency(params, 0, low * corner_v)
        return 10, (1 + RANGE_MARGIN) * 10 * FREF / edge - 1
    edge = vco_frequency(params, BANDS - 1, high * corner_v)
    return 20, (1 - RANGE_MARGIN) * 20 * FREF / edge - 1


def drift_case(params, n, fraction, ramp, hold, folder, steps=CASE_STEPS):
    lines = _start_lines(n) + [f"drift {SETTLE_AFTER_LOCK:.6g} {fraction:.6g} {ramp:.6g}", f"stop {ramp + hold:.6g}"]
    trace = run(params, lines, folder, steps)
    result = {"n": n, "fraction": fraction, "oe_error": oe_error(trace), "cpu_s": trace.cpu_s}
    result.update(drift_result(trace))
    result["range"] = out_of_range(trace)
    return result


def out_of_range(trace):
    """When range_lost rose, the vwin change at a band end before it, and the cycles from that change to the
    fall of locked and of oe. None when range_lost never rose."""
    rises = [t for t, v in status_bit(trace, RANGE_LOST) if v]
    if not rises:
        return None
    lost = rises[0]
    bands = trace.changes("band")
    edges = [(t, name) for name in ("vwin_hi", "vwin_lo") for t, v in trace.changes(name) if v and t <= lost
             and _value_before(bands, t) == (BANDS - 1 if name == "vwin_hi" else 0)]
    if not edges:
        raise ModelError(f"range_lost rose at {lost:g} s without vwin at a band end")
    vwin_at, name = max(edges)

    # a signal already low when vwin changed counts as zero cycles
    def cycles_to(changes):
        if not _value_before(changes, vwin_at - TIME_TOL):
            return 0.0
        falls = [t for t, v in changes if not v and t >= vwin_at - TIME_TOL]
        return (falls[0] - vwin_at) / PERIOD if falls else math.inf

    return {"at": lost, "vwin": name, "locked_cycles": cycles_to(status_bit(trace, LOCKED)),
            "oe_cycles": cycles_to(trace.changes("oe"))}


def r12_cases(params, starts):
    """(N, fraction, ramp, hold, name) of the two drifts at N = 16 that tracking must follow and of the drift past
    a band end, which ramps at RANGE_RATE so that each band step has time to finish."""
    cases = [(R12_N, d, R12_RAMP, R12_HOLD, f"r12_{R12_N}_{d:+.2f}") for d in R12_DRIFTS]
    n, fraction = range_drift(params, starts)
    return cases + [(n, fraction, abs(fraction) / RANGE_RATE, RANGE_HOLD, f"r12_range_{n}")]


def continuous_lock(params, folder, starts, steps=CASE_STEPS):
    """(stored-retune run, [drift cases of the design review]), in a pool of POOL model processes."""
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(POOL) as pool:
        stored = pool.submit(stored_case, params, folder / "stored", steps)
        jobs = [pool.submit(drift_case, params, n, fraction, ramp, hold, folder / name, steps)
                for n, fraction, ramp, hold, name in r12_cases(params, starts)]
        return stored.result(), [job.result() for job in jobs]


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

    stored, drifts = continuous_lock(params, folder, starts)
    losses = [start["n"] for start in starts if start["drift"]["losses"]]
    steps = sum(len(start["drift"]["steps"]) for start in starts)
    print(f"temperature and supply: {steps} tracking steps, losses at N {losses or 'none'}")
    for retune in stored["retunes"]:
        print(f"  retune {retune['n_from']:2d} -> {retune['n_to']:2d}: band {retune['band_from']} to"
              f" {retune['band_to']}, {retune['path']}, {retune['ns']:.0f} ns")
    errors = [case["oe_error"] for case in starts + cases + [stored] + drifts if case.get("oe_error")]
    print(f"largest error with oe high {max(errors)[0] * 100:.3f}%" if errors else "oe never high")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
