import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

P = model.PERIOD
CTRL, START = model.CTRL, model.START
LOCKED, TRACKING = model.LOCKED, model.TRACKING
SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


def trace_text(freqs, events=(), registers=None, violations=None, vctrl=0.35):
    """A model trace with one C line a cycle (cycle k starts at k periods) and the given E lines."""
    lines = [f"S {P / 400:.15e} 400"]
    lines += [f"C {k * P:.15e} {f:.12e} {vctrl:.9e}" for k, f in enumerate(freqs)]
    for event in events:
        lines.append("E " + " ".join(str(word) for word in event))
    for address, value in (registers or {}).items():
        lines.append(f"G {address} {value}")
    for name, value in (violations or {"pump_below_compliance": 0, "locked_off_target": 0}).items():
        lines.append(f"V {name} {value}")
    return "\n".join(lines + ["END"]) + "\n"


def make_trace(tmp_path, freqs, events=(), **keywords):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(freqs, events, **keywords))
    return model.read_trace(path)


def locked_run(cycles, n=16, lock_cycle=10, oe_cycle=11):
    """Written at cycle 1, locked at lock_cycle, oe from oe_cycle, all at n x 250 MHz."""
    freqs = [n * model.FREF] * cycles
    events = [(1 * P, "write", CTRL, START | n), (lock_cycle * P + P / 2, "status", 3),
              (oe_cycle * P, "oe", 1), (lock_cycle * P, "wait_locked", 1)]
    return freqs, events


# frequency error while oe is high

def test_oe_error_known_answer(tmp_path):
    freqs, events = locked_run(100)
    freqs[40] = 4.02e9
    freqs[5] = 4.4e9
    error, at, f, target = model.oe_error(make_trace(tmp_path, freqs, events))
    assert error == pytest.approx(0.005, rel=1e-9)
    assert at == pytest.approx(40 * P)
    assert target == 4.0e9


def test_oe_error_below_target_counts(tmp_path):
    freqs, events = locked_run(100)
    freqs[60] = 3.98e9
    assert model.oe_error(make_trace(tmp_path, freqs, events))[0] == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("first,second", [(0.003, 0.006), (0.006, 0.003)])
def test_oe_error_takes_the_worst_in_either_order(tmp_path, first, second):
    freqs, events = locked_run(100)
    freqs[30] = 4e9 * (1 + first)
    freqs[70] = 4e9 * (1 - second)
    error, at, _, _ = model.oe_error(make_trace(tmp_path, freqs, events))
    assert error == pytest.approx(0.006, rel=1e-9)
    assert at == pytest.approx((30 if first > second else 70) * P)


def test_oe_error_needs_oe_through_the_whole_cycle(tmp_path):
    freqs, events = locked_run(100)
    events += [(50.5 * P, "oe", 0), (52 * P, "oe", 1), (80 * P, "oe", 0), (81 * P, "oe", 1)]
    for k in (50, 51, 80):
        freqs[k] = 4.2e9
    freqs[79] = 4.04e9
    error, at, _, _ = model.oe_error(make_trace(tmp_path, freqs, events))
    assert error == pytest.approx(0.01, rel=1e-9)
    assert at == pytest.approx(79 * P)


def test_oe_error_none_without_oe(tmp_path):
    freqs, events = locked_run(50)
    events = [event for event in events if event[1] != "oe"]
    assert model.oe_error(make_trace(tmp_path, freqs, events)) is None


def test_oe_high_before_any_write_fails(tmp_path):
    freqs, events = locked_run(50)
    events = [event for event in events if event[1] != "write"]
    with pytest.raises(model.ModelError):
        model.oe_error(make_trace(tmp_path, freqs, events))


def n_change(tmp_path, old, new, during, after, relock_cycle=80):
    """Locked at old, new written at cycle 50 (locked falls), locked rises at relock_cycle."""
    freqs, events = locked_run(120, n=old)
    events += [(50 * P, "write", CTRL, START | new), (50.5 * P, "status", 1), (relock_cycle * P + P / 2, "status", 3)]
    for k in range(50, 120):
        freqs[k] = new * model.FREF
    freqs[60] = during
    freqs[100] = after
    return model.oe_error(make_trace(tmp_path, freqs, events))


@pytest.mark.parametrize("old,new", [(16, 17), (17, 16)])
def test_n_change_counts_only_above_the_higher_target(tmp_path, old, new):
    assert n_change(tmp_path, old, new, 4.1e9, 17 * 250e6 if new == 17 else 4e9)[0] == pytest.approx(0, abs=1e-12)
    assert n_change(tmp_path, old, new, 3.9e9, 17 * 250e6 if new == 17 else 4e9)[0] == pytest.approx(0, abs=1e-12)
    error, at, _, target = n_change(tmp_path, old, new, 4.3e9, 17 * 250e6 if new == 17 else 4e9)
    assert error == pytest.approx(4.3 / 4.25 - 1, rel=1e-9)
    assert at == pytest.approx(60 * P) and target == 4.25e9


def test_n_change_exemption_ends_when_locked_rises(tmp_path):
    error, at, _, target = n_change(tmp_path, 16, 17, 4.25e9, 4.1e9)
    assert error == pytest.approx(1 - 4.1 / 4.25, rel=1e-9)
    assert at == pytest.approx(100 * P) and target == 4.25e9

    # never relocked: the rest of the run stays exempt
    error, _, _, _ = n_change(tmp_path, 16, 17, 4.25e9, 4.1e9, relock_cycle=200)
    assert error == pytest.approx(0, abs=1e-12)


# losses and tracking steps

def drift_run(extra):
    freqs, events = locked_run(400)
    return freqs, events + extra


def test_lock_losses_after_the_first_lock_only(tmp_path):
    freqs, events = drift_run([(5.5 * P, "status", 1 | model.BUSY), (6.5 * P, "force_mid", 1),
                               (7 * P, "force_mid", 0)])
    trace = make_trace(tmp_path, freqs, events)
    assert model.lock_losses(trace, model.first_lock(trace)) == []

    for extra, word in (([(200.5 * P, "status", 3 | model.LOST_LOCK)], "lost_lock"),
                        ([(200.5 * P, "status", 1)], "locked fell"),
                        ([(200.5 * P, "status", 3 | model.BUSY)], "busy"),
                        ([(200.5 * P, "status", 3 | model.RANGE_LOST)], "range_lost"),
                        ([(200 * P, "force_lo", 1)], "force_lo")):
        trace = make_trace(tmp_path, *drift_run(extra))
        reasons = model.lock_losses(trace, model.first_lock(trace))
        assert len(reasons) >= 1 and word in reasons[0]


def test_locked_falling_inside_a_tracking_step_is_no_loss(tmp_path):
    step = [(200.5 * P, "status", 1 | TRACKING), (300.5 * P, "status", 1), (400.5 * P, "status", 3)]
    trace = make_trace(tmp_path, *drift_run(step))
    assert model.lock_losses(trace, model.first_lock(trace)) == []

    # the same fall without the tracking bit is a loss
    trace = make_trace(tmp_path, *drift_run([(200.5 * P, "status", 1), (400.5 * P, "status", 3)]))
    assert "locked fell" in model.lock_losses(trace, model.first_lock(trace))[0]


def step_events(start, oe_low, tracking):
    """A tracking step: oe low for oe_low cycles from cycle start, tracking set for tracking cycles."""
    return [(start * P, "oe", 0), ((start + 1) * P, "band", 9), ((start + 0.5) * P, "status", 3 | TRACKING),
            ((start + tracking + 0.5) * P, "status", 3), ((start + oe_low) * P, "oe", 1)]


@pytest.mark.parametrize("first,second", [(100, 140), (140, 100)])
def test_tracking_gaps_in_either_order(tmp_path, first, second):
    freqs, events = drift_run(step_events(50, first, first - 1) + step_events(250, second, second - 1))
    trace = make_trace(tmp_path, freqs, events, registers={model.TRACK_COUNT: 2})
    result = model.drift_result(trace)
    assert result["losses"] == []
    assert [gap / P for _, _, gap in result["steps"]] == pytest.approx([first, second])
    assert max(gap for _, _, gap in result["steps"]) == pytest.approx(140 * P)
    assert result["end_band"] == 9


def test_tracking_step_without_an_oe_gap_fails(tmp_path):
    events = [event for event in step_events(50, 100, 99) if event[1] != "oe"]
    trace = make_trace(tmp_path, *drift_run(events))
    with pytest.raises(model.ModelError):
        model.drift_result(trace)


def test_track_count_must_agree(tmp_path):
    trace = make_trace(tmp_path, *drift_run(step_events(50, 100, 99)), registers={model.TRACK_COUNT: 3})
    with pytest.raises(model.ModelError):
        model.drift_result(trace)


def test_unfinished_tracking_step_is_a_loss(tmp_path):
    events = [(390 * P, "oe", 0), (390.5 * P, "status", 3 | TRACKING)]
    result = model.drift_result(make_trace(tmp_path, *drift_run(events)))
    assert len(result["losses"]) == 1 and "still running" in result["losses"][0]


def test_never_locked_is_a_loss(tmp_path):
    freqs, events = locked_run(50)
    events = [event for event in events if event[1] != "wait_locked"] + [(49 * P, "wait_locked", 0)]
    assert model.drift_result(make_trace(tmp_path, freqs, events))["losses"] == ["never locked"]


# out of range

def range_events(oe_delay, locked_delay):
    return [(100 * P, "band", 0), (150 * P, "vwin_lo", 1), ((150 + oe_delay) * P, "oe", 0),
            ((150 + locked_delay + 0.5) * P, "status", 1 | model.LOST_LOCK | model.RANGE_LOST)]


def test_out_of_range_cycles(tmp_path):
    trace = make_trace(tmp_path, *drift_run(range_events(2, 1)))
    found = model.out_of_range(trace)
    assert found["vwin"] == "vwin_lo"
    assert found["oe_cycles"] == pytest.approx(2)
    assert found["locked_cycles"] == pytest.approx(1.5)


def test_out_of_range_with_oe_already_low(tmp_path):
    events = range_events(2, 3)
    events[2] = (140 * P, "oe", 0)
    found = model.out_of_range(make_trace(tmp_path, *drift_run(events)))
    assert found["oe_cycles"] == 0 and found["locked_cycles"] == pytest.approx(3.5)


def test_out_of_range_needs_vwin_at_a_band_end(tmp_path):
    events = range_events(2, 1)
    events[0] = (100 * P, "band", 3)
    with pytest.raises(model.ModelError):
        model.out_of_range(make_trace(tmp_path, *drift_run(events)))
    assert model.out_of_range(make_trace(tmp_path, *drift_run([]))) is None


# stored retunes

def stored_trace(tmp_path, settle_cycles, band_to=4):
    """Every N calibrated (band N - 6), then one retune from 16 to 10 at cycle 200 that settles after
    settle_cycles."""
    freqs, events = [4e9] * 900, [(1 * P, "band", 10)]
    reads = []
    for k, n in enumerate(model.CALIBRATION_ORDER):
        events += [((2 + k) * P, "write", CTRL, START | n), ((3 + k) * P, "wait_locked", 1)]
        reads.append(f"R {(3.2 + k) * P:.15e} {model.BAND} {n - 6}")
    events.append((200 * P, "write", CTRL, START | 10))
    events.append((250.5 * P, "status", 3 | model.STORED))
    for k in range(200, 900):
        freqs[k] = 2.5e9 * (1.02 if k < 200 + settle_cycles else 1.0002)
    trace = make_trace(tmp_path, freqs, events)
    trace.reads = [tuple(f(w) for f, w in zip((float, int, int), line.split()[1:])) for line in reads]
    return trace


def test_stored_retune_known_answer(tmp_path):
    trace = stored_trace(tmp_path, 150)
    bands = model.calibrated_bands(trace)
    assert bands[10] == 4 and bands[20] == 14
    [retune] = model.retunes(trace, bands)
    assert (retune["n_from"], retune["n_to"], retune["band_from"], retune["band_to"]) == (16, 10, 10, 4)
    assert retune["other_band"] and retune["path"] == "stored" and retune["settled"]
    assert retune["ns"] == pytest.approx(150 * P * 1e9)


def test_fast_path_retune_is_not_a_stored_one(tmp_path):
    trace = stored_trace(tmp_path, 50)
    trace.events = [(t, name, 3 | model.FAST if name == "status" and t > 200 * P else value)
                    for t, name, value in trace.events]
    [retune] = model.retunes(trace, model.calibrated_bands(trace))
    assert retune["path"] == "fast" and not retune["other_band"]

    # the fast bit left over from an earlier change, with the band moving, is still a stored retune
    trace.events.append((210 * P, "band", 4))
    [retune] = model.retunes(trace, model.calibrated_bands(trace))
    assert retune["other_band"]


def test_stored_retune_never_settling_gives_the_window(tmp_path):
    [retune] = model.retunes(stored_trace(tmp_path, 600), model.calibrated_bands(stored_trace(tmp_path, 600)))
    assert not retune["settled"]
    assert retune["ns"] == pytest.approx(model.RELOCK_WINDOW * 1e9)


def test_stored_calibration_missing_or_unlocked_fails(tmp_path):
    trace = stored_trace(tmp_path, 150)
    trace.reads = trace.reads[:-1]
    with pytest.raises(model.ModelError):
        model.calibrated_bands(trace)
    trace = stored_trace(tmp_path, 150)
    trace.events = [(t, name, 0 if name == "wait_locked" and t < 4 * P else value)
                    for t, name, value in trace.events]
    with pytest.raises(model.ModelError):
        model.calibrated_bands(trace)


# the cold start's snapshot

def test_snapshot_takes_the_registers_after_the_lock(tmp_path):
    # the last cycle that ends by the snapshot is cycle 259
    freqs, events = locked_run(400)
    freqs[259], freqs[260] = 4.1e9, 4.2e9
    events += [(300 * P, "pump_below_compliance", 1)]
    trace = make_trace(tmp_path, freqs, events, registers={model.BAND: 3},
                       violations={"pump_below_compliance": 1, "locked_off_target": 0})
    after = 10 * P + model.SETTLE_AFTER_LOCK
    trace.reads = [(after + 0.25 * P + k * P, address, 100 + address) for k, address in enumerate(model.SNAPSHOT)]
    params = model.load_params(SYNTHETIC)
    summary = model._lock_summary(trace, params, 16, snapshot=True)
    assert summary["band"] == 100 + model.BAND and summary["count_hi"] == 100 + model.GAIN_HI
    assert summary["compliance_violations"] == 0
    assert summary["freq_error"] == pytest.approx(0.025, rel=1e-9)
    assert summary["lock_time_s"] == pytest.approx(9 * P)

    trace.reads = trace.reads[:-1]
    with pytest.raises(model.ModelError):
        model._lock_summary(trace, params, 16, snapshot=True)


# garbled input

@pytest.mark.parametrize("line", ["E 1e-6 oe", "C 4e-9 4e9", "C 4e-9 four 0.3", "E 1e-6 write 0", "X 1"])
def test_garbled_trace_line_fails(tmp_path, line):
    freqs, events = locked_run(20)
    text = trace_text(freqs, events).replace("END", line + "\nEND")
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        trace = model.read_trace(path)
        model.oe_error(trace)


@pytest.mark.parametrize("line", ["R 1e-6 2", "R 1e-6 two 3", "Q 1e-6 2 3"])
def test_garbled_reply_line_fails(tmp_path, line):
    path = tmp_path / "reply.txt"
    path.write_text(f"R 1e-6 2 7\n{line}\n")
    with pytest.raises(model.ModelError):
        model.read_replies(path)


# case files

@pytest.mark.parametrize("temp,far", [(25, 125), (125, -40), (-40, 125), (50, -40)])
def test_environment_goes_to_the_far_end_and_back(temp, far):
    params = {"temp": temp, "vdd": 0.7}
    lines = [line.split() for line in model.environment_lines(params)]
    assert lines[0] == ["temp", "0", f"{far:g}", "2e-05"]
    assert lines[1] == ["temp", "2.2e-05", f"{temp:g}", "2e-05"]
    assert [line[2] for line in lines[2:6]] == ["0.735", "0.665", "0.735", "0.7"]
    assert [float(line[1]) for line in lines[2:]] == pytest.approx([22e-6, 5e-6, 5e-6, 5e-6, 5e-6])


def test_environment_needs_the_corner_temperature():
    with pytest.raises(model.ModelError):
        model.environment_lines({"vdd": 0.7})


@pytest.mark.parametrize("temp,ramps", [(25, [("-40", 65 / 165 * 20e-6), ("125", 20e-6)]), (125, [("-40", 20e-6)])])
def test_stored_run_ramps_across_the_range(temp, ramps):
    lines = [line.split() for line in model.stored_lines({"temp": temp, "vdd": 0.7})]
    found = [(line[2], float(line[3])) for line in lines if line[0] == "temp"]
    assert [value for value, _ in found] == [value for value, _ in ramps]
    assert [ramp for _, ramp in found] == pytest.approx([ramp for _, ramp in ramps])
    writes = [int(line[3]) & model.N_MASK for line in lines if line[0] == "write"]
    assert writes == list(model.CALIBRATION_ORDER + model.RETUNES + model.RETUNES_AFTER_RAMP)


def test_calibration_order_never_stays_near_the_last_n():
    order = model.CALIBRATION_ORDER
    assert sorted(order) == list(model.N_RANGE)
    assert all(max(a, b) / min(a, b) >= 1.3 for a, b in zip(order, order[1:]))


def test_range_drift_picks_the_nearer_band_end():
    params = json.loads(SYNTHETIC.read_text())
    params["vwin"] = {"lo_ratio": 0.3125, "hi_ratio": 0.6875}
    low_edge = model.vco_frequency(params, 0, 0.3125 * params["vdd"])
    high_edge = model.vco_frequency(params, 15, 0.6875 * params["vdd"])

    near_bottom = [{"n": 10, "band": 2, "locked": True}, {"n": 20, "band": 11, "locked": True}]
    n, fraction = model.range_drift(params, near_bottom)
    assert n == 10 and fraction == pytest.approx(1.05 * 2.5e9 / low_edge - 1)

    near_top = [{"n": 10, "band": 5, "locked": True}, {"n": 20, "band": 13, "locked": True}]
    n, fraction = model.range_drift(params, near_top)
    assert n == 20 and fraction == pytest.approx(0.95 * 5e9 / high_edge - 1)
    assert fraction < 0

    del params["vwin"]
    with pytest.raises(model.ModelError):
        model.range_drift(params, near_top)


# the bench's printing

def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_inputs(first, second):
    start = {"n": 16, "band": 8, "oe_error": (first, 1e-6, 4e9, 4e9),
             "drift": {"losses": [], "steps": [(1e-6, 2e-6, 400e-9), (3e-6, 4e-6, 380e-9)], "end_band": 9}}
    lossy = {"n": 17, "band": 9, "oe_error": None, "drift": {"losses": ["lost_lock set"], "steps": [], "end_band": 9}}
    relock = {"n_cal": 16, "n_new": 17, "oe_error": (second, 2e-6, 4.3e9, 4.25e9)}
    retune = {"n_from": 16, "n_to": 10, "band_from": 8, "band_to": 4, "path": "stored", "ns": 612.0, "settled": True}
    stored = {"retunes": [dict(retune, other_band=True), dict(retune, other_band=False, ns=200.0, path="fast")],
              "oe_error": None}
    drifts = [{"n": 16, "fraction": -0.15, "oe_error": None, "steps": [], "losses": [], "range": None}]
    return [start, lossy], [relock], stored, drifts


@pytest.mark.parametrize("first,second", [(0.002, 0.004), (0.004, 0.002)])
def test_bench_prints_the_figures(capsys, first, second):
    bench = bench_module()
    failed = bench.continuous_lock_figures({"temp": 25, "vdd": 0.7}, *bench_inputs(first, second))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if "retune" not in line)
    assert failed == []
    assert printed["drift_lock_losses"] == "1"
    assert printed["drift_tracking_steps"] == "2"
    assert printed["tracking_gap_ns"] == "400.0"
    assert printed["oe_error_pct"] == "0.4000"


def test_bench_prints_each_stored_retune_to_another_band(capsys):
    bench = bench_module()
    bench.continuous_lock_figures({"temp": 25, "vdd": 0.7}, *bench_inputs(0.001, 0.002))
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("retune_stored_ns")] == ["retune_stored_ns = 612.00"]


def test_bench_without_figures_fails(capsys):
    bench = bench_module()
    starts, cases, stored, drifts = bench_inputs(0.001, 0.002)
    starts[0]["oe_error"], cases[0]["oe_error"] = None, None
    for retune in stored["retunes"]:
        retune["other_band"] = False
    failed = bench.continuous_lock_figures({"temp": 25, "vdd": 0.7}, starts, cases, stored, drifts)
    assert len(failed) == 2
    assert "oe_error_pct" not in capsys.readouterr().out
