import copy
import sys
from pathlib import Path

import numpy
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


# temperature, supply and the window comparators

def lock_under(params, band, target_hz, gain):
    """vctrl at which the band, times gain, runs at target_hz (bisection over the table)."""
    low, high = 0.1, 0.6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model.vco_frequency(params, band, middle) * gain < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("command,gain,vwin_lo", [("temp 1e-7 -40 1e-6", 1 - 0.03 - 0.009, 0),
                                                  ("supply 1e-7 0.735 1e-6", 1 + 0.02 + 0.009, 1)])
def test_temperature_and_supply_move_the_lock_point(params, chosen, tmp_path, command, gain, vwin_lo):
    band, n = chosen["band"], 16
    lines = [f"preset 0 {band} {chosen['code']} {chosen['vctrl']:.9g} 0 {n}", command, "stop 2.5e-6"]
    trace = model.run(params, lines, tmp_path, steps=400)
    tail = trace.cycle_t >= 2.2e-6
    assert float(numpy.mean(trace.cycle_vctrl[tail])) == pytest.approx(lock_under(params, band, n * 250e6, gain),
                                                                      abs=0.5e-3)

    # the low comparator's threshold follows the supply: 0.21875 V at 0.7 V, 0.2297 V at 0.735 V
    seen = [value for _, name, value in trace.events if name == "vwin_lo"]
    assert seen[-1] == vwin_lo and not any(value for _, name, value in trace.events if name == "vwin_hi")
    assert [name for _, name, _ in trace.events if name in ("temp", "supply")] == [command.split()[0]]
