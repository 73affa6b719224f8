import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pfd  # noqa: E402
from pfd import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
RAMP = 10 * PS


def pulse_train(rises, widths, stop, step=0.5 * PS):
    """0 to VDD pulses with linear 10 ps ramps; each pulse is at VDD/2 from rise to rise + width."""
    time = numpy.arange(0, stop, step)
    value = numpy.zeros_like(time)
    for rise, width in zip(rises, widths):
        up = numpy.clip((time - (rise - RAMP / 2)) / RAMP, 0, 1)
        down = numpy.clip((time - (rise + width - RAMP / 2)) / RAMP, 0, 1)
        value += VDD * (up - down)
    return time, value


# crossings and pulse widths

def test_crossings_find_both_edges_at_half_supply():
    time, value = pulse_train([1000 * PS], [70 * PS], 2000 * PS)
    assert pfd.crossings(time, value, VDD / 2, "rise") == pytest.approx([1000 * PS], abs=0.01 * PS)
    assert pfd.crossings(time, value, VDD / 2, "fall") == pytest.approx([1070 * PS], abs=0.01 * PS)


def test_mean_width_measures_high_time():
    rises = [1e-9, 5e-9, 9e-9]
    time, value = pulse_train(rises, [70 * PS, 74 * PS, 78 * PS], 12e-9)
    assert pfd.mean_width(time, value, VDD / 2, 0, 12e-9, 3) == pytest.approx(74 * PS, abs=0.01 * PS)


def test_mean_width_of_inverted_signal_is_the_low_time():
    time, value = pulse_train([1e-9, 5e-9, 9e-9], [70 * PS] * 3, 12e-9)
    width = pfd.mean_width(time, VDD - value, VDD / 2, 0.5e-9, 12e-9, 2)
    assert width == pytest.approx(4e-9 - 70 * PS, abs=0.01 * PS)


def test_mean_width_rejects_a_missing_pulse():
    time, value = pulse_train([1e-9, 5e-9], [70 * PS] * 2, 8e-9)
    with pytest.raises(MeasurementError):
        pfd.mean_width(time, value, VDD / 2, 0, 8e-9, 3)


def test_pulse_cut_by_the_window_is_not_counted():
    time, value = pulse_train([1e-9, 5e-9], [70 * PS, 70 * PS], 8e-9)
    assert len(pfd.pulses(time, value, VDD / 2, 0, 5.03e-9)) == 1


# offsets and gain

def test_offset_sign_is_fb_minus_ref():
    ref = numpy.array([1e-9, 5e-9])
    assert pfd.edge_offsets(ref, ref + 20 * PS) == pytest.approx([20 * PS] * 2)
    assert pfd.edge_offsets(ref, ref - 20 * PS) == pytest.approx([-20 * PS] * 2)


def test_gain_error_picks_the_worst_in_either_order():
    offsets = [-20, -10, 10, 20]
    assert pfd.gain_error_pct(offsets, [-20, -9, 10.5, 20], 10, 200) == pytest.approx(10)
    assert pfd.gain_error_pct(offsets, [-20, -10.5, 9, 20], 10, 200) == pytest.approx(10)


def test_gain_error_flags_a_dead_zone_and_a_swapped_sign():
    assert pfd.gain_error_pct([-10, 10], [0, 0], 10, 200) == pytest.approx(100)
    assert pfd.gain_error_pct([-10, 10], [10, -10], 10, 200) == pytest.approx(200)


def test_gain_error_ignores_offsets_outside_the_range():
    assert pfd.gain_error_pct([0, 5, 10, 300], [3, 0, 10.2, 0], 10, 200) == pytest.approx(2)


def test_gain_error_needs_points_in_range_and_equal_lengths():
    with pytest.raises(MeasurementError):
        pfd.gain_error_pct([0, 5], [0, 5], 10, 200)
    with pytest.raises(MeasurementError):
        pfd.gain_error_pct([10, 20], [10], 10, 200)


# skew between complements

def complement_pair(rise_skew, fall_skew):
    """True pulses at 1 and 5 ns, and a complement whose fall lags the true rise by rise_skew and whose rise
    lags the true fall by fall_skew."""
    rises, width = [1e-9, 5e-9], 70 * PS
    time, true = pulse_train(rises, [width] * 2, 8e-9)
    shifted = [rise + rise_skew for rise in rises]
    widths = [width + fall_skew - rise_skew] * 2
    _, low = pulse_train(shifted, widths, 8e-9)
    return time, true, VDD - low


def test_skew_takes_the_worse_edge_in_either_order():
    time, true, complement = complement_pair(2 * PS, 3 * PS)
    assert pfd.worst_skew(time, true, complement, VDD / 2, 0, 8e-9) == pytest.approx(3 * PS, abs=0.01 * PS)
    time, true, complement = complement_pair(3 * PS, 2 * PS)
    assert pfd.worst_skew(time, true, complement, VDD / 2, 0, 8e-9) == pytest.approx(3 * PS, abs=0.01 * PS)


def test_skew_counts_an_early_complement():
    time, true, complement = complement_pair(-4 * PS, 1 * PS)
    assert pfd.worst_skew(time, true, complement, VDD / 2, 0, 8e-9) == pytest.approx(4 * PS, abs=0.01 * PS)


def test_skew_fails_when_the_complement_is_not_inverted():
    time, true, _ = complement_pair(0, 0)
    with pytest.raises(MeasurementError):
        pfd.worst_skew(time, true, numpy.zeros_like(true), VDD / 2, 0, 8e-9)


# power and frequency detection

def test_power_from_a_delivering_source_is_positive():
    time = numpy.linspace(0, 12e-9, 1201)
    current = numpy.full_like(time, -4e-6)
    assert pfd.mean_power(time, current, VDD, 0, 12e-9) == pytest.approx(2.8e-6)


def test_frequency_detection_wants_up_to_dominate():
    rises = numpy.arange(12) * 4e-9 + 1e-9
    time, up = pulse_train(rises, [2.5e-9] * 12, 48e-9)
    _, dn = pulse_train(rises, [75 * PS] * 12, 48e-9)
    assert pfd.detects_frequency(time, up, dn, VDD / 2, 0, 48e-9)
    assert not pfd.detects_frequency(time, dn, up, VDD / 2, 0, 48e-9)
    assert not pfd.detects_frequency(time, up, up, VDD / 2, 0, 48e-9)


# broken input

def test_garbled_waveforms_fail():
    time, value = pulse_train([1e-9], [70 * PS], 2e-9)
    broken = value.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasurementError):
        pfd.crossings(time, broken, VDD / 2, "rise")
    with pytest.raises(MeasurementError):
        pfd.crossings(time[:-1], value, VDD / 2, "rise")
    with pytest.raises(MeasurementError):
        pfd.crossings(time[::-1], value, VDD / 2, "rise")
    with pytest.raises(MeasurementError):
        pfd.crossings(time, value, VDD / 2, "up")
    with pytest.raises(MeasurementError):
        pfd.edge_offsets([], [1e-9])


def test_wrdata_reader_checks_its_file(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, first, second = pfd.read_columns(good, 2)
    assert list(first) == [0.1, 0.3] and list(second) == [0.2, 0.4] and list(time) == [0, 1e-12]
    with pytest.raises(MeasurementError):
        pfd.read_columns(good, 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 0 0.2\n1e-12 x 1e-12 0.4\n")
    with pytest.raises(MeasurementError):
        pfd.read_columns(garbled, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        pfd.read_columns(empty, 2)
    with pytest.raises(MeasurementError):
        pfd.read_columns(tmp_path / "missing.dat", 2)


# deck

def test_deck_step_defaults_to_1_ps_and_can_be_given():
    environment = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    edges = pfd.ref_edges(3)
    text = pfd.deck(environment, edges, 3, ["v(up)"], "up.dat")
    assert ".tran 1e-12 1.200000e-08 0 1e-12 uic" in text
    text = pfd.deck(environment, edges, 3, ["v(up)"], "up.dat", 2e-12)
    assert ".tran 2e-12 1.200000e-08 0 2e-12 uic" in text
