import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump  # noqa: E402
from pump import MeasureError  # noqa: E402

PERIOD = 4e-9


# vctrl points

def test_points_at_typical_supply():
    assert pump.sweep_points(0.7) == pytest.approx([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5])


def test_points_keep_both_ends_at_low_supply():
    assert pump.sweep_points(0.665) == pytest.approx([0.19, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.475])


def test_interpolation_inside_the_sweep():
    vctrl = numpy.linspace(0.2, 0.5, 61)
    assert pump.at(vctrl, 2 * vctrl, [0.2, 0.3425, 0.5]) == pytest.approx([0.4, 0.685, 1.0])


def test_point_outside_the_sweep_fails():
    vctrl = numpy.linspace(0.2, 0.5, 61)
    with pytest.raises(MeasureError):
        pump.at(vctrl, vctrl, [0.19])


def test_short_curve_fails():
    with pytest.raises(MeasureError):
        pump.at([0.2, 0.3, 0.4], [1.0, 2.0], [0.3])


# up and down matching

def test_mismatch_known_answer():
    # 10 uA apart around a 95 uA mean is 10.53 %
    assert pump.mismatch_pct([100e-6, 100e-6], [100e-6, 90e-6]) == pytest.approx(10.526, abs=1e-3)


def test_mismatch_takes_the_worst_point_in_either_order():
    up = [100e-6, 100e-6, 100e-6]
    assert pump.mismatch_pct(up, [96e-6, 99e-6, 100e-6]) == pytest.approx(4.082, abs=1e-3)
    assert pump.mismatch_pct(up, [100e-6, 99e-6, 96e-6]) == pytest.approx(4.082, abs=1e-3)


def test_mismatch_counts_both_signs():
    assert pump.mismatch_pct([96e-6], [100e-6]) == pytest.approx(pump.mismatch_pct([100e-6], [96e-6]))


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        pump.mismatch_pct([100e-6, 100e-6], [100e-6, -100e-6])


def test_mismatch_with_missing_points_fails():
    with pytest.raises(MeasureError):
        pump.mismatch_pct([100e-6, 100e-6], [100e-6])
    with pytest.raises(MeasureError):
        pump.mismatch_pct(None, [100e-6])
    with pytest.raises(MeasureError):
        pump.mismatch_pct([100e-6, float("nan")], [100e-6, 100e-6])


# compliance

def test_compliance_inside_and_outside_ten_percent():
    assert pump.within([91e-6, 109e-6], 100e-6) == 1
    assert pump.within([89e-6, 100e-6], 100e-6) == 0
    assert pump.within([100e-6, 89e-6], 100e-6) == 0
    assert pump.within([100e-6, 111e-6], 100e-6) == 0


def test_compliance_without_a_reference_fails():
    with pytest.raises(MeasureError):
        pump.within([100e-6], float("nan"))
    with pytest.raises(MeasureError):
        pump.within([100e-6], -100e-6)


# buffer offset

def test_offset_takes_the_worst_in_either_order():
    vctrl = [0.3, 0.4]
    assert pump.worst_offset([0.301, 0.397], vctrl) == pytest.approx(0.003)
    assert pump.worst_offset([0.297, 0.401], vctrl) == pytest.approx(0.003)


def test_offset_with_unequal_lengths_fails():
    with pytest.raises(MeasureError):
        pump.worst_offset([0.3], [0.3, 0.4])


# charge per cycle

# Charges are compared in fC, because pytest.approx would accept any value within 1e-12 of a coulomb figure.

def pulse(time, start, width, height):
    return numpy.where((time >= start) & (time < start + width), height, 0.0)


def test_charge_of_a_known_pulse():
    time = numpy.arange(0, 3 * PERIOD, 1e-13)
    current = sum(pulse(time, k * PERIOD + 1e-9, 50e-12, 100e-6) for k in range(3))
    # 100 uA for 50 ps is 5 fC
    assert pump.charge_per_cycle(time, current, PERIOD, 2, PERIOD) * 1e15 == pytest.approx(5.0, rel=1e-2)


def test_charge_keeps_its_sign():
    time = numpy.arange(0, 2 * PERIOD, 1e-13)
    current = pulse(time, 1e-9, 50e-12, 100e-6) - pulse(time, 1.1e-9, 60e-12, 100e-6)
    assert pump.charge_per_cycle(time, current, 0, 1, PERIOD) * 1e15 == pytest.approx(-1.0, rel=2e-2)


def test_charge_window_outside_the_run_fails():
    time = numpy.arange(0, 2 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        pump.charge_per_cycle(time, numpy.zeros_like(time), PERIOD, 2, PERIOD)


def test_charge_on_a_garbled_time_axis_fails():
    time = numpy.array([0, 2e-9, 1e-9, 4e-9])
    with pytest.raises(MeasureError):
        pump.charge_per_cycle(time, numpy.zeros(4), 0, 1, PERIOD)


# simulator output

def test_reading_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n 2.0 3.0 2.0 7.0\n")
    scale, (first, second) = pump.read_columns(path, 2)
    assert list(scale) == [0, 1, 2]
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump.read_columns(tmp_path / "absent.txt", 1)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0\n 1.0 nonsense\n")
    with pytest.raises(MeasureError):
        pump.read_columns(path, 1)


def test_output_with_the_wrong_vector_count_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n")
    with pytest.raises(MeasureError):
        pump.read_columns(path, 1)
