import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "sw"))

import model  # noqa: E402
import params_text  # noqa: E402

TT = ROOT / "model" / "params" / "tt.json"
SLOW = ROOT / "tests" / "cases" / "bringup" / "tt_slow.json"
GAINS = ROOT / "tests" / "cases" / "bringup" / "gains.json"
CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror"]
CALIBRATED, LOCKED, LOST_LOCK, ERR_RANGE, BUSY, FAST, TRACKING, STORED, RANGE_LOST = (1 << k for k in range(9))
RETUNE = re.compile(r"step +(\d+) +(boot|recal|) +N +(\d+) +[\d.]+ GHz +(search|in-band|stored|fallback|-) +"
                    r"p +(\S+) +band +(\d+) +trim +(\d+) +status 0x([0-9a-f]{3}) +"
                    r"(locked in +([\d.]+) us|FAILED) +(\d+) polls$")
CONDITION = re.compile(r"step +(\d+) +(supply|temp|drift) (.+?) N (\d+) +ring +([-+][\d.]+)% +ramp +([\d.]+) us +"
                       r"band +(\d+) -> +(\d+) +tracking (\d+) +status 0x([0-9a-f]{3}) +(lock held|LOST|FAILED) +"
                       r"(\d+) polls$")
CAL_VALID = re.compile(r"step +\d+ +cal_valid 0x([0-9a-f]{3})$")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    binary = tmp_path_factory.mktemp("sw") / "bringup"
    sources = sorted(str(path) for path in (ROOT / "sw").glob("*.c"))
    built = subprocess.run(["gcc", *CFLAGS, "-o", str(binary), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return binary


@pytest.fixture(scope="module")
def binary():
    return model.check_binary()


def params_file(folder, source):
    path = folder / "params.txt"
    path.write_text(model.params_text(model.load_params(source)))
    return path


def gains_file(folder, params, name="gains.txt"):
    path = folder / name
    path.write_text(params_text.gains_text(params, "the test"))
    return path


def bringup(program, folder, params, *arguments, model_binary=None):
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(program), "--model", str(model_binary or model.BINARY), "--params", str(params),
               "--folder", str(folder), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def steps(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("step")]
    found = []
    for line in lines:
        retune, condition, cal_valid = RETUNE.match(line), CONDITION.match(line), CAL_VALID.match(line)
        assert retune or condition or cal_valid, line
        if retune:
            m = retune
            found.append({"kind": m[2] or "n", "n": int(m[3]), "path": m[4], "p": None if m[5] == "-" else float(m[5]),
                          "band": int(m[6]), "trim": int(m[7]), "status": int(m[8], 16),
                          "lock_us": float(m[10]) if m[10] else None, "polls": int(m[11])})
        elif condition:
            m = condition
            found.append({"kind": m[2], "n": int(m[4]), "shift": float(m[5]), "ramp_us": float(m[6]),
                          "band_before": int(m[7]), "band": int(m[8]), "tracking": int(m[9]),
                          "status": int(m[10], 16), "held": m[11] == "lock held", "result": m[11]})
        else:
            found.append({"kind": "cal_valid", "value": int(cal_valid[1], 16)})
    assert found, stdout
    return found


def last(trace, name):
    values = [value for _, event, value in trace.events if event == name]
    return values[-1] if values else None


# the tile through the model

def test_normal_n_locks_cold_then_in_band(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--n", "17")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    cold, fast = steps(ran.stdout)

    # a cold start at 16 closes after about 27 us and locks two lock windows later
    assert cold["path"] == "search" and fast["path"] == "in-band"
    assert 20 < cold["lock_us"] < 40
    assert 2.0 < fast["lock_us"] < 2.5
    assert cold["status"] & (LOCKED | CALIBRATED) == LOCKED | CALIBRATED
    assert fast["band"] == cold["band"]

    trace = model.read_trace(tmp_path / "trace.txt")
    assert trace.registers[0] == 17
    assert abs(trace.cycle_freq_hz[-1] / (17 * model.FREF) - 1) < 1e-3
    assert last(trace, "oe") == 1 and last(trace, "cp_en") == 1


def test_boot_calibrates_every_n_and_retunes_stored(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--boot", "--n", "12", "--n", "20", "--recal", "16")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = steps(ran.stdout)
    boot, cal_valid, retunes = found[:11], found[11], found[12:]

    # every N cold, with the band rising with N from 5 at N = 10 to 11 at N = 20
    assert [step["n"] for step in boot] == list(range(10, 21))
    assert all(step["path"] == "search" and step["lock_us"] is not None for step in boot)
    assert boot[0]["band"] == 5 and boot[6]["band"] == 9 and boot[10]["band"] == 11
    assert all(b["band"] >= a["band"] for a, b in zip(boot, boot[1:]))
    assert cal_valid["value"] == 0x7ff

    # 20 to 12 and back: each straight to the band and trim of its boot entry, without a search
    bands = {step["n"]: (step["band"], step["trim"]) for step in boot}
    for step in retunes[:2]:
        assert step["path"] == "stored" and step["status"] & STORED, step
        assert (step["band"], step["trim"]) == bands[step["n"]]
        assert step["lock_us"] < 4

    # recal searches again even with the entry there
    assert retunes[2]["kind"] == "recal" and retunes[2]["path"] == "search"
    assert retunes[2]["band"] == bands[16][0]


@pytest.mark.parametrize("bad", [9, 21])
def test_out_of_range_n_is_refused_and_parks(program, binary, tmp_path, bad):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--n", str(bad))
    assert ran.returncode == 1
    assert f"N {bad} is outside 10 to 20: refused, tile parked" in ran.stderr
    locked, refused = steps(ran.stdout)
    assert locked["lock_us"] is not None
    assert refused["status"] & ERR_RANGE and not refused["status"] & (LOCKED | CALIBRATED)
    assert refused["band"] == 0

    # never written, and the tile parked with its divider at 16
    trace = model.read_trace(tmp_path / "trace.txt")
    writes = [value[1] for _, event, value in trace.events if event == "write" and value[0] == 0]
    assert all(data & 0x1f != bad for data in writes)
    assert last(trace, "cp_en") == 0 and last(trace, "oe") == 0 and last(trace, "force_mid") == 1
    assert last(trace, "n_code") == 16
    assert trace.registers[1] & ERR_RANGE and trace.registers[2] == 0


def test_unreachable_target_sets_err_range(program, binary, tmp_path):
    params = json.loads(SLOW.read_text())
    assert params["generated_by"].startswith("tests/cases/bringup/slow_params.py")
    assert max(max(row) for row in params["vco"]["freq_hz"]) < 5.0e9

    ran = bringup(program, tmp_path, params_file(tmp_path, SLOW), "--n", "20")
    assert ran.returncode == 1
    assert "N 20 (5.00 GHz) is out of the bands' reach: err_range after calibration, tile parked" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["status"] & ERR_RANGE and step["band"] == 0 and step["lock_us"] is None

    trace = model.read_trace(tmp_path / "trace.txt")
    assert trace.event_times("cp_en", 1) == [] and trace.event_times("oe", 1) == []


def test_no_lock_within_the_bound_parks_and_exits_non_zero(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--lock-polls", "2")
    assert ran.returncode == 1
    assert "N 16: no lock within 2 polls, tile parked" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["lock_us"] is None and step["status"] & CALIBRATED and not step["status"] & LOCKED
    assert "1 of 1 steps failed" in ran.stdout

    trace = model.read_trace(tmp_path / "trace.txt")
    assert last(trace, "oe") == 0 and trace.registers[1] & ERR_RANGE


def test_supply_and_temperature_hold_lock(program, binary, tmp_path):
    params = model.load_params(TT)
    gains = gains_file(tmp_path, params)
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--gains", str(gains), "--n", "16",
                  "--supply", "0.665", "--supply", "0.735", "--supply", "0.7", "--temp", "125", "--temp", "-40")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    cold, *changes = steps(ran.stdout)
    assert all(step["held"] and step["status"] & LOCKED for step in changes)

    # the shift printed is the parameter file's own ratio at the locked band, the mean over its vctrl points
    rows = params["drift"]["supply_ratio"][cold["band"]]
    ratio = [sum(column) / len(column) for column in zip(*rows)]
    assert changes[0]["shift"] == pytest.approx((ratio[0] / ratio[1] - 1) * 100, abs=0.006)
    assert changes[1]["shift"] == pytest.approx((ratio[2] / ratio[0] - 1) * 100, abs=0.006)
    assert changes[0]["shift"] < 0 < changes[1]["shift"]
    assert changes[1]["ramp_us"] == pytest.approx(2.0)

    trace = model.read_trace(tmp_path / "trace.txt")
    assert not any(value & LOST_LOCK for _, event, value in trace.events if event == "status")
    assert abs(trace.cycle_freq_hz[-1] / (16 * model.FREF) - 1) < 1e-3


def test_slow_drift_is_tracked_by_band_steps(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "20", "--drift", "-12")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    cold, drift = steps(ran.stdout)

    # a slower ring takes a higher band, one tracking step a band, with lock held
    assert drift["held"] and drift["tracking"] == 1
    assert (cold["band"], drift["band"]) == (11, 12)
    assert not drift["status"] & (LOST_LOCK | RANGE_LOST)


def test_running_out_of_range_is_reported_and_parks(program, binary, tmp_path):
    # -45% over 22.5 us: tracking takes band 11 up to 15, which cannot follow, and no band reaches 5 GHz after it
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "20", "--drift", "-45")
    assert ran.returncode == 1, ran.stdout + ran.stderr
    cold, drift = steps(ran.stdout)
    assert drift["result"] == "LOST" and drift["tracking"] == 4
    assert "lock lost (range_lost, lost_lock)" in ran.stderr
    assert "out of the bands' reach" in ran.stderr and "tile parked" in ran.stderr

    # sticky bits cleared by the code, the tile parked with the output gated
    trace = model.read_trace(tmp_path / "trace.txt")
    assert any(value & RANGE_LOST for _, event, value in trace.events if event == "status")
    assert not trace.registers[1] & (LOST_LOCK | RANGE_LOST)
    assert trace.registers[1] & ERR_RANGE and trace.registers[2] == 0
    assert last(trace, "oe") == 0 and last(trace, "cp_en") == 0


# drift gains: the writer, the reader and the shift, on a stand-in tile

def test_gains_text_known_answer():
    params = json.loads(GAINS.read_text())
    lines = params_text.gains_text(params, "gains.json").splitlines()
    assert lines[0].startswith("# ") and "sw/params_text.py" in lines[0]
    assert lines[1:5] == ["vdd 0.7", "temp 25", "temps_c -40 25 125", "supplies_v 0.665 0.7 0.735"]
    # the mean of rows 0.01 either side, so 0.95 / 1 / 1.04 and 0.97 / 1 / 1.06 give 0.96 / 1 / 1.05
    assert params["drift"]["temp_ratio"][8] == [[0.95, 1.0, 1.04], [0.97, 1.0, 1.06]]
    assert lines[5 + 8] == "temp_ratio 8 0.96 1 1.05"
    assert lines[5 + 16 + 8] == "supply_ratio 8 0.97 1 1.02"
    assert lines[-1] == "end" and len(lines) == 5 + 32 + 1


@pytest.mark.parametrize("change", [
    lambda drift: drift.pop("supply_ratio"),
    lambda drift: drift["temp_ratio"].pop(),
    lambda drift: drift.update(temps_c=[25, -40, 125]),
    lambda drift: drift["supply_ratio"][3].__setitem__(0, 0.0),
    lambda drift: drift["supply_ratio"][3].__setitem__(0, float("nan")),
    lambda drift: drift["temp_ratio"][3].append([1.0, 1.0, 1.0]),
    lambda drift: drift["temp_ratio"][3][1].append(1.1),
    lambda drift: drift["supply_ratio"].__setitem__(5, [0.98, 1.0, 1.02]),
    lambda drift: drift.pop("vctrl_ratios"),
    lambda drift: drift.update(vctrl_ratios=[0.725, 0.275]),
])
def test_gains_text_refuses_garbled_sections(change):
    params = json.loads(GAINS.read_text())
    change(params["drift"])
    with pytest.raises(model.ModelError):
        params_text.gains_text(params, "gains.json")


STAND_IN_TILE = """#!{python}
import sys
arguments = dict(a[1:].split("=", 1) for a in sys.argv[1:])
commands = open(arguments["case"])
reply = open(arguments["reply"], "w")
script = {script}
for line in commands:
    words = line.split()
    if words[0] == "read":
        address = int(words[2])
        values = script.get(address, [0])
        value = values.pop(0) if len(values) > 1 else values[0]
        reply.write(f"R 1e-6 {{address}} {{value}}\\n")
        reply.flush()
    elif words[0] == "stop":
        break
"""


def stand_in_tile(folder, script):
    path = folder / "stand_in_tile.py"
    path.write_text(STAND_IN_TILE.format(python=sys.executable, script=repr(script)))
    os.chmod(path, 0o755)
    return path


def test_shift_is_the_ratio_at_the_locked_band(program, tmp_path):
    # locked at N 16 in band 8, which the gains file gives 0.97 / 1 / 1.02 over supply and 0.96 / 1 / 1.05 over
    # temperature, while its neighbours differ
    tile = stand_in_tile(tmp_path, {0: [16], 1: [LOCKED | CALIBRATED], 2: [8], 6: [0]})
    (tmp_path / "params.txt").touch()
    gains = gains_file(tmp_path, json.loads(GAINS.read_text()))
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--supply", "0.665",
                  "--supply", "0.6825", "--supply", "0.735", "--temp", "125", "--temp", "-40", model_binary=tile)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = steps(ran.stdout)
    assert [step["shift"] for step in found] == [-3.00, 1.55, 3.55, 5.00, -8.57]
    assert [step["ramp_us"] for step in found] == [1.00, 0.50, 1.50, 10.00, 16.50]
    assert all(step["held"] and step["band"] == 8 and step["tracking"] == 0 for step in found)


@pytest.mark.parametrize("bands, shift", [([8, 9], "faster"), ([8, 7], "slower")])
def test_band_step_the_wrong_way_fails(program, tmp_path, bands, shift):
    supply = "0.735" if shift == "faster" else "0.665"
    tile = stand_in_tile(tmp_path, {0: [16], 1: [LOCKED | CALIBRATED], 2: bands, 6: [0, 1]})
    (tmp_path / "params.txt").touch()
    gains = gains_file(tmp_path, json.loads(GAINS.read_text()))
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--supply", supply,
                  model_binary=tile)
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert f"the band stepped from {bands[0]} to {bands[1]} on a ring {shift}" in ran.stderr


def test_tracking_step_with_locked_clear_is_normal(program, tmp_path):
    # a supply step up, a band step down with locked clear while tracking and until the second window after it
    status = [LOCKED | CALIBRATED, CALIBRATED | TRACKING, CALIBRATED | TRACKING, CALIBRATED, CALIBRATED,
              LOCKED | CALIBRATED]
    tile = stand_in_tile(tmp_path, {0: [16], 1: status, 2: [8, 7], 6: [0, 1]})
    (tmp_path / "params.txt").touch()
    gains = gains_file(tmp_path, json.loads(GAINS.read_text()))
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--supply", "0.735",
                  model_binary=tile)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    (step,) = steps(ran.stdout)
    assert step["held"] and step["tracking"] == 1 and (step["band_before"], step["band"]) == (8, 7)


def test_search_in_a_step_fails(program, tmp_path):
    # a tracking step, then busy: the logic has gone back to a search without lost_lock
    status = [LOCKED | CALIBRATED, CALIBRATED | TRACKING, BUSY, LOCKED | CALIBRATED]
    tile = stand_in_tile(tmp_path, {0: [16], 1: status, 2: [8], 6: [0, 1]})
    (tmp_path / "params.txt").touch()
    gains = gains_file(tmp_path, json.loads(GAINS.read_text()))
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--supply", "0.735",
                  model_binary=tile)
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert "supply step to 0.735 V at N 16: lock lost (a search), relocked by a search" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["result"] == "LOST"


def test_lock_lost_in_a_step_fails(program, tmp_path):
    # locked before the step, then locked clear and lost_lock set, and the tile never recalibrates
    tile = stand_in_tile(tmp_path, {0: [16], 1: [LOCKED | CALIBRATED, LOST_LOCK], 2: [8], 6: [0]})
    (tmp_path / "params.txt").touch()
    gains = gains_file(tmp_path, json.loads(GAINS.read_text()))
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--lock-polls", "3",
                  "--supply", "0.665", model_binary=tile)
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert "supply step to 0.665 V at N 16: lock lost (lost_lock)" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["result"] == "LOST"


GAINS_LINES = params_text.gains_text(json.loads(GAINS.read_text()), "gains.json").splitlines(keepends=True)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["more\n"],
    lambda lines: [line for line in lines if not line.startswith("supply_ratio 8 ")],
    lambda lines: [line.replace("supply_ratio 8 0.97 1 1.02", "supply_ratio 8 0.97 1") for line in lines],
    lambda lines: [line.replace("supply_ratio 8 0.97 1 1.02", "supply_ratio 8 0.97 1 1.02 1") for line in lines],
    lambda lines: [line.replace("supply_ratio 8 0.97", "supply_ratio 8 x") for line in lines],
    lambda lines: [line.replace("supply_ratio 8 0.97", "supply_ratio 8 nan") for line in lines],
    lambda lines: [line.replace("supply_ratio 8 0.97", "supply_ratio 8 -0.97") for line in lines],
    lambda lines: [line.replace("supply_ratio 8 ", "supply_ratio 9 ") for line in lines],
    lambda lines: [line.replace("supplies_v 0.665 0.7", "supplies_v 0.7 0.665") for line in lines],
    lambda lines: [line.replace("vdd 0.7", "vdd") for line in lines],
    lambda lines: [],
])
def test_garbled_gains_file_fails(program, tmp_path, edit):
    gains = tmp_path / "gains.txt"
    gains.write_text("".join(edit(list(GAINS_LINES))))
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(gains), "--supply", "0.665",
                  model_binary=tmp_path / "no_model")
    assert ran.returncode == 2, ran.stdout + ran.stderr
    assert f"bringup: {gains} line" in ran.stderr
    assert "step" not in ran.stdout


def test_supply_step_needs_the_gains_file(program, tmp_path):
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--supply", "0.665")
    assert ran.returncode == 64 and "need --gains FILE" in ran.stderr
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--gains", str(tmp_path / "none.txt"), "--temp", "0")
    assert ran.returncode == 2 and "no gains file" in ran.stderr


# the read command of the model

def test_model_answers_reads(binary, tmp_path):
    params = params_file(tmp_path, TT)
    case = tmp_path / "case.txt"
    case.write_text("vctrl 0 0\nreset 0 20e-9\nread 20e-9 1\nwrite 0 0 272\nread 0 0\nwait_locked 0 100e-6\n"
                    "read 0 1\nread 4e-9 2\nread 0 7\nstop 0\n")
    reply = tmp_path / "reply.txt"
    ran = subprocess.run([str(binary), f"+params={params}", f"+case={case}", f"+trace={tmp_path / 'trace.txt'}",
                          f"+reply={reply}"], capture_output=True, text=True)
    assert ran.returncode == 0 and "%Error" not in ran.stdout + ran.stderr
    assert "%Fatal" not in ran.stdout + ran.stderr

    replies = [line.split() for line in reply.read_text().splitlines()]
    assert [r[0] for r in replies] == ["R"] * 5
    # cal_valid holds N = 16 alone after its cold start
    assert [(int(r[2]), int(r[3])) for r in replies] == [(1, 0), (0, 16), (1, 3), (2, 9), (7, 1 << 6)]

    # each read on the rising edge after its delay, 2 ps in
    times = [float(r[1]) for r in replies]
    assert times[0] == pytest.approx(40e-9 + 2e-12, abs=1e-15)
    assert times[3] - times[2] == pytest.approx(8e-9, abs=1e-15)


def test_model_read_without_reply_file_stops(binary, tmp_path):
    params = params_file(tmp_path, TT)
    case = tmp_path / "case.txt"
    case.write_text("vctrl 0 0\nreset 0 20e-9\nread 0 1\nstop 0\n")
    ran = subprocess.run([str(binary), f"+params={params}", f"+case={case}", f"+trace={tmp_path / 'trace.txt'}"],
                         capture_output=True, text=True)
    assert "read needs +reply=FILE" in ran.stdout + ran.stderr


# the link when the model misbehaves

STAND_IN = """#!{python}
import sys
arguments = dict(a[1:].split("=", 1) for a in sys.argv[1:])
commands = open(arguments["case"])
reply = open(arguments["reply"], "w")
for line in commands:
    if line.startswith("read"):
        {action}
"""


def stand_in(folder, action):
    path = folder / "stand_in.py"
    path.write_text(STAND_IN.format(python=sys.executable, action=action))
    os.chmod(path, 0o755)
    return path


@pytest.mark.parametrize("reply", ["R 1e-6 1\\n", "R 1e-6 2 3\\n", "R 1e-6 1 3 4\\n", "R -1e-6 1 3\\n",
                                   "R 1e-6 1 70000\\n", "lock 1\\n", "R 1e-6 1 3"])
def test_garbled_reply_fails_cleanly(program, tmp_path, reply):
    # a reply without its newline is the last thing the model writes
    action = f'reply.write("{reply}"); reply.flush()' + ("" if reply.endswith("\\n") else "; sys.exit(0)")
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--n", "16", model_binary=stand_in(tmp_path, action))
    assert ran.returncode == 2
    assert "garbled reply to the read of register 1" in ran.stderr
    assert "step" not in ran.stdout


def test_lock_read_right_after_the_write_fails(program, tmp_path):
    # a stand-in whose ctrl reads back 16 and whose status always reads calibrated and locked
    action = ('address = line.split()[2]; value = {"0": 16, "1": 3}.get(address, 0); '
              'reply.write(f"R 1e-6 {address} {value}\\n"); reply.flush()')
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--n", "16", model_binary=stand_in(tmp_path, action))
    assert ran.returncode == 1, ran.stdout + ran.stderr
    assert "N 16: status reads locked right after the write" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["lock_us"] is None and step["status"] == CALIBRATED | LOCKED


def test_missing_reply_fails_cleanly(program, tmp_path):
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--n", "16",
                  model_binary=stand_in(tmp_path, "sys.exit(3)"))
    assert ran.returncode == 2
    assert "no reply to the read of register 1, the model has gone" in ran.stderr
    assert "the model exited with status 3" in ran.stderr


def test_missing_model_or_parameters_fail(program, binary, tmp_path):
    (tmp_path / "params.txt").touch()
    ran = bringup(program, tmp_path, tmp_path / "params.txt", "--n", "16", model_binary=tmp_path / "no_model")
    assert ran.returncode == 2 and "no model binary" in ran.stderr
    ran = bringup(program, tmp_path, tmp_path / "no_params.txt", "--n", "16")
    assert ran.returncode == 2 and "no parameter file" in ran.stderr
