import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

TT = ROOT / "model" / "params" / "tt.json"
SLOW = ROOT / "tests" / "cases" / "bringup" / "tt_slow.json"
CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror"]
CALIBRATED, LOCKED, LOST_LOCK, ERR_RANGE = (1 << k for k in range(4))
STEP = re.compile(r"step +(\d+) +(N +\d+ +[\d.]+ GHz|supply [^ ]+ at N \d+) +(search|in-band|-) +p +(\S+|- ) +"
                  r"band +(\d+) +trim +(\d+) +status 0x([0-9a-f]{2}) +(locked in +([\d.]+) us|lock held|FAILED) +"
                  r"(\d+) polls$")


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


def bringup(program, folder, params, *arguments, model_binary=None):
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(program), "--model", str(model_binary or model.BINARY), "--params", str(params),
               "--folder", str(folder), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def steps(stdout):
    found = [STEP.match(line) for line in stdout.splitlines() if line.startswith("step")]
    assert found and all(found), stdout
    return [{"path": m[3], "band": int(m[5]), "trim": int(m[6]), "status": int(m[7], 16), "lock_us":
             float(m[9]) if m[9] else None, "held": m[8] == "lock held", "polls": int(m[10])} for m in found]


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


def test_no_lock_within_the_bound_exits_non_zero(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--lock-polls", "2")
    assert ran.returncode == 1
    assert "N 16: no lock within 2 polls" in ran.stderr
    (step,) = steps(ran.stdout)
    assert step["lock_us"] is None and step["status"] & CALIBRATED and not step["status"] & LOCKED
    assert "did not lock" in ran.stdout


def test_supply_step_beyond_the_band_tracks_the_band(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--supply", "-20")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    cold, supply = steps(ran.stdout)
    assert supply["path"] == "-" and supply["held"]
    assert supply["band"] > cold["band"]

    # the logic stepped the band while locked, with no search and no lost lock
    trace = model.read_trace(tmp_path / "trace.txt")
    assert trace.registers[6] == supply["band"] - cold["band"]
    assert not any(value & LOST_LOCK for _, event, value in trace.events if event == "status")


def test_small_supply_step_holds_lock(program, binary, tmp_path):
    ran = bringup(program, tmp_path, params_file(tmp_path, TT), "--n", "16", "--supply", "2")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    supply = steps(ran.stdout)[1]
    assert supply["held"] and supply["band"] == steps(ran.stdout)[0]["band"]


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
    assert [(int(r[2]), int(r[3])) for r in replies] == [(1, 0), (0, 16), (1, 3), (2, 8), (7, 1 << 6)]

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
    ran = bringup(program, tmp_path, tmp_path / "params.txt", model_binary=tmp_path / "no_model")
    assert ran.returncode == 2 and "no model binary" in ran.stderr
    ran = bringup(program, tmp_path, tmp_path / "no_params.txt")
    assert ran.returncode == 2 and "no parameter file" in ran.stderr
