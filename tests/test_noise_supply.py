import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasureError  # noqa: E402
from noise import budget, supply  # noqa: E402
from noise.sources import NoiseError  # noqa: E402

GAIN = 2.5e9


def loop(icp=100e-6, n=20):
    return budget.Loop(icp_a=icp, kvco_hz_per_v=3e9, r1_ohm=4e3, c1_f=20e-12, c2_f=0.5e-12, n=n)


def by_hand(example, frequency):
    """L(j 2 pi f) written out: Icp Kvco Z e^(-sT/2) / (N s), Z = (R1 + 1/sC1) || 1/sC2."""
    s = 2j * math.pi * frequency
    series = example.r1_ohm + 1 / (s * example.c1_f)
    shunt = 1 / (s * example.c2_f)
    impedance = series * shunt / (series + shunt)
    return example.icp_a * example.kvco_hz_per_v * impedance * cmath.exp(-s * example.delay_s) / (example.n * s)


def test_free_running_deviation_is_k_over_2_pi_fm_f0():
    values = supply.open_loop_s_per_v(GAIN, [1e6, 100e6], 5e9)
    assert values[0] == pytest.approx(GAIN / (2 * math.pi * 1e6 * 5e9))
    assert values[0] == pytest.approx(79.58e-12 * 1e3, rel=1e-3)
    assert values[1] == pytest.approx(values[0] / 100)


def test_closed_loop_far_above_the_bandwidth_is_the_free_ring():
    weak = loop(icp=1e-12)
    closed = supply.deviation_ps_per_mv(weak, GAIN, [100e6])
    assert closed[0] == pytest.approx(GAIN / (2 * math.pi * 100e6 * 5e9) * 1e9, rel=1e-6)
    assert closed[0] == pytest.approx(0.7958, rel=1e-3)


def test_closed_loop_follows_the_error_transfer():
    example = loop()
    ripple = [1e6, 10e6, 100e6]
    closed = supply.deviation_ps_per_mv(example, GAIN, ripple)
    for frequency, value in zip(ripple, closed):
        expected = GAIN / (2 * math.pi * frequency * 5e9) / abs(1 + by_hand(example, frequency)) * 1e9
        assert value == pytest.approx(expected, rel=1e-9)
    # inside the bandwidth the loop takes out most of it
    assert closed[0] < 0.1 * GAIN / (2 * math.pi * 1e6 * 5e9) * 1e9


def test_order_of_ripple_frequencies_is_kept():
    example = loop()
    forward = supply.deviation_ps_per_mv(example, GAIN, [1e6, 100e6])
    backward = supply.deviation_ps_per_mv(example, GAIN, [100e6, 1e6])
    assert list(backward) == pytest.approx(list(forward[::-1]))


def test_sign_of_the_gain_does_not_matter():
    example = loop()
    assert list(supply.deviation_ps_per_mv(example, -GAIN)) == pytest.approx(
        list(supply.deviation_ps_per_mv(example, GAIN)))


def test_bad_transfer_input_fails():
    for ripple in ([], [0.0], [-1e6], [math.nan], "fast", None):
        with pytest.raises(NoiseError):
            supply.deviation_ps_per_mv(loop(), GAIN, ripple)
    for gain in (math.nan, None, "2e9", True):
        with pytest.raises(NoiseError):
            supply.deviation_ps_per_mv(loop(), gain)
    with pytest.raises(NoiseError):
        supply.open_loop_s_per_v(GAIN, [1e6], 0.0)


def test_gain_from_three_runs_in_any_order():
    runs = {0.665: 3.90e9, 0.7: 3.97e9, 0.735: 4.04e9}
    assert supply.gain_from_runs(runs) == pytest.approx(0.14e9 / 0.07)
    assert supply.gain_from_runs(dict(reversed(list(runs.items())))) == pytest.approx(2e9)


def test_gain_from_missing_or_garbled_runs_fails():
    with pytest.raises(MeasureError, match="three"):
        supply.gain_from_runs({0.665: 3.9e9, 0.735: 4.04e9})
    with pytest.raises(MeasureError, match="three"):
        supply.gain_from_runs(None)
    with pytest.raises(NoiseError):
        supply.gain_from_runs({0.665: 3.9e9, 0.7: math.nan, 0.735: 4.04e9})
    with pytest.raises(NoiseError):
        supply.gain_from_runs({0.665: 3.9e9, 0.7: 0.0, 0.735: 4.04e9})


def test_run_needs_a_locked_start_at_n_20():
    with pytest.raises(NoiseError, match="N = 20"):
        supply.run({}, {}, {"n": 16, "locked": True}, "unused")
    with pytest.raises(NoiseError, match="N = 20"):
        supply.run({}, {}, {"n": 20, "locked": False}, "unused")


def test_drift_gain_follows_the_lock_vctrl(monkeypatch):
    monkeypatch.setattr(supply.model, "vco_frequency", lambda params, band, vctrl: 4e9)
    drift_params = {"supplies_v": [0.665, 0.7, 0.735], "vctrl_ratios": [0.275, 0.725],
                    "supply_ratio": [[[0.97, 1.0, 1.02], [0.99, 1.0, 1.01]]] * 16}
    params = {"vdd": 0.7}
    assert supply.drift_gain(params, drift_params, 8, 0.1925) == pytest.approx(4e9 * 0.05 / 0.07)
    assert supply.drift_gain(params, drift_params, 8, 0.35) == pytest.approx(4e9 * 0.035 / 0.07)
    with pytest.raises(MeasureError):
        supply.drift_gain(params, dict(drift_params, supply_ratio=[[0.97, 1.0, 1.02]] * 16), 8, 0.35)
