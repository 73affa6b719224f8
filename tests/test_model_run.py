import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


@pytest.fixture(scope="module")
def params():
    return model.load_params(SYNTHETIC)


@pytest.fixture(scope="module")
def chosen(params):
    return model.preset(params)


def test_phase_step_settles_to_the_reset_mismatch(params, chosen, tmp_path):
    trace = model.run_preset(params, chosen["band"], chosen["code"], chosen["vctrl"], model.PHASE_ERROR, 16, 16,
                             1.6e-6, 1.7e-6, tmp_path)
    static = measure.static_phase(trace.ref_edges, trace.fb_edges, 40, stop=1.6e-6)

    # dn is 5% weak, so fb settles early by reset_s (Iup / Idn - 1)
    expected = -params["pump"]["reset_s"] * (1 / 0.95 - 1)
    assert static == pytest.approx(expected, abs=0.05e-12)
    settle = measure.settling_time(trace.ref_edges, trace.fb_edges - static, 10e-12, 0.0, stop=1.6e-6)
    assert 20e-9 < settle < 400e-9


def test_settling_run_case_and_half_step(params, chosen, tmp_path):
    _, normal = model.preset_case(params, tmp_path / "normal")
    _, fine = model.preset_case(params, tmp_path / "fine", steps=2 * model.STEPS_PER_PERIOD)
    assert normal["settle_freq_ns"] < 500
    assert fine["settle_freq_ns"] == pytest.approx(normal["settle_freq_ns"], rel=0.01)
    assert fine["settle_phase_ns"] == pytest.approx(normal["settle_phase_ns"], rel=0.01)


def test_miscounting_divider_moves_the_lock(params, chosen, tmp_path):
    broken = copy.deepcopy(params)
    broken["divider"]["counts"]["17"] = [16] * len(broken["divider"]["tested_hz"])
    runs = {}
    for name, table in (("right", params), ("broken", broken)):
        trace = model.run_preset(table, chosen["band"], chosen["code"], chosen["vctrl"], 0.0, 16, 17, 100e-9,
                                 900e-9, tmp_path / name)
        runs[name] = trace.cycle_freq_hz[-20:].mean()
    assert runs["right"] == pytest.approx(4.25e9, rel=1e-3)
    assert runs["broken"] == pytest.approx(4.0e9, rel=1e-3)


def test_edges_are_not_quantised_to_the_step(params, chosen, tmp_path):
    trace = model.run_preset(params, chosen["band"], chosen["code"], chosen["vctrl"], 123.4e-12, 16, 16, 200e-9,
                             210e-9, tmp_path)
    assert trace.fb_edges[0] == pytest.approx(model.PERIOD - 123.4e-12, abs=1e-15)
    remainders = (trace.fb_edges / trace.step_s) % 1.0
    assert max(min(r, 1 - r) for r in remainders) > 0.1


# the logic in the loop

def test_cold_start_from_zero_volts_counts_no_violation(params, tmp_path):
    start = model.cold_start(params, 16, tmp_path)
    assert start["locked"]
    assert start["compliance_violations"] == 0
    assert start["off_target_locks"] == 0
    assert abs(start["freq_error"]) < 1e-3


def test_cold_start_at_the_case_step_matches_the_fine_step(params, tmp_path):
    coarse = model.cold_start(params, 16, tmp_path / "coarse")
    fine = model.cold_start(params, 16, tmp_path / "fine", steps=model.STEPS_PER_PERIOD)
    for key in ("band", "trim", "count_lo", "count_hi", "off_target_locks", "compliance_violations"):
        assert coarse[key] == fine[key]
    assert coarse["lock_time_s"] == pytest.approx(fine["lock_time_s"], abs=1e-12)
    assert coarse["lock_vctrl"] == pytest.approx(fine["lock_vctrl"], abs=1e-5)
    assert 0 < coarse["cpu_s"] < fine["cpu_s"]


def test_miscounting_divider_locks_off_target(params, tmp_path):
    broken = copy.deepcopy(params)
    broken["divider"]["counts"]["17"] = [16] * len(broken["divider"]["tested_hz"])
    start = model.cold_start(broken, 17, tmp_path / "cold")
    assert start["locked"]
    assert start["off_target_locks"] >= 1
    assert start["freq_error"] == pytest.approx(16 / 17 - 1, abs=1e-3)


def test_a_change_that_never_relocks_gives_the_window_and_no_bandwidth(params, tmp_path):
    broken = copy.deepcopy(params)
    broken["divider"]["counts"]["17"] = [16] * len(broken["divider"]["tested_hz"])
    case = model.relock_case(broken, 18, 17, tmp_path)
    assert case["fast"]
    assert not case["settled"]
    assert case["relock_ns"] == pytest.approx(model.RELOCK_WINDOW * 1e9)
    assert case["fc_hz"] is None and case["pm_deg"] is None
