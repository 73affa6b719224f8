import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup  # noqa: E402
from startup import MeasureError  # noqa: E402

NS = 1e-9
VDD = 0.7


def ramp(start, slope, stop=250 * NS, step=0.5 * NS):
    """vctrl at 0 V until start, then rising at slope V/s up to VDD."""
    time = numpy.arange(0, stop + step / 2, step)
    return time, numpy.clip((time - start) * slope, 0, VDD)


# rise time

def test_rise_time_of_a_known_ramp():
    time, vctrl = ramp(10 * NS, 0.01 / NS)
    assert startup.rise_time(time, vctrl, 0.2) == pytest.approx(30 * NS, abs=1e-3 * NS)


def test_rise_time_is_the_first_crossing():
    time = numpy.array([0, 10, 20, 30, 40, 50]) * NS
    vctrl = numpy.array([0, 0.1, 0.3, 0.1, 0.3, 0.5])
    assert startup.rise_time(time, vctrl, 0.2) == pytest.approx(15 * NS)


def test_no_crossing_gives_none():
    time, vctrl = ramp(0, 1e-6 / NS)
    assert startup.rise_time(time, vctrl, 0.2) is None


def test_start_above_the_level_fails():
    time, vctrl = ramp(0, 0.01 / NS)
    with pytest.raises(MeasureError):
        startup.rise_time(time, vctrl + 0.3, 0.2)


# figures

def test_judge_passes_a_fast_start():
    time, vctrl = ramp(20 * NS, 0.005 / NS)
    figures = startup.judge(time, vctrl, VDD)
    assert figures["startup_rise_ns"] == pytest.approx(60.0, abs=0.01)
    assert figures["startup_ok"] == 1
    assert figures["vctrl_200ns_mv"] == pytest.approx(700.0)


def test_judge_fails_a_late_start():
    time, vctrl = ramp(150 * NS, 0.002 / NS)
    figures = startup.judge(time, vctrl, VDD)
    assert figures["startup_rise_ns"] == pytest.approx(250.0, abs=0.01)
    assert figures["startup_ok"] == 0
    assert figures["vctrl_200ns_mv"] == pytest.approx(100.0, abs=0.01)


def test_judge_fails_a_stuck_pump():
    time = numpy.arange(0, 250.5, 0.5) * NS
    figures = startup.judge(time, numpy.full(time.size, 0.5e-3), VDD)
    assert figures["startup_rise_ns"] == float("inf")
    assert figures["startup_ok"] == 0
    assert figures["vctrl_200ns_mv"] == pytest.approx(0.5)


def test_level_follows_the_supply():
    time, vctrl = ramp(0, 0.001 / NS)
    assert startup.judge(time, vctrl, 0.665)["startup_rise_ns"] == pytest.approx(190.0, abs=0.01)
    assert startup.judge(time, vctrl, 0.735)["startup_rise_ns"] == pytest.approx(210.0, abs=0.01)


def test_short_run_fails():
    time, vctrl = ramp(0, 0.01 / NS, stop=100 * NS)
    with pytest.raises(MeasureError):
        startup.judge(time, vctrl, VDD)


# garbled input

@pytest.mark.parametrize("time, vctrl", [
    ([0, 1e-9, 2e-9], [0, 0.1]),
    ([0, 2e-9, 1e-9], [0, 0.1, 0.3]),
    ([0, 1e-9, 2e-9], [0, float("nan"), 0.3]),
    ([0], [0]),
    ([0, 1e-9, 2e-9], ["0", "x", "0.3"]),
])
def test_garbled_waveform_fails(time, vctrl):
    with pytest.raises(MeasureError):
        startup.rise_time(time, vctrl, 0.2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.read_columns(tmp_path / "startup.dat", 4)


def test_data_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(MeasureError):
        startup.read_columns(path, 4)


def test_data_file_with_text_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 0 0 0 0 0 0 0\n1e-9 0.1 1e-9 nope 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        startup.read_columns(path, 4)


def test_data_file_read_back(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 0.0 0 0.5\n1e-9 0.1 1e-9 0.6\n")
    time, (vctrl, pbias) = startup.read_columns(path, 2)
    assert time == pytest.approx([0, 1e-9])
    assert vctrl == pytest.approx([0, 0.1])
    assert pbias == pytest.approx([0.5, 0.6])


# deck

def test_deck_runs_at_the_long_step_from_zero_volts():
    env = {"corner": "ss", "header": "header.spice", "netlist": "cells_merged.spice"}
    text = startup.deck(env, "startup.dat")
    assert "tran 1p 2.5e-07 0 1e-10\n" in text
    assert ".ic v(vctrl)=0 v(xlpf.mid)=0" in text
    assert ".include cells_merged.spice" in text
