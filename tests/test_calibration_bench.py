import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402

spec = importlib.util.spec_from_file_location("calibration_bench", ROOT / "benches" / "calibration.py")
calibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration)

VDD = 0.7
SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


def measured(scale=1.0):
    """Bands 0 to 2 on the table's control voltages, 2.0 GHz at the bottom, 10% a band, 1 GHz/V."""
    vctrls, points, _ = calibration.band_points(VDD)
    return {(band, vctrl): scale * (2.0e9 * 1.1 ** band + 1e9 * (vctrl - vctrls[0])) for band, vctrl in points}


def start(**changes):
    result = {"n": 10, "band": 0, "trim": 14, "locked": True, "status": model.CALIBRATED | model.LOCKED,
              "count_lo": 1000, "count_hi": 1113, "off_target_locks": 0, "highest_band": 1, "freq_error": 0.0}
    result.update(changes)
    return result


# points and table

def test_points_cover_the_model_grid_and_the_bottom_of_band_0():
    vctrls, points, bottom = calibration.band_points(VDD)
    assert bottom == pytest.approx(0.2)
    assert (0, bottom) in points
    assert len(points) == 3 * len(vctrls) + 1
    assert vctrls[0] == pytest.approx(0.17) and vctrls[-1] == pytest.approx(0.53)


def test_table_known_answer():
    vctrls, _, _ = calibration.band_points(VDD)
    rows = calibration.table(measured(), vctrls)
    assert len(rows) == model.BANDS
    assert rows[0][0] == pytest.approx(2.0e9)
    assert rows[2][-1] == pytest.approx(2.0e9 * 1.21 + 0.36e9)
    assert rows[3][0] == pytest.approx(rows[2][0] * 1.1)
    assert rows[15][0] == pytest.approx(rows[2][0] * 1.1 ** 13)


def test_table_missing_point_fails():
    vctrls, _, _ = calibration.band_points(VDD)
    freq = measured()
    del freq[(1, round(vctrls[2], 6))]
    with pytest.raises(ValueError, match="band 1"):
        calibration.table(freq, vctrls)


def test_table_garbled_value_fails():
    vctrls, _, _ = calibration.band_points(VDD)
    freq = measured()
    freq[(0, round(vctrls[0], 6))] = float("nan")
    with pytest.raises(ValueError):
        calibration.table(freq, vctrls)


@pytest.mark.parametrize("swapped", [(0, 1), (1, 2)])
def test_table_bands_out_of_order_fail(swapped):
    vctrls, _, _ = calibration.band_points(VDD)
    freq = measured()
    lower, upper = swapped
    for vctrl in vctrls:
        key_lower, key_upper = (lower, round(vctrl, 6)), (upper, round(vctrl, 6))
        freq[key_lower], freq[key_upper] = freq[key_upper], freq[key_lower]
    with pytest.raises(ValueError, match="not faster"):
        calibration.table(freq, vctrls)


def test_part_params_replace_the_table_only():
    base = json.loads(SYNTHETIC.read_text())
    vctrls, _, _ = calibration.band_points(base["vdd"])
    params = calibration.part_params(base, measured(), vctrls, 125.0)
    assert params["vco"]["vctrl_v"] == vctrls
    assert params["vco"]["freq_hz"][1][0] == pytest.approx(2.2e9)
    assert params["pump"] == base["pump"] and params["divider"] == base["divider"]
    assert "125 C" in params["generated_by"]
    assert base["vco"]["vctrl_v"][0] == 0.0


# verdict of one cold start

def test_verdict_locked_on_target():
    assert calibration.verdict(start()) == (1, "locked in band 0")


def test_verdict_error_bit_fails_even_with_locked_set():
    ok, reason = calibration.verdict(start(status=model.CALIBRATED | model.LOCKED | model.ERR_RANGE))
    assert ok == 0 and "err_range" in reason


def test_verdict_err_range_park():
    ok, reason = calibration.verdict(start(locked=False, status=0x0008, highest_band=0))
    assert ok == 0 and "0x0008" in reason


def test_verdict_frequency_error_both_signs():
    assert calibration.verdict(start(freq_error=0.0009))[0] == 1
    assert calibration.verdict(start(freq_error=0.002))[0] == 0
    assert calibration.verdict(start(freq_error=-0.002))[0] == 0


def test_verdict_off_target_lock_fails():
    assert calibration.verdict(start(off_target_locks=1))[0] == 0


def test_verdict_missing_status_or_error_fails():
    assert calibration.verdict(start(status=None))[0] == 0
    assert calibration.verdict(start(freq_error=None))[0] == 0


def test_verdict_band_above_the_measured_ones_stops():
    with pytest.raises(ValueError, match="band 3"):
        calibration.verdict(start(highest_band=3))
    with pytest.raises(ValueError):
        calibration.verdict(start(highest_band=None))


def test_report_position_from_the_counts(capsys):
    _, _, bottom = calibration.band_points(VDD)
    part = {"freq_hz": {(0, bottom): 2.512e9}}
    calibration.report("seed 6", part, start(count_lo=1092, count_hi=1207, locked=False, status=0x0008), bottom)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["band0_low_ghz"]) == pytest.approx(2.512)
    assert float(printed["n10_calibrated"]) == 0
    assert float(printed["n10_position"]) == pytest.approx((1024 - 1092) / 115, abs=1e-5)


def test_committed_params_need_the_run_supply_and_a_file():
    with pytest.raises(ValueError, match="0.7"):
        calibration.committed_params("tt", 0.735)
    with pytest.raises(ValueError, match="nocorner"):
        calibration.committed_params("nocorner", 0.7)
