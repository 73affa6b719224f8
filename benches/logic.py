"""Logic bench: the logic's loops closed around the loop model at tt, ss and ff, and the Icarus reset test."""
import argparse
import concurrent.futures
import copy
import math
import os
import resource
import sys
import time
from fractions import Fraction
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_reset  # noqa: E402
import model  # noqa: E402

SETS = ("tt", "ss", "ff")
PARAMS_DIR = ROOT / "model" / "params"
PERIOD = model.PERIOD
FREF = model.FREF
from model import CTRL, STATUS, BAND, TRIM, GAIN_LO, GAIN_HI, TRACK_COUNT, CAL_VALID, START, RECAL  # noqa: E402

# status bits
from model import (CALIBRATED, LOCKED, LOST_LOCK, ERR_RANGE, BUSY, FAST, TRACKING, STORED,  # noqa: E402
                   RANGE_LOST)

# the logic's parameters, as pll_logic sets them
SETTLE = 512
LOCK_WINDOW = 256
TRIM_K = 1780
GAIN_WINDOW = 1024
PRESET_CYCLES = 96
N_LOW = 10

FREQ_TOL = 1e-3
LOCK_TOL = 4e-3
FINAL_CYCLES = 16
AFTER_LOCK = 1e-6
LOCK_BUDGET = model.LOCK_BUDGET
RESET_WIDTH = model.RESET_WIDTH
# A model step of 20 ps gives about 50 steps a cycle of the fastest feedback that the band search counts (1 GHz).
# Every logged event of every run matched those at the model's own 5 ps step.
STEPS = 200

# special cases
BAD_N = (9, 21, 31)
ERROR_HOLD = 2e-6
UNREACHABLE_SCALE = 0.5
UNREACHABLE_MARGIN = 0.9
UNREACHABLE_N = 20
UNREACHABLE_STOP = 40e-6
RESET_AT = 6e-6
DRIFTS = (-0.01, 0.01, -0.003)
DRIFT_RAMP = 100e-9
DRIFT_SETTLE = 5e-6
IDLE_BEFORE_START = 4e-6
HOME_N = 16
COLD_PAIR = (10, 20)
PARK_N = 9

# continuous lock: the drift asks the calibrated band for vctrl at these fractions of VDD, past the comparators
TRACK_EDGE = {"up": 0.75, "down": 0.25}
TRACK_RAMP = 8e-6
TRACK_HOLD = 4e-6
# window comparator thresholds in tap units, as sixteenths
THRESHOLD_16 = {"up": 26, "down": -10}
TRACK_SAMPLES = 16
OE_ERROR_LIMIT = 0.01
RANGE_N = 10
RANGE_EDGE = 0.25
RANGE_RAMP = 4e-6
RANGE_HOLD = 4e-6
STORED_PAIR = (10, 20)
# The guided retune's drift leaves the stored band's fastest table point this far short of the target, and the
# limit run's drift leaves two bands above it short too.
GUIDED_SHORT = 0.95
GUIDED_LIMIT = 2
CLEAR_HOLD = 3e-6
RETUNE_LIMIT = 1e-6
RETUNE_WINDOW = 2e-6


# trace reading

def value_at(trace, name, t):
    """The last value of a logged signal at or before t (None if it was never logged)."""
    value = None
    for when, event, data in trace.events:
        if when > t + 1e-15:
            break
        if event == name:
            value = data
    return value


def changes(trace, name, start=0.0, stop=float("inf")):
    return [(t, v) for t, n, v in trace.events if n == name and start <= t <= stop]


def rises(trace, name, bit=None):
    """Times at which a logged signal (or one bit of it) goes from low to high."""
    times, last = [], 0
    for t, n, v in trace.events:
        if n != name:
            continue
        level = int(bool(v & bit)) if bit else int(bool(v))
        if level and not last:
            times.append(t)
        last = level
    return times


def write_times(trace, address, data=None):
    return [t for t, n, v in trace.events if n == "write" and v[0] == address and (data is None or v[1] == data)]


def end_time(trace):
    stops = trace.event_times("stop")
    if not stops:
        raise model.ModelError("trace has no stop event")
    return stops[-1]


def frequency_error(trace, n, before=None, cycles=FINAL_CYCLES):
    """Relative error of the mean VCO frequency over the last cycles that end by `before` (the run's end)."""
    ends = trace.cycle_t + PERIOD
    chosen = trace.cycle_freq_hz if before is None else trace.cycle_freq_hz[ends <= before + 1e-15]
    if chosen.size < cycles:
        raise model.ModelError(f"only {chosen.size} reference cycles in the trace before {before}")
    return float(numpy.mean(chosen[-cycles:]) / (n * FREF) - 1)


def lock_rise_errors(trace):
    """Frequency error of the last whole reference cycle at every rise of status.locked, against the divider code
    in force then."""
    errors = []
    ends = trace.cycle_t + PERIOD
    for t in rises(trace, "status", LOCKED):
        done = numpy.flatnonzero(ends <= t + 1e-15)
        n = value_at(trace, "n_code", t)
        if done.size == 0 or not n:
            raise model.ModelError(f"no cycle record or divider code before the lock at {t:g} s")
        errors.append(float(trace.cycle_freq_hz[done[-1]] / (n * FREF) - 1))
    return errors


def mid_before_close(trace):
    """For every rise of cp_en: how long force_mid had been high, 0 when it was not high or did not fall there."""
    held = []
    for t in rises(trace, "cp_en"):
        mid = changes(trace, "force_mid", stop=t)
        if len(mid) >= 2 and mid[-1][1] == 0 and abs(mid[-1][0] - t) <= 1e-12 and mid[-2][1] == 1:
            held.append(mid[-1][0] - mid[-2][0])
        else:
            held.append(0.0)
    return held


def unforced_time(trace, start, stop):
    """Time within start..stop with no force line high."""
    lines = ("force_mid", "force_lo", "force_hi")
    level = {name: value_at(trace, name, start) or 0 for name in lines}
    total, last = 0.0, start
    for t, n, v in trace.events:
        if n not in lines or t <= start:
            continue
        if t >= stop:
            break
        if not any(level.values()):
            total += t - last
        level[n], last = v, t
    if not any(level.values()):
        total += stop - last
    return total


def falling_edges(start, stop):
    """Falling reference edges from start to stop, where the model samples status while no write is going on."""
    first = math.ceil(start / PERIOD - 0.5 - 1e-6)
    last = math.floor(stop / PERIOD - 0.5 + 1e-6)
    return (numpy.arange(first, last + 1) + 0.5) * PERIOD


def levels(trace, name, times):
    """A logged signal's value at each of times, -1 before it was first logged."""
    logged = changes(trace, name)
    if not logged:
        return numpy.full(len(times), -1, dtype=numpy.int64)
    when = numpy.array([t for t, _ in logged])
    value = numpy.array([v for _, v in logged], dtype=numpy.int64)
    index = numpy.searchsorted(when, numpy.asarray(times) + 1e-15, side="right") - 1
    return numpy.where(index >= 0, value[numpy.maximum(index, 0)], -1)


# logic rules

def calibration_trim(count_lo, count_hi):
    """round(TRIM_K / (count_hi - count_lo)), halves up, clamped to 1..31."""
    difference = count_hi - count_lo
    if difference <= 0:
        return None
    return min(max((2 * TRIM_K + difference) // (2 * difference), 1), 31)


def rescaled_trim(trim_cal, n_cal, n_new):
    """round(trim_cal * n_new / n_cal), halves up, clamped to 1..31."""
    return min(max((2 * trim_cal * n_new + n_cal) // (2 * n_cal), 1), 31)


# checks

class Tally:
    """Every check result, one line each on stderr; bench_failures counts the failed ones."""

    def __init__(self, stream=sys.stderr):
        self.results = []
        self.stream = stream

    def add(self, case, check, passed, value):
        passed = bool(passed)
        self.results.append((case, check, passed, value))
        print(f"{'PASS' if passed else 'FAIL'}  {case}  {check}  {value}", file=self.stream, flush=True)

    def extend(self, case, checks):
        for check, passed, value in checks:
            self.add(case, check, passed, value)

    @property
    def failures(self):
        return sum(1 for result in self.results if not result[2])


def _pct(error):
    return f"{error * 100:+.4f}%"


def health_checks(trace):
    """Checks on every run: the model's two counted violations and the lock bit's accuracy."""
    if "pump_below_compliance" not in trace.violations or "locked_off_target" not in trace.violations:
        raise model.ModelError("trace lacks the violation counts")
    below = trace.violations["pump_below_compliance"]
    off = trace.violations["locked_off_target"]
    errors = lock_rise_errors(trace)
    worst = max((abs(e) for e in errors), default=0.0)
    return [("pump_below_compliance", below == 0, below),
            ("locked_off_target", off == 0, off),
            ("lock_rise_error", worst <= LOCK_TOL, f"{worst * 100:.4f}% worst of {len(errors)} rises"),
            lock_consistency(trace)]


def lock_consistency(trace):
    """At every falling edge at which status reads locked, the loop must be closed and calibrated. A band step
    keeps locked while its preset code is computed, with the pump still on, and step_timing checks that locked
    falls with oe before the band moves."""
    grid = falling_edges(0.0, end_time(trace))
    status = levels(trace, "status", grid)
    cp_en = levels(trace, "cp_en", grid)
    locked = (status >= 0) & (status & LOCKED != 0)
    open_loop = locked & ((cp_en != 1) | (status & ERR_RANGE != 0) | (status & CALIBRATED == 0))
    return ("locked_consistent", not open_loop.any(),
            f"{int(open_loop.sum())} of {int(locked.sum())} locked cycles with the loop open or uncalibrated")


def locked_at_target(trace, n, prefix=""):
    status = trace.registers[STATUS]
    error = frequency_error(trace, n)
    return [(prefix + "locked", status & LOCKED and status & CALIBRATED, f"status {status:#04x}"),
            (prefix + "frequency", abs(error) <= FREQ_TOL, _pct(error)),
            (prefix + "divider_code", value_at(trace, "n_code", end_time(trace)) == n,
             value_at(trace, "n_code", end_time(trace)))]


def cold_start_checks(trace, n):
    registers = trace.registers
    trim, count_lo, count_hi = registers[TRIM], registers[GAIN_LO], registers[GAIN_HI]
    position = model.lock_position(count_lo, count_hi, n)
    expected_trim = calibration_trim(count_lo, count_hi)
    held = mid_before_close(trace)
    checks = locked_at_target(trace, n)
    checks += [
        ("trim_range", 2 <= trim <= 30, trim),
        ("trim_calibration", trim == expected_trim, f"{trim} (expected {expected_trim} from {count_lo}, {count_hi})"),
        ("lock_position", model.inside_guard(position), "none" if position is None else f"{float(position):.3f}"),
        ("oe", value_at(trace, "oe", end_time(trace)) == 1, value_at(trace, "oe", end_time(trace))),
        ("mid_before_close", held and min(held) >= SETTLE * PERIOD - 1e-12,
         ", ".join(f"{h / PERIOD:.0f}" for h in held) + " cycles" if held else "cp_en never rose"),
    ]
    return checks + health_checks(trace)


def calibration_facts(trace, n):
    registers = trace.registers
    return {"n": n, "band": registers[BAND], "trim": registers[TRIM], "count_lo": registers[GAIN_LO],
            "count_hi": registers[GAIN_HI], "status": registers[STATUS],
            "position": model.lock_position(registers[GAIN_LO], registers[GAIN_HI], n)}


def n_change_checks(trace, calibration, n_new):
    """calibration: the cold start's facts at n_cal, the same run up to the write."""
    n_cal = calibration["n"]
    written = write_times(trace, CTRL, START | n_new)
    if len(written) != 1:
        raise model.ModelError(f"expected one write of n = {n_new}, found {len(written)}")
    at = written[0]
    band_then, trim_then = value_at(trace, "band", at), value_at(trace, "icp", at)
    position = model.lock_position(calibration["count_lo"], calibration["count_hi"], n_cal, n_new)
    expected_fast = model.inside_guard(position)
    fast = bool(trace.registers[STATUS] & FAST)
    checks = [("calibration", (band_then, trim_then) == (calibration["band"], calibration["trim"]),
               f"band {band_then}, trim {trim_then}")]
    checks += locked_at_target(trace, n_new)
    checks.append(("fast_path", fast == expected_fast,
                   f"fast {int(fast)}, p_new {float(position):.3f}" if position is not None else f"fast {int(fast)}"))
    if fast:
        expected = rescaled_trim(calibration["trim"], n_cal, n_new)
        trim = trace.registers[TRIM]
        checks.append(("fast_trim", trim == expected, f"{trim} (expected {expected})"))
        checks += fast_oe_checks(trace, at, n_cal, n_new)
    return checks + health_checks(trace)


def fast_oe_checks(trace, at, n_cal, n_new):
    """oe on an in-band change written at `at`: held through a downward one; on an upward one, low from the logic's
    next edge until the first good lock window, since the loop overshoots the new target. Either way no cycle with
    oe high may run more than OE_ERROR_LIMIT above the higher target."""
    drops = [t for t, v in changes(trace, "oe", start=at) if v == 0]
    back = [t for t, v in changes(trace, "oe", start=at) if v == 1]
    found = model.oe_error(trace)
    worst = found[0] if found else 0.0
    checks = [("oe_error", worst <= OE_ERROR_LIMIT, f"{worst * 100:.3f}%")]
    if n_new < n_cal:
        return checks + [("oe_held", not drops, f"{len(drops)} drops")]
    if len(drops) != 1 or not back:
        return checks + [("oe_dropped_once", False, f"{len(drops)} drops, {len(back)} rises")]
    drop, rise = (drops[0] - at) / PERIOD, (back[0] - at) / PERIOD
    return checks + [("oe_drops_at_write", 0 < drop <= 2, f"{drop:.2f} cycles after the write"),
                     ("oe_after_first_window", LOCK_WINDOW <= rise <= LOCK_WINDOW + 4,
                      f"{rise:.2f} cycles after the write")]


def err_range_checks(trace, bad_write, n_held):
    """The error state ERROR_HOLD - one cycle after a write of an invalid n."""
    at = bad_write + ERROR_HOLD - PERIOD
    status = value_at(trace, "status", at)
    return [("err_range", status is not None and status & ERR_RANGE, f"status {status:#04x}"),
            ("band_0", value_at(trace, "band", at) == 0, value_at(trace, "band", at)),
            ("cp_en_0", value_at(trace, "cp_en", at) == 0, value_at(trace, "cp_en", at)),
            ("oe_0", value_at(trace, "oe", at) == 0, value_at(trace, "oe", at)),
            ("force_mid", value_at(trace, "force_mid", at) == 1, value_at(trace, "force_mid", at)),
            ("divider_held", value_at(trace, "n_code", at) == n_held, value_at(trace, "n_code", at))]


def recovery_checks(trace, valid_write, until, n):
    """After a valid write: err_range cleared at once and the loop locked at n again by `until`."""
    status = value_at(trace, "status", valid_write + 4 * PERIOD)
    locks = [t for t in rises(trace, "status", LOCKED) if valid_write < t <= until]
    error = frequency_error(trace, n, before=until)
    return [("err_range_cleared", status is not None and not status & ERR_RANGE, f"status {status:#04x}"),
            ("relocked", bool(locks), f"{(locks[0] - valid_write) * 1e6:.2f} us" if locks else "no lock"),
            ("frequency", abs(error) <= FREQ_TOL, _pct(error))]


def unreachable_checks(trace):
    status = trace.registers[STATUS]
    end = end_time(trace)
    return [("err_range", status & ERR_RANGE, f"status {status:#04x}"),
            ("never_locked", not rises(trace, "status", LOCKED), f"{len(rises(trace, 'status', LOCKED))} locks"),
            ("oe_never_high", not rises(trace, "oe"), f"{len(rises(trace, 'oe'))} rises"),
            ("pump_off", value_at(trace, "cp_en", end) == 0, value_at(trace, "cp_en", end)),
            ("band_0", value_at(trace, "band", end) == 0, value_at(trace, "band", end))] + health_checks(trace)


def reset_checks(trace, clean, n):
    """A reset in the band search, then a new start; clean is the cold start's facts at n."""
    releases = [t for t, name, v in trace.events if name == "reset" and v == 0]
    if len(releases) != 2:
        raise model.ModelError(f"expected two resets, found {len(releases)}")
    hit = releases[1] - RESET_WIDTH - PERIOD
    restart = write_times(trace, CTRL)[-1]
    status_hit = value_at(trace, "status", hit)
    after = {name: value_at(trace, name, restart - PERIOD) for name in ("status", "band", "cp_en", "oe", "force_mid")}
    final = calibration_facts(trace, n)

    # The gain counts are analog measurements that start from another vctrl here, so they may move by a count.
    same = (final["status"] == clean["status"] and final["band"] == clean["band"]
            and abs(final["count_lo"] - clean["count_lo"]) <= 1 and abs(final["count_hi"] - clean["count_hi"]) <= 1
            and final["trim"] == calibration_trim(final["count_lo"], final["count_hi"]))
    keys = ("status", "band", "trim", "count_lo", "count_hi")
    checks = [("reset_in_search", status_hit is not None and status_hit & BUSY, f"status {status_hit:#04x}"),
              ("cleared_by_reset", after == {"status": 0, "band": 0, "cp_en": 0, "oe": 0, "force_mid": 1},
               " ".join(f"{k} {v}" for k, v in after.items())),
              ("as_clean_start", same, " ".join(f"{k} {final[k]}/{clean[k]}" for k in keys))]
    return checks + locked_at_target(trace, n) + health_checks(trace)


def drift_checks(trace, n, fraction):
    """A drift after lock with the pump parked: a 1% drift is lost lock and a rerun, 0.3% is neither."""
    parked = write_times(trace, TRIM, 0)
    if len(parked) != 1:
        raise model.ModelError("the drift run has no trim write")
    clears = write_times(trace, STATUS, LOST_LOCK)
    if len(clears) != 1:
        raise model.ModelError("the drift run has no lost_lock clear")
    # the drift command follows the end of the trim write, half a cycle after its logged edge
    start = parked[0] + PERIOD / 2 + AFTER_LOCK
    lost = [t for t in rises(trace, "status", LOST_LOCK) if t > parked[0]]
    unlocked = [t for t, v in changes(trace, "status", start=parked[0]) if not v & LOCKED]
    if abs(fraction) * LOCK_WINDOW < 2:
        return [("no_lost_lock", not lost, f"{len(lost)} rises"),
                ("stays_locked", not unlocked, f"{len(unlocked)} unlocks")] + health_checks(trace)
    searched = [t for t in rises(trace, "status", BUSY) if t > start]
    before_clear = value_at(trace, "status", clears[0] - PERIOD)
    dropped = [t for t, v in changes(trace, "status", lost[0], clears[0] - PERIOD) if not v & LOST_LOCK] if lost else []
    final = trace.registers[STATUS]
    checks = [("lost_lock", bool(lost), f"{(lost[0] - start) * 1e6:.2f} us" if lost else "never"),
              ("search_rerun", bool(searched), f"{len(searched)} searches"),
              ("sticky", before_clear is not None and before_clear & LOST_LOCK and not dropped,
               f"status {before_clear:#04x} before the clear, {len(dropped)} drops"),
              ("cleared", not final & LOST_LOCK, f"status {final:#04x}")]
    checks += locked_at_target(trace, n)
    return checks + health_checks(trace)


def startup_checks(trace, n, params):
    """Reset from vctrl = 0 V, an idle wait, then a start."""
    release = [t for t, name, v in trace.events if name == "reset" and v == 0][0]
    start = write_times(trace, CTRL)[0]
    moved = [(t, name, v) for t, name, v in trace.events
             if release < t < start and name in ("band", "icp", "cp_en", "oe", "n_code", "force_lo", "force_hi",
                                                   "force_mid", "status")]
    closes = rises(trace, "cp_en")
    close = closes[0] if closes else end_time(trace)
    gains = len(rises(trace, "force_lo", None))
    gap = unforced_time(trace, release, close)
    ends = trace.cycle_t + PERIOD
    done = numpy.flatnonzero(ends <= close + 1e-15)
    vctrl = float(trace.cycle_vctrl[done[-1]]) if done.size else 0.0
    floor = 2 / 7 * params["vdd"]
    mid_low = [t for t, v in changes(trace, "force_mid", release, close) if v == 0]
    first_gain = rises(trace, "force_lo")[0] if gains else close
    checks = [("idle_until_start", value_at(trace, "force_mid", release) == 1 and not moved,
               f"force_mid {value_at(trace, 'force_mid', release)}, {len(moved)} changes"),
              ("mid_until_gain", not mid_low or mid_low[0] >= first_gain - 1e-12,
               f"{(mid_low[0] - release) * 1e6:.3f} us" if mid_low else "held"),
              ("forced_until_close", bool(closes) and gap <= gains * PERIOD + 1e-12,
               f"{gap / PERIOD:.0f} cycles unforced over {gains} gain counts"),
              ("vctrl_at_close", vctrl >= floor, f"{vctrl:.4f} V (floor {floor:.4f} V)")]
    return checks + locked_at_target(trace, n) + health_checks(trace)


# status after start writes

FIRST_STATE = {
    "fast": {"calibrated": 1, "locked": 0, "err_range": 0, "fast": 1, "cp_en": 1, "oe": 1},
    "cold": {"calibrated": 0, "locked": 0, "err_range": 0, "fast": 0, "cp_en": 0, "oe": 0, "band": 0, "force_mid": 1},
    "park": {"calibrated": 0, "locked": 0, "err_range": 1, "fast": 0, "cp_en": 0, "oe": 0, "band": 0, "force_mid": 1},
}
STATUS_BITS = {"calibrated": CALIBRATED, "locked": LOCKED, "err_range": ERR_RANGE, "fast": FAST}
LINES = ("cp_en", "oe", "band", "force_mid")


def start_write_checks(trace, at, until, path, n_relock=None):
    """Status and the loop lines at every falling edge after a start write taken at `at`, up to `until`.

    The first falling edge after the write is not sampled, because the bus still holds the ctrl address there;
    sampling starts one cycle later, at the first read the bus can make."""
    grid = falling_edges(at + 1.5 * PERIOD, until)
    if grid.size == 0:
        raise model.ModelError(f"no status sample between the write at {at:g} s and {until:g} s")
    status = levels(trace, "status", grid)
    if (status < 0).any():
        raise model.ModelError(f"status was never logged before {grid[0]:g} s")
    seen = {name: (status & bit != 0).astype(int) for name, bit in STATUS_BITS.items()}
    seen.update({name: levels(trace, name, grid) for name in LINES})

    window = min(grid.size, 2 * LOCK_WINDOW)
    stale = int(numpy.count_nonzero(seen["locked"][:window]))
    expected = dict(FIRST_STATE[path])
    if path == "fast":
        expected["band"] = value_at(trace, "band", at)
    first = {name: int(seen[name][0]) for name in expected}
    checks = [("locked_clear", stale == 0, f"{stale} of {window} cycles read locked"),
              ("first_read", first == expected,
               " ".join(f"{name} {value}" for name, value in first.items()) + f" at {grid[0] * 1e6:.3f} us")]

    # the fast path keeps pump and output, a park holds through its span
    if path == "fast":
        dropped = int(numpy.count_nonzero((seen["cp_en"] != 1) | (seen["oe"] != 1)))
        checks.append(("loop_kept", dropped == 0, f"{dropped} of {grid.size} cycles with cp_en or oe low"))
    if path == "park":
        moved = int(numpy.count_nonzero((seen["err_range"] != 1) | (seen["locked"] != 0) | (seen["cp_en"] != 0)
                                        | (seen["oe"] != 0) | (seen["band"] != 0)))
        checks.append(("parked", moved == 0, f"{moved} of {grid.size} cycles off the park"))
    if n_relock is not None:
        locks = [t for t in rises(trace, "status", LOCKED) if at < t <= until]
        earliest = at + 2 * LOCK_WINDOW * PERIOD
        checks.append(("relocked", bool(locks) and locks[0] >= earliest - 1e-12,
                       f"{(locks[0] - at) / PERIOD:.0f} cycles" if locks else "no lock"))
        error = frequency_error(trace, n_relock, before=until)
        checks.append(("frequency", abs(error) <= FREQ_TOL, _pct(error)))
    return checks


def in_band_target(calibration):
    """The N nearest the calibrated one, other than it, whose predicted lock position lies inside the guard."""
    n_cal = calibration["n"]
    inside = [n for n in model.N_RANGE if n != n_cal and model.inside_guard(
        model.lock_position(calibration["count_lo"], calibration["count_hi"], n_cal, n))]
    return min(inside, key=lambda n: (abs(n - n_cal), n)) if inside else None


def write_plan(n_in_band):
    """(label, path, n, relocks) of each start write after the cold start at HOME_N."""
    return [("repeat", "fast", HOME_N, True), ("in_band", "fast", n_in_band, True),
            ("cold", "cold", COLD_PAIR[0], False), ("pair", "cold", COLD_PAIR[1], True),
            ("park", "park", PARK_N, False)]


def start_writes_checks(trace, n_in_band):
    plan = write_plan(n_in_band)
    writes = [(t, v[1]) for t, n, v in trace.events if n == "write" and v[0] == CTRL]
    if [v for _, v in writes] != [START | HOME_N] + [START | n for _, _, n, _ in plan]:
        raise model.ModelError(f"start-write run has ctrl writes {[v for _, v in writes]}")
    ends = [t for t, _ in writes[2:]] + [end_time(trace)]
    checks = []
    for (label, path, n, relocks), (at, _), until in zip(plan, writes[1:], ends):
        found = start_write_checks(trace, at, until, path, n if relocks else None)
        checks += [(f"{label}_n{n}_{name}", ok, value) for name, ok, value in found]
    return checks + health_checks(trace)


# continuous lock

def preset_code(target_16, f_lo, f_hi):
    """round(8 p + 4), halves up, clamped to 0..15, for p = (target_16 / 16 - f_lo) / (f_hi - f_lo)."""
    if f_hi <= f_lo:
        raise model.ModelError(f"no gain between counts {f_lo} and {f_hi}")
    position = Fraction(target_16 - 16 * f_lo, 16 * (f_hi - f_lo))
    return min(max(math.floor(8 * position + Fraction(9, 2)), 0), 15)


def scaled_counts(count, direction):
    """A count times N for the band above (x 142/128) or below (x 115/128), rounded as the logic rounds it."""
    factor = 142 if direction == "up" else 115
    return min((count * factor + 64) // 128, 0xffff)


def step_code(calibration, direction):
    """Preset code of a band step from the calibrated counts, when no entry holds the new band."""
    n = calibration["n"]
    f_lo, f_hi = calibration["count_lo"] * n, calibration["count_hi"] * n
    target_16 = 16 * f_lo + THRESHOLD_16[direction] * (f_hi - f_lo)
    return preset_code(target_16, scaled_counts(f_lo, direction), scaled_counts(f_hi, direction))


def stored_code(calibration, n_new):
    n = calibration["n"]
    return preset_code(16 * GAIN_WINDOW * n_new, calibration["count_lo"] * n, calibration["count_hi"] * n)


def drift_for(params, band, n, fraction):
    """The drift at which band needs vctrl at fraction of VDD to run at n x FREF."""
    return n * FREF / model.vco_frequency(params, band, fraction * params["vdd"]) - 1


def pulses(trace, name, start=0.0, stop=float("inf")):
    """(rise, fall) of a logged line between start and stop; an unfinished pulse ends at stop."""
    found, rise = [], None
    for t, value in changes(trace, name, start, stop):
        if value and rise is None:
            rise = t
        elif not value and rise is not None:
            found.append((rise, t))
            rise = None
    if rise is not None:
        found.append((rise, stop))
    return found


def oe_error(trace, target_hz, start, stop):
    """Largest |f / target - 1| of the reference cycles that lie wholly inside oe high, from start to stop."""
    worst, cycles = 0.0, 0
    ends = trace.cycle_t + PERIOD
    for rise, fall in pulses(trace, "oe", start, stop):
        inside = (trace.cycle_t >= rise - 1e-15) & (ends <= fall + 1e-15)
        if inside.any():
            worst = max(worst, float(numpy.max(numpy.abs(trace.cycle_freq_hz[inside] / target_hz - 1))))
            cycles += int(inside.sum())
    return worst, cycles


def step_timing(trace, start, end, expected_moves):
    """oe falls with locked one cycle before each band move, preset 96 cycles from the move, oe back after the first
    window and locked one window later. Checks for every step between start and end."""
    moves = changes(trace, "band", start, end)
    presets = [(rise, fall) for rise, fall in pulses(trace, "preset", start, end)
               if any(abs(rise - t) < 1e-12 for t, _ in moves)]
    checks = [("band_moves", [v for _, v in moves] == expected_moves,
               f"{[v for _, v in moves]} (expected {expected_moves})")]
    if len(moves) != len(expected_moves) or len(presets) != len(moves):
        return checks + [("one_preset_a_step", False, f"{len(moves)} band moves, {len(presets)} presets")]
    leads, helds, lows, relocks, falls = [], [], [], [], []
    for (moved, _), (rise, fall) in zip(moves, presets):
        oe_falls = [t for t, v in changes(trace, "oe", start, moved) if v == 0]
        oe_rises = [t for t, v in changes(trace, "oe", moved, end) if v == 1]
        unlocks = [t for t, v in changes(trace, "status", start, moved) if not v & LOCKED]
        locks = [t for t in rises(trace, "status", LOCKED) if moved < t <= end]
        helds.append((fall - rise) / PERIOD)
        leads.append((moved - oe_falls[-1]) / PERIOD if oe_falls else float("nan"))
        lows.append((oe_rises[0] - moved) / PERIOD if oe_rises else float("inf"))
        relocks.append((locks[0] - oe_rises[0]) / PERIOD if locks and oe_rises else float("inf"))
        # status is read at the falling edge after the rising edge that moved oe
        falls.append((unlocks[-1] - oe_falls[-1]) / PERIOD if unlocks and oe_falls else float("nan"))
    longest = PRESET_CYCLES + LOCK_WINDOW + 4
    return checks + [
        ("oe_before_band", all(abs(lead - 1) < 1e-3 for lead in leads), ", ".join(f"{v:.2f}" for v in leads)),
        ("locked_with_oe", all(abs(fall - 0.5) < 1e-3 for fall in falls),
         ", ".join(f"{v:.2f}" for v in falls) + " cycles from oe to the status read"),
        ("preset_length", all(abs(held - PRESET_CYCLES) < 1e-3 for held in helds), ", ".join(f"{v:.2f}" for v in helds)),
        ("oe_after_first_window", all(PRESET_CYCLES + LOCK_WINDOW - 1 <= low <= longest for low in lows),
         ", ".join(f"{v:.0f}" for v in lows) + " cycles from the band move"),
        ("locked_second_window", all(abs(relock - LOCK_WINDOW) <= 2 for relock in relocks),
         ", ".join(f"{v:.0f}" for v in relocks) + " cycles after oe")]


def tracking_checks(trace, calibration, direction):
    """A drift that takes vctrl past one comparator while locked: one band step the right way, and no loss of
    lock. locked falls with oe and comes back one window after it."""
    n, band = calibration["n"], calibration["band"]
    drifts = trace.event_times("drift")
    locks = rises(trace, "status", LOCKED)
    if len(drifts) != 1 or not locks:
        raise model.ModelError(f"tracking run has {len(drifts)} drifts and {len(locks)} locks")
    start, end = drifts[0], end_time(trace)
    expected = band + 1 if direction == "up" else band - 1
    presets = pulses(trace, "preset", start, end)
    lost = [t for t in rises(trace, "status", LOST_LOCK) if t > locks[0]]
    searches = [t for t in rises(trace, "status", BUSY) if t > start]
    marked = [t for t in rises(trace, "status", TRACKING) if t > start]
    worst, cycles = oe_error(trace, n * FREF, locks[0], end)
    code = step_code(calibration, direction)
    codes = [value_at(trace, "preset_code", rise) for rise, _ in presets]
    final = trace.registers[STATUS]

    checks = [("no_lost_lock", not lost, f"{len(lost)} rises"),
              ("no_search", not searches, f"{len(searches)} searches"),
              ("tracking_shown", len(marked) == 1, f"{len(marked)} rises of status.tracking"),
              ("track_count", trace.registers[TRACK_COUNT] == 1, trace.registers[TRACK_COUNT]),
              ("tracking_cleared", not final & TRACKING, f"status {final:#05x}")]
    checks += step_timing(trace, start, end, [expected])
    checks += [("preset_code", codes == [code], f"{codes} (expected {code})"),
               ("oe_error", worst <= OE_ERROR_LIMIT, f"{worst * 100:.3f}% over {cycles} cycles")]
    return checks + locked_at_target(trace, n) + health_checks(trace)


def pulses_low(trace, name, start, stop):
    """(fall, rise) of a logged line that was high before start."""
    found, fall = [], None
    for t, value in changes(trace, name, start, stop):
        if not value and fall is None:
            fall = t
        elif value and fall is not None:
            found.append((fall, t))
            fall = None
    if fall is not None:
        found.append((fall, stop))
    return found


def range_checks(trace):
    """Locked at band 0 while a drift takes vctrl under the low comparator: lock and oe fall within two cycles."""
    drifts = trace.event_times("drift")
    locks = rises(trace, "status", LOCKED)
    if len(drifts) != 1 or not locks:
        raise model.ModelError(f"range run has {len(drifts)} drifts and {len(locks)} locks")
    start, end = drifts[0], end_time(trace)
    crossings = [t for t, v in changes(trace, "vwin_lo", start, end) if v == 1]
    if not crossings:
        return [("vwin_lo", False, "never rose after the drift")] + health_checks(trace)
    crossed = crossings[0]
    unlocked = [t for t, v in changes(trace, "status", locks[0], end) if not v & LOCKED]
    dropped = [t for t, v in changes(trace, "oe", locks[0], end) if v == 0]
    status = value_at(trace, "status", unlocked[0]) if unlocked else None
    searches = [t for t in rises(trace, "status", BUSY) if t > crossed]
    band = value_at(trace, "band", crossed)
    moved = changes(trace, "band", locks[0], crossed)

    def delay(times):
        return (times[0] - crossed) / PERIOD if times else float("inf")

    # status is read at the falling edge after the rising edge that moved locked, so the same edge as oe reads
    # half a cycle later
    same_edge = bool(unlocked and dropped) and abs(unlocked[0] - dropped[0] - PERIOD / 2) < 1e-12
    checks = [("band_end", band == 0 and not moved, f"band {band}, {len(moved)} moves before the crossing"),
              ("locked_falls", 0 <= delay(unlocked) <= 2 + 1e-6, f"{delay(unlocked):.1f} cycles after vwin_lo"),
              ("oe_falls", 0 <= delay(dropped) <= 2 + 1e-6, f"{delay(dropped):.1f} cycles after vwin_lo"),
              ("same_edge", same_edge, "locked read half a cycle after oe fell" if same_edge else "apart"),
              ("lost_and_range_lost", status is not None and status & LOST_LOCK and status & RANGE_LOST,
               "no unlock" if status is None else f"status {status:#05x}"),
              ("cold_path", bool(searches), f"{len(searches)} searches"),
              ("no_step", trace.registers[TRACK_COUNT] == 0, trace.registers[TRACK_COUNT]),
              ("range_lost_sticky", trace.registers[STATUS] & RANGE_LOST, f"status {trace.registers[STATUS]:#05x}")]
    return checks + health_checks(trace)


def segments(trace):
    """(time, data) of every ctrl write and the end of the run after it."""
    writes = [(t, v[1]) for t, n, v in trace.events if n == "write" and v[0] == CTRL]
    ends = [t for t, _ in writes[1:]] + [end_time(trace)]
    return [(at, data, until) for (at, data), until in zip(writes, ends)]


def first_status(trace, at):
    """Status at the first falling edge the bus can read after a write taken at `at`."""
    return value_at(trace, "status", at + 1.5 * PERIOD)


def guided_checks(trace, at, until, calibration, steps):
    """A stored retune written at `at` to the N of calibration, whose entry's band has drifted too slow: the first
    window fails, the band steps up under vwin_hi, each step with its own preset, and the loop locks at the target
    after `steps` steps, or after GUIDED_LIMIT steps calibrates cold. Neither sets lost_lock."""
    status = first_status(trace, at)
    band = calibration["band"]
    moves = [v for _, v in changes(trace, "band", at, until)]
    presets = pulses(trace, "preset", at, until)
    searched = [t for t in rises(trace, "status", BUSY) if at < t <= until]
    lost = [t for t in rises(trace, "status", LOST_LOCK) if at < t <= until]
    guided = list(range(band, band + min(steps, GUIDED_LIMIT) + 1))
    cold = steps > GUIDED_LIMIT
    error = frequency_error(trace, calibration["n"], before=until)
    return [("guided_stored_first", status is not None and bool(status & STORED),
             f"status {status:#05x}" if status is not None else "no status"),
            ("guided_bands", moves == guided or (cold and moves[:len(guided) + 1] == guided + [0]),
             f"{moves} (expected {guided}{' then the search from band 0' if cold else ''})"),
            ("guided_presets", len(presets) == len(guided), f"{len(presets)} presets"),
            ("guided_search", bool(searched) == cold, f"{len(searched)} searches"),
            ("guided_no_lost_lock", not lost, f"{len(lost)} rises"),
            ("guided_frequency", abs(error) <= FREQ_TOL, _pct(error))]


def stored_checks(trace, calibrations):
    """Cold starts at both N of STORED_PAIR, a stored retune, a recal, a guided retune and a cleared entry.

    calibrations maps N to the facts of the cold start at N, which the first start of the run repeats exactly."""
    low, high = STORED_PAIR
    plan = [START | low, START | high, START | low, START | RECAL | high, START | low, START | high]
    found = segments(trace)
    if [data for _, data, _ in found] != plan:
        raise model.ModelError(f"stored run has ctrl writes {[data for _, data, _ in found]}")
    clears = write_times(trace, CAL_VALID)
    if len(clears) != 1:
        raise model.ModelError(f"stored run has {len(clears)} cal_valid writes")
    (_, _, _), (_, _, _), retune, recal, guided, cleared = found
    calibration = calibrations[low]
    checks = []

    # stored retune to the other band
    at, _, until = retune
    status = first_status(trace, at)
    presets = pulses(trace, "preset", at, until)
    codes = [value_at(trace, "preset_code", rise) for rise, _ in presets]
    code = stored_code(calibration, low)
    locks = [t for t in rises(trace, "status", LOCKED) if at < t <= until]
    seconds, settled = model.relock_time(trace.cycle_t, trace.cycle_freq_hz, low * FREF, at, RETUNE_WINDOW)
    entry = (value_at(trace, "band", until), value_at(trace, "icp", until))
    searched = [t for t in rises(trace, "status", BUSY) if at < t <= until]
    checks += [
        ("retune_path", status is not None and status & STORED and not status & (FAST | CALIBRATED),
         "no status" if status is None else f"status {status:#05x}"),
        ("retune_no_search", not searched, f"{len(searched)} searches"),
        ("retune_entry", entry == (calibration["band"], calibration["trim"]),
         f"band {entry[0]}, trim {entry[1]} (entry {calibration['band']}, {calibration['trim']})"),
        ("retune_preset", len(presets) == 1 and abs(presets[0][1] - presets[0][0] - PRESET_CYCLES * PERIOD) < 1e-12
         and codes == [code], f"{[round((b - a) / PERIOD, 2) for a, b in presets]} cycles, code {codes} ({code})"),
        ("retune_time", settled and seconds <= RETUNE_LIMIT, f"{seconds * 1e9:.0f} ns" + ("" if settled else ", unsettled")),
        ("retune_locked", bool(locks), f"{(locks[0] - at) * 1e6:.2f} us" if locks else "no lock"),
        ("retune_frequency", abs(frequency_error(trace, low, before=until)) <= FREQ_TOL,
         _pct(frequency_error(trace, low, before=until)))]

    # recal of a stored N runs the search
    at, _, until = recal
    status = first_status(trace, at)
    searched = [t for t in rises(trace, "status", BUSY) if at < t <= until]
    checks += [("recal_path", status is not None and not status & (STORED | FAST | CALIBRATED),
                "no status" if status is None else f"status {status:#05x}"),
               ("recal_search", bool(searched) and not pulses(trace, "preset", at, until), f"{len(searched)} searches"),
               ("recal_frequency", abs(frequency_error(trace, high, before=until)) <= FREQ_TOL,
                _pct(frequency_error(trace, high, before=until)))]

    # a stored entry whose band no longer reaches the target fails its first window with vwin_hi, and one guided
    # step to the next band locks without a search
    at, _, until = guided
    checks += guided_checks(trace, at, until, calibration, 1)

    # a cleared entry: the next start at its N runs the search
    at, _, until = cleared
    status = first_status(trace, at)
    searched = [t for t in rises(trace, "status", BUSY) if at < t <= until]
    valid = trace.registers[CAL_VALID]
    checks += [("cleared_entry", valid == 1 << (low - N_LOW), f"cal_valid {valid:#05x}"),
               ("cleared_search", bool(searched) and not pulses(trace, "preset", at, until)
                and status is not None and not status & STORED, f"{len(searched)} searches")]
    return checks + health_checks(trace)


# case files

def start_lines(n):
    return model._start_lines(n)


def cold_lines(n):
    return start_lines(n) + [f"stop {AFTER_LOCK:.6g}"]


def n_change_lines(n_cal, n_new):
    return start_lines(n_cal) + [f"write {16 * PERIOD:.6g} {CTRL} {START | n_new}",
                                 f"wait_locked 0 {LOCK_BUDGET:.6g}", f"stop {AFTER_LOCK:.6g}"]


def err_range_lines():
    lines = start_lines(HOME_N)
    for n in BAD_N:
        lines += [f"write {AFTER_LOCK:.6g} {CTRL} {START | n}", f"write {ERROR_HOLD:.6g} {CTRL} {START | HOME_N}",
                  f"wait_locked 0 {LOCK_BUDGET:.6g}"]
    return lines + [f"stop {AFTER_LOCK:.6g}"]


def unreachable_lines():
    return ["vctrl 0 0", f"reset 0 {RESET_WIDTH:.6g}", f"write {RESET_WIDTH:.6g} {CTRL} {START | UNREACHABLE_N}",
            f"stop {UNREACHABLE_STOP:.6g}"]


def reset_lines():
    return ["vctrl 0 0", f"reset 0 {RESET_WIDTH:.6g}", f"write {RESET_WIDTH:.6g} {CTRL} {START | HOME_N}",
            f"reset {RESET_AT:.6g} {RESET_WIDTH:.6g}", f"write {RESET_WIDTH:.6g} {CTRL} {START | HOME_N}",
            f"wait_locked 0 {LOCK_BUDGET:.6g}", f"stop {AFTER_LOCK:.6g}"]


def drift_lines(fraction):
    # The loop follows a 1% drift with vctrl well inside its range, so the pump is parked at code 0 first
    # (a test write of trim), which holds vctrl as a loop at its limit would.
    return start_lines(HOME_N) + [f"write {AFTER_LOCK:.6g} {TRIM} 0", f"drift {AFTER_LOCK:.6g} {fraction} {DRIFT_RAMP}",
                                  f"write {DRIFT_SETTLE:.6g} {STATUS} 0", f"wait_locked 0 {LOCK_BUDGET:.6g}",
                                  f"write {AFTER_LOCK:.6g} {STATUS} 0", f"write {AFTER_LOCK:.6g} {STATUS} {LOST_LOCK}",
                                  f"stop {AFTER_LOCK:.6g}"]


def start_writes_lines(n_in_band):
    lines = start_lines(HOME_N)
    # the pair's second write lands two cycles after its first, just after the logic has acted on it
    for label, _, n, relocks in write_plan(n_in_band):
        lines.append(f"write {0 if label == 'pair' else AFTER_LOCK:.6g} {CTRL} {START | n}")
        if relocks:
            lines.append(f"wait_locked 0 {LOCK_BUDGET:.6g}")
    return lines + [f"stop {ERROR_HOLD:.6g}"]


def tracking_lines(fraction):
    return start_lines(HOME_N) + [f"drift {AFTER_LOCK:.6g} {fraction:.9g} {TRACK_RAMP:.6g}",
                                  f"stop {TRACK_RAMP + TRACK_HOLD:.6g}"]


def range_lines(fraction):
    return start_lines(RANGE_N) + [f"drift {AFTER_LOCK:.6g} {fraction:.9g} {RANGE_RAMP:.6g}",
                                   f"stop {RANGE_RAMP + RANGE_HOLD:.6g}"]


def stored_lines(guided_drift):
    low, high = STORED_PAIR
    wait = f"wait_locked 0 {LOCK_BUDGET:.6g}"
    # the drift comes during the guided retune's preset, so the stored band no longer fits when the pump returns
    return start_lines(low) + [
        f"write {AFTER_LOCK:.6g} {CTRL} {START | high}", wait,
        f"write {AFTER_LOCK:.6g} {CTRL} {START | low}", wait,
        f"write {AFTER_LOCK:.6g} {CTRL} {START | RECAL | high}", wait,
        f"write {AFTER_LOCK:.6g} {CTRL} {START | low}", f"drift 0 {guided_drift:.9g} 1e-9", wait,
        f"write {AFTER_LOCK:.6g} {CAL_VALID} {1 << (high - N_LOW)}", f"write 0 {CTRL} {START | high}",
        f"stop {CLEAR_HOLD:.6g}"]


def limit_lines(drift):
    low, high = STORED_PAIR
    wait = f"wait_locked 0 {LOCK_BUDGET:.6g}"
    return start_lines(low) + [f"write {AFTER_LOCK:.6g} {CTRL} {START | high}", wait,
                               f"write {AFTER_LOCK:.6g} {CTRL} {START | low}", f"drift 0 {drift:.9g} 1e-9", wait,
                               f"stop {AFTER_LOCK:.6g}"]


def guided_drift(params, calibration, steps):
    """The drift that leaves the fastest table point of the band `steps` above calibration's GUIDED_SHORT of its
    target."""
    top = model.vco_frequency(params, calibration["band"] + steps, params["vco"]["vctrl_v"][-1])
    return GUIDED_SHORT * calibration["n"] * FREF / top - 1


def startup_lines():
    return ["vctrl 0 0", f"reset 0 {RESET_WIDTH:.6g}", f"write {IDLE_BEFORE_START:.6g} {CTRL} {START | HOME_N}",
            f"wait_locked 0 {LOCK_BUDGET:.6g}", f"stop {AFTER_LOCK:.6g}"]


# derived parameter sets

def unreachable_params(params, target_hz):
    """The VCO table scaled so that no band reaches target_hz anywhere in the table."""
    top = max(max(row) for row in params["vco"]["freq_hz"])
    scale = min(UNREACHABLE_SCALE, UNREACHABLE_MARGIN * target_hz / top)
    slow = copy.deepcopy(params)
    slow["vco"]["freq_hz"] = [[f * scale for f in row] for row in params["vco"]["freq_hz"]]
    return model.check_params(slow), scale, top * scale


def range_params(params, target_hz):
    """The VCO table scaled so that band 0 runs at target_hz at mid-supply, which puts that lock at the band end."""
    scale = target_hz / model.vco_frequency(params, 0, 0.5 * params["vdd"])
    low = copy.deepcopy(params)
    low["vco"]["freq_hz"] = [[f * scale for f in row] for row in params["vco"]["freq_hz"]]
    return model.check_params(low), scale


# jobs (run in the pool)

def simulate(params, lines, folder):
    return model.run(params, lines, folder, steps=STEPS)


def job(kind, params, argument, folder):
    """One model run and its checks: (checks, facts)."""
    if kind == "cold":
        trace = simulate(params, cold_lines(argument), folder)
        return cold_start_checks(trace, argument), calibration_facts(trace, argument)
    if kind == "change":
        calibration, n_new = argument
        trace = simulate(params, n_change_lines(calibration["n"], n_new), folder)
        return n_change_checks(trace, calibration, n_new), None
    if kind == "err_range":
        trace = simulate(params, err_range_lines(), folder)
        writes = write_times(trace, CTRL)
        if len(writes) != 1 + 2 * len(BAD_N):
            raise model.ModelError(f"err_range run has {len(writes)} ctrl writes")
        checks = []
        for index, n in enumerate(BAD_N):
            bad, valid = writes[1 + 2 * index], writes[2 + 2 * index]
            until = writes[3 + 2 * index] if index + 1 < len(BAD_N) else end_time(trace)
            checks += [(f"n{n}_{name}", ok, value) for name, ok, value in err_range_checks(trace, bad, HOME_N)]
            checks += [(f"n{n}_{name}", ok, value) for name, ok, value in recovery_checks(trace, valid, until, HOME_N)]
        return checks + health_checks(trace), None
    if kind == "unreachable":
        return unreachable_checks(simulate(params, unreachable_lines(), folder)), None
    if kind == "reset":
        return reset_checks(simulate(params, reset_lines(), folder), argument, HOME_N), None
    if kind == "drift":
        trace = simulate(params, drift_lines(argument), folder)
        return drift_checks(trace, HOME_N, argument), None
    if kind == "startup":
        return startup_checks(simulate(params, startup_lines(), folder), HOME_N, params), None
    if kind == "tracking":
        calibration, direction = argument
        fraction = drift_for(params, calibration["band"], calibration["n"], TRACK_EDGE[direction])
        trace = simulate(params, tracking_lines(fraction), folder)
        return tracking_checks(trace, calibration, direction), None
    if kind == "range":
        fraction = drift_for(params, 0, RANGE_N, RANGE_EDGE)
        return range_checks(simulate(params, range_lines(fraction), folder)), None
    if kind == "stored":
        fraction = guided_drift(params, argument[STORED_PAIR[0]], 0)
        return stored_checks(simulate(params, stored_lines(fraction), folder), argument), None
    if kind == "stored_limit":
        low = argument[STORED_PAIR[0]]
        trace = simulate(params, limit_lines(guided_drift(params, low, GUIDED_LIMIT)), folder)
        writes = write_times(trace, CTRL)
        if len(writes) != 3:
            raise model.ModelError(f"guided limit run has {len(writes)} ctrl writes")
        return guided_checks(trace, writes[2], end_time(trace), low, GUIDED_LIMIT + 1) + health_checks(trace), None
    if kind == "start_writes":
        n_in_band = in_band_target(argument)
        if n_in_band is None:
            return [("in_band_target", False, f"no N inside the guard from the calibration at {argument['n']}")], None
        return start_writes_checks(simulate(params, start_writes_lines(n_in_band), folder), n_in_band), None
    raise ValueError(kind)


def change_pairs(starts):
    """N +-1 from the cold starts that sit lowest, nearest the middle and highest in their band, then
    10 -> 11, 19 -> 20 and the out-of-band 10 -> 20."""
    placed = [s for s in starts if s["position"] is not None]
    pairs = []
    if placed:
        bottom = min(placed, key=lambda s: s["position"])["n"]
        middle = min(placed, key=lambda s: abs(s["position"] - Fraction(1, 2)))["n"]
        top = max(placed, key=lambda s: s["position"])["n"]
        for n in (bottom, middle, top):
            pairs += [(n, n + step) for step in (-1, 1) if n + step in model.N_RANGE]
    pairs += [(10, 11), (19, 20), (10, 20)]
    return list(dict.fromkeys(pairs))


class Runner:
    """A pool of model runs (or inline runs with one process)."""

    def __init__(self, processes):
        self.pool = concurrent.futures.ProcessPoolExecutor(processes) if processes > 1 else None

    def submit(self, *arguments):
        if self.pool:
            return self.pool.submit(job, *arguments)
        future = concurrent.futures.Future()
        future.set_result(job(*arguments))
        return future

    def close(self):
        if self.pool:
            self.pool.shutdown()


def load_sets(directory, names):
    sets = {}
    for name in names:
        path = Path(directory) / f"{name}.json"
        sets[name] = model.load_params(path)
        origin = sets[name].get("generated_by", "no generated_by entry")
        print(f"set {name}: {path} ({origin})", file=sys.stderr)
    return sets


def run_bench(sets, folder, processes, tally):
    """Every case at every parameter set; returns the number of cases run."""
    runner = Runner(processes)
    cases = 0
    try:
        pending = []
        cold = {}
        for name, params in sets.items():
            cold[name] = [(n, runner.submit("cold", params, n, folder / name / f"cold_{n}")) for n in model.N_RANGE]
        for name, params in sets.items():
            slow, scale, top = unreachable_params(params, UNREACHABLE_N * FREF)
            print(f"set {name}_slow: {name} with every VCO frequency x {scale:.4f}, fastest table point"
                  f" {top / 1e9:.3f} GHz, for the unreachable target at N {UNREACHABLE_N}", file=sys.stderr)
            pending.append((f"{name} unreachable_n{UNREACHABLE_N}",
                            runner.submit("unreachable", slow, None, folder / name / "unreachable")))
            pending.append((f"{name} err_range", runner.submit("err_range", params, None, folder / name / "err_range")))
            for fraction in DRIFTS:
                label = f"drift_{fraction * 100:+.1f}pct"
                pending.append((f"{name} {label}", runner.submit("drift", params, fraction, folder / name / label)))
            pending.append((f"{name} startup", runner.submit("startup", params, None, folder / name / "startup")))
            low, scale = range_params(params, RANGE_N * FREF)
            print(f"set {name}_low: {name} with every VCO frequency x {scale:.4f}, band 0 at {RANGE_N * FREF / 1e9:.2f}"
                  f" GHz at mid-supply, for the band end", file=sys.stderr)
            pending.append((f"{name} out_of_range", runner.submit("range", low, None, folder / name / "out_of_range")))

        for name, params in sets.items():
            starts = []
            for n, future in cold[name]:
                checks, facts = future.result()
                tally.extend(f"{name} cold_n{n}", checks)
                starts.append(facts)
                cases += 1
            summary = ", ".join(f"{s['n']}:b{s['band']}/p{float(s['position']):.2f}" if s["position"] is not None
                                else f"{s['n']}:b{s['band']}/p-" for s in starts)
            print(f"set {name}: cold-start band and lock position by N: {summary}", file=sys.stderr)
            by_n = {s["n"]: s for s in starts}
            pending.append((f"{name} reset_in_search",
                            runner.submit("reset", params, by_n[HOME_N], folder / name / "reset_in_search")))
            pending.append((f"{name} start_writes",
                            runner.submit("start_writes", params, by_n[HOME_N], folder / name / "start_writes")))
            for direction in TRACK_EDGE:
                pending.append((f"{name} tracking_{direction}",
                                runner.submit("tracking", params, (by_n[HOME_N], direction),
                                              folder / name / f"tracking_{direction}")))
            pending.append((f"{name} stored", runner.submit("stored", params, {n: by_n[n] for n in STORED_PAIR},
                                                            folder / name / "stored")))
            pending.append((f"{name} guided_limit", runner.submit("stored_limit", params,
                                                                  {n: by_n[n] for n in STORED_PAIR},
                                                                  folder / name / "guided_limit")))
            for n_cal, n_new in change_pairs(starts):
                pending.append((f"{name} change_{n_cal}_to_{n_new}",
                                runner.submit("change", params, (by_n[n_cal], n_new),
                                              folder / name / f"change_{n_cal}_{n_new}")))

        for case, future in pending:
            checks, _ = future.result()
            tally.extend(case, checks)
            cases += 1
    finally:
        runner.close()
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/run/logic)")
    parser.add_argument("--params-dir", default=str(PARAMS_DIR), help="folder of the parameter sets")
    parser.add_argument("--sets", default=",".join(SETS), help="parameter sets to run, comma separated")
    parser.add_argument("--processes", type=int, default=model.POOL)
    options = parser.parse_args(argv)
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    tally = Tally()
    began = time.monotonic()
    try:
        sets = load_sets(options.params_dir, [name for name in options.sets.split(",") if name])
        if not sets:
            raise model.ModelError("no parameter sets")
        model.check_binary()
        cases = run_bench(sets, folder, max(1, options.processes), tally)
        unknown = logic_reset.run(ROOT / "rtl", folder / "reset_test")
    except (model.ModelError, logic_reset.ResetTestError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    failed = [result for result in tally.results if not result[2]]
    print(f"{len(tally.results)} checks over {cases} cases, {len(failed)} failed, {cpu:.1f} CPU s,"
          f" {time.monotonic() - began:.1f} s", file=sys.stderr)
    for case, check, _, value in failed:
        print(f"failed: {case} {check} ({value})", file=sys.stderr)
    print(f"bench_failures = {tally.failures}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cases_run = {cases}")
    print(f"checks_run = {len(tally.results)}")
    print(f"bench_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
