import shutil
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"
PERIOD = model.PERIOD
CLOSE = 600 * PERIOD
LOCK = 900 * PERIOD
STOP = 1200 * PERIOD


def write_trace(folder, events, registers, freq_hz=4e9, cycles=1200, violations=(0, 0), end=True,
                freq_at=None):
    """A trace in the model's format: one cycle record a reference period, events as (t, name, value)."""
    lines = [f"S {PERIOD / 800:.15e} 800"]
    for k in range(cycles):
        t = k * PERIOD
        f = freq_at(t) if freq_at else freq_hz
        lines += [f"R {t + PERIOD:.15e}", f"C {t:.15e} {f:.12e} 3.5e-01"]
    for t, name, value in sorted(events, key=lambda e: e[0]):
        data = " ".join(str(v) for v in value) if isinstance(value, tuple) else str(value)
        lines.append(f"E {t:.15e} {name} {data}")
    lines += [f"G {address} {value}" for address, value in registers.items()]
    lines += [f"V pump_below_compliance {violations[0]}", f"V locked_off_target {violations[1]}"]
    if end:
        lines.append("END")
    path = Path(folder) / "trace.txt"
    path.write_text("\n".join(lines) + "\n")
    return model.read_trace(path)


def start_events(n=16, settle_cycles=513, lock_at=LOCK):
    return [(0.0, "n_code", 0), (0.0, "oe", 0), (0.0, "cp_en", 0), (0.0, "band", 0), (0.0, "force_mid", 0),
            (0.0, "reset", 1), (4e-9, "force_mid", 1), (6e-9, "n_code", n), (20e-9, "reset", 0),
            (44e-9, "write", (0, 256 + n)), (CLOSE - settle_cycles * PERIOD, "force_mid", 1),
            (CLOSE, "force_mid", 0), (CLOSE, "cp_en", 1), (CLOSE + 2e-9, "status", 1),
            (lock_at, "status", 3), (lock_at + 2e-9, "oe", 1), (STOP, "stop", 1)]


def cold_registers(trim=17, band=8, count_lo=941, count_hi=1045, status=3):
    return {0: 16, 1: status, 2: band, 3: trim, 4: count_lo, 5: count_hi}


def failed(checks):
    return sorted(name for name, passed, _ in checks if not passed)


# cold start

def test_cold_start_passes(tmp_path):
    trace = write_trace(tmp_path, start_events(), cold_registers())
    assert failed(logic.cold_start_checks(trace, 16)) == []


def test_trim_out_of_range_and_off_rule(tmp_path):
    trace = write_trace(tmp_path, start_events(), cold_registers(trim=31))
    assert failed(logic.cold_start_checks(trace, 16)) == ["trim_calibration", "trim_range"]


@pytest.mark.parametrize("error, ok", [(0.0008, True), (-0.0008, True), (0.0012, False), (-0.0012, False)])
def test_final_frequency_within_a_tenth_percent(tmp_path, error, ok):
    trace = write_trace(tmp_path, start_events(), cold_registers(), freq_hz=4e9 * (1 + error))
    checks = {name: (passed, value) for name, passed, value in logic.cold_start_checks(trace, 16)}
    assert checks["frequency"][0] == ok
    assert checks["frequency"][1] == f"{error * 100:+.4f}%"


def test_wrong_divider_code_misses_by_its_ratio(tmp_path):
    # locked at 17 x 250 MHz when told 16: the lock-rise check and the frequency both miss
    trace = write_trace(tmp_path, start_events(), cold_registers(), freq_hz=4.25e9)
    assert failed(logic.cold_start_checks(trace, 16)) == ["frequency", "lock_rise_error"]


def test_short_settle_before_close_fails(tmp_path):
    trace = write_trace(tmp_path, start_events(settle_cycles=500), cold_registers())
    checks = {name: value for name, _, value in logic.cold_start_checks(trace, 16)}
    assert failed(logic.cold_start_checks(trace, 16)) == ["mid_before_close"]
    assert checks["mid_before_close"] == "500 cycles"


def test_lock_rise_far_off_target_fails(tmp_path):
    # 0.5% fast up to the lock, on target afterwards
    trace = write_trace(tmp_path, start_events(), cold_registers(),
                        freq_at=lambda t: 4.02e9 if t < LOCK - PERIOD / 2 else 4e9)
    assert failed(logic.cold_start_checks(trace, 16)) == ["lock_rise_error"]


def test_counted_violations_fail(tmp_path):
    trace = write_trace(tmp_path, start_events(), cold_registers(), violations=(3, 1))
    assert failed(logic.cold_start_checks(trace, 16)) == ["locked_off_target", "pump_below_compliance"]


def test_predicted_position_outside_guard_fails(tmp_path):
    # p = (1024 - 990) / 20 = 1.7
    trace = write_trace(tmp_path, start_events(), cold_registers(trim=31, count_lo=990, count_hi=1010))
    assert failed(logic.cold_start_checks(trace, 16)) == ["lock_position", "trim_range"]


# rules

def test_trim_rules_round_halves_up_and_clamp():
    assert logic.calibration_trim(941, 1045) == 17
    assert logic.calibration_trim(1000, 1040) == 31
    assert logic.calibration_trim(0, 2000) == 1
    assert logic.calibration_trim(0, 712) == 3
    assert logic.calibration_trim(1000, 1000) is None
    assert logic.rescaled_trim(17, 16, 15) == 16
    assert logic.rescaled_trim(17, 16, 17) == 18
    assert logic.rescaled_trim(1, 2, 3) == 2
    assert logic.rescaled_trim(30, 10, 20) == 31
    assert logic.rescaled_trim(1, 20, 10) == 1


def test_lock_position_and_guard():
    assert float(model.lock_position(941, 1045, 16)) == pytest.approx(83 / 104)
    assert float(model.lock_position(941, 1045, 16, 15)) == pytest.approx(19 / 104)
    assert float(model.lock_position(941, 1045, 16, 17)) == pytest.approx(147 / 104)
    assert model.inside_guard(model.lock_position(941, 1045, 16, 15))
    assert not model.inside_guard(model.lock_position(941, 1045, 16, 17))
    assert model.inside_guard(Fraction(135, 100)) and model.inside_guard(Fraction(-35, 100))
    assert not model.inside_guard(Fraction(-36, 100))
    assert model.lock_position(1045, 941, 16) is None


# N change

CALIBRATION = {"n": 16, "band": 8, "trim": 17, "count_lo": 941, "count_hi": 1045}
WRITE = LOCK + 16 * PERIOD


def change_events(n_new, fast, oe_drop=False):
    events = start_events() + [(0.0, "icp", 0), (CLOSE - 100 * PERIOD, "band", 8), (CLOSE - 200 * PERIOD, "icp", 17),
                               (WRITE, "write", (0, 256 + n_new)), (WRITE + 6e-9, "n_code", n_new)]
    events = [e for e in events if e[1] != "stop"] + [(STOP, "stop", 1)]
    if fast:
        events += [(WRITE + 6e-9, "status", 0x21), (WRITE + 200e-9, "status", 0x23)]
    else:
        events += [(WRITE + 6e-9, "status", 0x00), (WRITE + 6e-9, "oe", 0), (WRITE + 900e-9, "status", 0x03),
                   (WRITE + 902e-9, "oe", 1)]
    if oe_drop:
        events += [(WRITE + 8e-9, "oe", 0), (WRITE + 400e-9, "oe", 1)]
    return events


def stepped(n_new):
    return lambda t: 4e9 if t < WRITE else n_new * 250e6


@pytest.mark.parametrize("n_new, fast, trim, expected", [
    (15, True, 16, []),
    (15, False, 17, ["fast_path"]),
    (15, True, 17, ["fast_trim"]),
    (17, False, 17, []),
    (17, True, 18, ["fast_path"]),
])
def test_fast_path_taken_exactly_inside_guard(tmp_path, n_new, fast, trim, expected):
    registers = cold_registers(trim=trim, status=0x23 if fast else 0x03)
    trace = write_trace(tmp_path, change_events(n_new, fast), registers, freq_at=stepped(n_new))
    assert failed(logic.n_change_checks(trace, CALIBRATION, n_new)) == expected


def test_fast_path_must_keep_oe(tmp_path):
    trace = write_trace(tmp_path, change_events(15, True, oe_drop=True), cold_registers(trim=16, status=0x23),
                        freq_at=stepped(15))
    assert failed(logic.n_change_checks(trace, CALIBRATION, 15)) == ["oe_held"]


def test_n_change_short_of_target_fails(tmp_path):
    trace = write_trace(tmp_path, change_events(17, False), cold_registers(), freq_hz=4.0e9)
    assert "frequency" in failed(logic.n_change_checks(trace, CALIBRATION, 17))


# err_range

BAD = LOCK + 20 * PERIOD


def error_events(n_code=16, oe=0, status=0x08):
    events = [e for e in start_events() if e[1] != "stop"]
    events += [(BAD, "write", (0, 256 + 9)), (BAD + 6e-9, "status", status), (BAD + 6e-9, "band", 0),
               (BAD + 6e-9, "cp_en", 0), (BAD + 6e-9, "force_mid", 1), (BAD + 8e-9, "oe", oe),
               (BAD + 8e-9, "n_code", n_code), (STOP, "stop", 1)]
    return events


@pytest.mark.parametrize("change, expected", [
    ({}, []),
    ({"n_code": 9}, ["divider_held"]),
    ({"oe": 1}, ["oe_0"]),
    ({"status": 0x00}, ["err_range"]),
])
def test_err_range_state(tmp_path, change, expected):
    trace = write_trace(tmp_path, error_events(**change), cold_registers(status=0x08))
    assert failed(logic.err_range_checks(trace, BAD, 16)) == expected


# lost lock

PARKED = LOCK + 30 * PERIOD
DRIFT = PARKED + PERIOD / 2 + logic.AFTER_LOCK
CLEAR = 3000 * PERIOD


def drift_events(lost=True, sticky=True, search=True):
    events = [e for e in start_events() if e[1] != "stop"] + [(PARKED, "write", (3, 0)), (CLEAR, "write", (1, 4)),
                                                              (CLEAR + 2e-9, "status", 0x03), (3100 * PERIOD, "stop", 1)]
    if lost:
        events += [(DRIFT + 600 * PERIOD, "status", 0x05), (DRIFT + 700 * PERIOD, "status", 0x15 if search else 0x05),
                   (DRIFT + 1000 * PERIOD, "status", 0x05 if sticky else 0x01),
                   (DRIFT + 1200 * PERIOD, "status", 0x07 if sticky else 0x03)]
    return events


def test_lost_lock_rerun_and_clear_pass(tmp_path):
    trace = write_trace(tmp_path, drift_events(), cold_registers(), cycles=3100)
    assert failed(logic.drift_checks(trace, 16, -0.01)) == []


def test_lost_lock_missing_fails(tmp_path):
    trace = write_trace(tmp_path, drift_events(lost=False), cold_registers(), cycles=3100,
                        freq_at=lambda t: 3.96e9 if t > DRIFT else 4e9)
    assert failed(logic.drift_checks(trace, 16, -0.01)) == ["frequency", "lost_lock", "search_rerun", "sticky"]


def test_lost_lock_not_sticky_fails(tmp_path):
    trace = write_trace(tmp_path, drift_events(sticky=False), cold_registers(), cycles=3100)
    assert failed(logic.drift_checks(trace, 16, 0.01)) == ["sticky"]


def test_small_drift_must_not_lose_lock(tmp_path):
    (tmp_path / "quiet").mkdir()
    quiet = write_trace(tmp_path / "quiet", drift_events(lost=False), cold_registers(), cycles=3100)
    assert failed(logic.drift_checks(quiet, 16, -0.003)) == []
    (tmp_path / "lost").mkdir()
    lost = write_trace(tmp_path / "lost", drift_events(), cold_registers(), cycles=3100)
    assert failed(logic.drift_checks(lost, 16, -0.003)) == ["no_lost_lock", "stays_locked"]


# status after a start write

WRITE = LOCK + 100 * PERIOD
END = WRITE + 2000 * PERIOD


def write_events(path, first_status, stale=False, relock=600, reopen=None):
    """A start write at WRITE after the lock at 16, then the logic's answer on the next edges."""
    events = [e for e in start_events() if e[1] != "stop"] + [(WRITE, "write", (0, 256 + 16)), (END, "stop", 1)]
    if path in ("cold", "park"):
        events += [(WRITE + PERIOD, "cp_en", 0), (WRITE + PERIOD, "force_mid", 1), (WRITE + PERIOD, "oe", 0)]
    if stale:
        events += [(WRITE + 1.5 * PERIOD, "status", first_status | 0x02), (WRITE + 2.5 * PERIOD, "status", first_status)]
    else:
        events.append((WRITE + 1.5 * PERIOD, "status", first_status))
    if reopen:
        events.append((WRITE + reopen * PERIOD, "cp_en", 1))
    if relock:
        if path == "cold":
            events += [(WRITE + (relock - 10) * PERIOD, "cp_en", 1), (WRITE + (relock - 10) * PERIOD, "force_mid", 0),
                       (WRITE + (relock - 9.5) * PERIOD, "status", 0x01), (WRITE + (relock - 8) * PERIOD, "oe", 1)]
        events.append((WRITE + (relock + 0.5) * PERIOD, "status", first_status | 0x03))
    return events


def write_trace_of(tmp_path, events):
    return write_trace(tmp_path, events, cold_registers(), cycles=int(END / PERIOD) + 1)


@pytest.mark.parametrize("path, status", [("fast", 0x21), ("cold", 0x00)])
def test_start_write_passes(tmp_path, path, status):
    trace = write_trace_of(tmp_path, write_events(path, status))
    assert failed(logic.start_write_checks(trace, WRITE, END, path, 16)) == []
    assert failed([logic.lock_consistency(trace)]) == []


@pytest.mark.parametrize("path, status", [("fast", 0x21), ("cold", 0x00), ("park", 0x08)])
def test_stale_lock_after_a_write_fails(tmp_path, path, status):
    trace = write_trace_of(tmp_path, write_events(path, status, stale=True, relock=None if path == "park" else 600))
    found = failed(logic.start_write_checks(trace, WRITE, END, path, None if path == "park" else 16))
    assert "locked_clear" in found and "first_read" in found
    values = {name: value for name, _, value in logic.start_write_checks(trace, WRITE, END, path)}
    assert values["locked_clear"] == "1 of 512 cycles read locked"
    if path != "fast":
        assert failed([logic.lock_consistency(trace)]) == ["locked_consistent"]


def test_wrong_path_on_the_first_read_fails(tmp_path):
    trace = write_trace_of(tmp_path, write_events("fast", 0x21))
    assert failed(logic.start_write_checks(trace, WRITE, END, "cold", 16)) == ["first_read"]


def test_relock_inside_two_windows_fails(tmp_path):
    trace = write_trace_of(tmp_path, write_events("fast", 0x21, relock=300))
    assert failed(logic.start_write_checks(trace, WRITE, END, "fast", 16)) == ["locked_clear", "relocked"]
    (tmp_path / "late").mkdir()
    trace = write_trace_of(tmp_path / "late", write_events("fast", 0x21, relock=513))
    assert failed(logic.start_write_checks(trace, WRITE, END, "fast", 16)) == []


def test_park_must_hold(tmp_path):
    trace = write_trace_of(tmp_path, write_events("park", 0x08, relock=None))
    assert failed(logic.start_write_checks(trace, WRITE, END, "park")) == []
    (tmp_path / "moved").mkdir()
    trace = write_trace_of(tmp_path / "moved", write_events("park", 0x08, relock=None, reopen=700))
    assert failed(logic.start_write_checks(trace, WRITE, END, "park")) == ["parked"]


def test_no_status_after_the_write_fails_to_run(tmp_path):
    trace = write_trace_of(tmp_path, write_events("fast", 0x21))
    with pytest.raises(model.ModelError):
        logic.start_write_checks(trace, WRITE, WRITE + PERIOD, "fast", 16)


def test_falling_edges_and_levels(tmp_path):
    edges = logic.falling_edges(10 * PERIOD, 13 * PERIOD)
    assert edges == pytest.approx([10.5 * PERIOD, 11.5 * PERIOD, 12.5 * PERIOD])
    trace = write_trace_of(tmp_path, write_events("fast", 0x21))
    times = [WRITE + 1.5 * PERIOD, WRITE + 0.5 * PERIOD, CLOSE - PERIOD]
    assert list(logic.levels(trace, "status", times)) == [0x21, 0x03, -1]
    assert list(logic.levels(trace, "no_such_line", times)) == [-1, -1, -1]


def test_in_band_target_is_the_nearest_inside():
    # counts 941 and 1045 at 16: p = 0.80 there, 17 gives 1.42 (outside) and 15 gives 0.19
    calibration = {"n": 16, "count_lo": 941, "count_hi": 1045}
    assert logic.in_band_target(calibration) == 15
    # counts 1000 and 1100: 15 gives -0.40 (outside) and 17 gives 0.88
    assert logic.in_band_target({"n": 16, "count_lo": 1000, "count_hi": 1100}) == 17
    # counts 900 and 1100: 15 and 17 both inside (0.30 and 0.94), and the lower wins the tie
    assert logic.in_band_target({"n": 16, "count_lo": 900, "count_hi": 1100}) == 15
    assert logic.in_band_target({"n": 16, "count_lo": 1000, "count_hi": 1001}) is None


# counting and failing to run

def test_every_failed_check_counts(tmp_path):
    tally = logic.Tally(stream=open(tmp_path / "log", "w"))
    tally.extend("tt cold_n16", [("trim_range", False, 31), ("frequency", False, "+0.2000%"), ("oe", True, 1)])
    assert tally.failures == 2
    tally.add("ss cold_n10", "locked", 0, "status 0x01")
    assert tally.failures == 3
    tally.stream.close()
    lines = (tmp_path / "log").read_text().splitlines()
    assert lines[0] == "FAIL  tt cold_n16  trim_range  31"
    assert lines[2].startswith("PASS") and len(lines) == 4


def test_missing_parameter_file_fails_to_run(tmp_path, capsys):
    (tmp_path / "params").mkdir()
    shutil.copy(SYNTHETIC, tmp_path / "params" / "tt.json")
    shutil.copy(SYNTHETIC, tmp_path / "params" / "ff.json")
    code = logic.main(["--params-dir", str(tmp_path / "params"), "--folder", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert code != 0
    assert "bench_failures" not in out
    assert "ss.json" in err


def test_garbled_trace_fails_to_run(tmp_path, capsys, monkeypatch):
    (tmp_path / "params").mkdir()
    shutil.copy(SYNTHETIC, tmp_path / "params" / "tt.json")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("S 5e-12 800\nR 4e-9\nC 0 4e9 0.35\nE 1e-9 status\nEND\n")

    def fake_run(params, lines, folder, steps=model.STEPS_PER_PERIOD):
        return model.read_trace(garbled)

    monkeypatch.setattr(logic.model, "run", fake_run)
    monkeypatch.setattr(logic.model, "check_binary", lambda: None)
    code = logic.main(["--params-dir", str(tmp_path / "params"), "--sets", "tt", "--processes", "1",
                       "--folder", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert code != 0
    assert "bench_failures" not in out
    assert "cannot read trace line" in err


def test_unfinished_trace_and_missing_counts_fail(tmp_path):
    with pytest.raises(model.ModelError):
        write_trace(tmp_path, start_events(), cold_registers(), end=False)
    path = tmp_path / "short.txt"
    path.write_text("S 5e-12 800\nC 0 4e9 0.35\nE 1e-9 stop 1\nG 1 3\nEND\n")
    with pytest.raises(model.ModelError):
        logic.health_checks(model.read_trace(path))


# continuous lock

def test_preset_code_rule():
    # counts 1000 and 1100: p = 0, 1/2, 1 at 1000, 1050, 1100, code 8 p + 4
    assert [logic.preset_code(16 * f, 1000, 1100) for f in (1000, 1050, 1100)] == [4, 8, 12]
    assert logic.preset_code(16 * 1000 + 1 * 100, 1000, 1100) == 5      # p = 1/16, 4.5 rounds up
    assert logic.preset_code(16 * 900, 1000, 1100) == 0                 # p = -1, clamped
    assert logic.preset_code(16 * 1250, 1000, 1100) == 15               # p = 2.5, clamped
    with pytest.raises(model.ModelError):
        logic.preset_code(16 * 1050, 1100, 1000)


def test_step_code_matches_the_logic():
    # the logic's own codes for the tt calibration at N = 16 (band 8, counts 958 and 1079) in the model
    calibration = {"n": 16, "band": 8, "count_lo": 958, "count_hi": 1079}
    assert logic.step_code(calibration, "up") == 8 and logic.step_code(calibration, "down") == 7
    assert logic.scaled_counts(1280, "up") == 1420 and logic.scaled_counts(1280, "down") == 1150
    assert logic.stored_code({"n": 10, "count_lo": 1000, "count_hi": 1100}, 10) == logic.preset_code(
        16 * 10240, 10000, 11000)


TRACK_CALIBRATION = {"n": 16, "band": 8, "count_lo": 958, "count_hi": 1079}


def tracking_events(direction="up", band_to=None, code=None, oe_back=1303.5, band_at=951.5, extra=()):
    events = [e for e in start_events(lock_at=LOCK) if e[1] != "stop"]
    band_to = band_to if band_to is not None else (9 if direction == "up" else 7)
    code = code if code is not None else (8 if direction == "up" else 7)
    events += [(920 * PERIOD, "drift", (-0.1, 8e-6)), (940.5 * PERIOD, "status", 0x43),
               (950.5 * PERIOD, "oe", 0), (950.5 * PERIOD, "preset_code", code),
               (band_at * PERIOD, "band", band_to), (951.5 * PERIOD, "preset", 1), (951.5 * PERIOD, "cp_en", 0),
               (1047.5 * PERIOD, "preset", 0), (1047.5 * PERIOD, "cp_en", 1),
               (oe_back * PERIOD, "oe", 1), (oe_back * PERIOD + 2e-9, "status", 0x03), (1450 * PERIOD, "stop", 1)]
    return events + list(extra)


def tracking_run(tmp_path, direction="up", registers=None, freq_at=None, **changes):
    registers = registers or {**cold_registers(band=9), 6: 1, 7: 64}
    trace = write_trace(tmp_path, tracking_events(direction, **changes), registers, cycles=1500, freq_at=freq_at)
    return logic.tracking_checks(trace, TRACK_CALIBRATION, direction)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_tracking_step_passes(tmp_path, direction):
    assert failed(tracking_run(tmp_path, direction)) == []


@pytest.mark.parametrize("changes,expected", [
    ({"band_to": 7}, ["band_step"]),
    ({"code": 9}, ["preset_code"]),
    ({"band_at": 950.5}, ["oe_before_band", "preset_at_band"]),
    ({"oe_back": 1420.5}, ["oe_low_only_in_step"]),
    ({"extra": [(1000 * PERIOD, "status", 0x47)]}, ["no_lost_lock"]),
    ({"extra": [(1000 * PERIOD, "status", 0x51)]}, ["locked_held", "no_search"]),
])
def test_tracking_faults_fail(tmp_path, changes, expected):
    assert failed(tracking_run(tmp_path, **changes)) == expected


def test_tracking_wrong_way_down_fails(tmp_path):
    assert "band_step" in failed(tracking_run(tmp_path, "down", band_to=9, code=7))


def test_frequency_off_while_oe_high_fails(tmp_path):
    def freq(t):
        return 4.1e9 if 930 * PERIOD <= t < 935 * PERIOD else 4e9
    assert failed(tracking_run(tmp_path, freq_at=freq)) == ["oe_error"]


def test_locked_with_the_pump_off_outside_a_step_fails(tmp_path):
    events = [e for e in tracking_events() if not (e[1] == "status" and e[2] == 0x43)]
    events.append((940.5 * PERIOD, "status", 0x03))
    trace = write_trace(tmp_path, events, {**cold_registers(band=9), 6: 1, 7: 64}, cycles=1500)
    assert not logic.lock_consistency(trace)[1]


def range_events(unlock_at=1001.5, crossing=True):
    events = [e for e in start_events(n=10, lock_at=LOCK) if e[1] != "stop"]
    events += [(920 * PERIOD, "drift", (0.14, 4e-6)), (1001 * PERIOD, "oe", 0), (1001 * PERIOD, "cp_en", 0),
               (1001 * PERIOD, "force_mid", 1), (unlock_at * PERIOD, "status", 0x104),
               (1130.5 * PERIOD, "status", 0x114), (1450 * PERIOD, "stop", 1)]
    if crossing:
        events.append((1000.5 * PERIOD, "vwin_lo", 1))
    return events


def range_run(tmp_path, **changes):
    registers = {**cold_registers(band=0, status=0x114), 6: 0, 7: 1}
    trace = write_trace(tmp_path, range_events(**changes), registers, cycles=1500, freq_hz=2.5e9)
    return logic.range_checks(trace)


def test_out_of_range_passes(tmp_path):
    assert failed(range_run(tmp_path)) == []


def test_out_of_range_seen_late_fails(tmp_path):
    # locked also reads 1 with the pump off for those cycles
    assert failed(range_run(tmp_path, unlock_at=1003.5)) == ["locked_consistent", "locked_falls"]


def test_out_of_range_without_a_crossing_fails(tmp_path):
    assert "vwin_lo" in failed(range_run(tmp_path, crossing=False))


def test_stored_run_with_other_writes_fails_to_run(tmp_path):
    events = start_events() + [(1000 * PERIOD, "write", (0, 256 + 20))]
    trace = write_trace(tmp_path, events, {**cold_registers(), 6: 0, 7: 1})
    with pytest.raises(model.ModelError):
        logic.stored_checks(trace, {})
