import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vpreset  # noqa: E402
from vpreset import MeasureError  # noqa: E402

NS = 1e-9
VDD = 0.7
IDEAL = [vpreset.tap_fraction(code) * VDD for code in range(16)]


# taps

def test_tap_fractions_meet_the_force_taps():
    assert [vpreset.tap_fraction(code) for code in (0, 4, 8, 12, 15)] == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.675])


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, None])
def test_no_such_code(code):
    with pytest.raises(MeasureError):
        vpreset.tap_fraction(code)


def test_bits_put_the_msb_first():
    assert vpreset.bits(0b1010) == "one zero one zero"
    assert vpreset.bits(0b0001) == "zero zero zero one"


def test_rising_taps_pass():
    assert vpreset.check_taps(IDEAL, VDD) == pytest.approx(IDEAL)


def test_swapped_taps_fail():
    taps = list(IDEAL)
    taps[6], taps[7] = taps[7], taps[6]
    with pytest.raises(MeasureError):
        vpreset.check_taps(taps, VDD)


@pytest.mark.parametrize("taps", [IDEAL[:15], IDEAL[:15] + [math.nan], IDEAL[:15] + [0.75], None,
                                  IDEAL[:15] + ["0.5"]])
def test_short_garbled_or_outside_taps_fail(taps):
    with pytest.raises(MeasureError):
        vpreset.check_taps(taps, VDD)


# Thevenin

def test_thevenin_of_a_known_source():
    tap, resistance = vpreset.thevenin(0.35, 0.354, 0.346, current=10e-6)
    assert tap == pytest.approx(0.35)
    assert resistance == pytest.approx(400.0)


def test_swapped_probe_fails():
    with pytest.raises(MeasureError):
        vpreset.thevenin(0.35, 0.346, 0.354, current=10e-6)


@pytest.mark.parametrize("values", [(0.35, None, 0.346), (0.35, "0.354", 0.346), (0.35, math.inf, 0.346)])
def test_garbled_probe_fails(values):
    with pytest.raises(MeasureError):
        vpreset.thevenin(*values)


def test_probe_points_in_sweep_order():
    current = vpreset.PROBE_CURRENT
    assert vpreset.probe_points([-current, 0.0, current], [1.0, 2.0, 3.0]) == (1.0, 2.0, 3.0)


@pytest.mark.parametrize("probe", [[1e-5, 0.0, -1e-5], [-1e-5, 1e-5], [-2e-5, 0.0, 2e-5]])
def test_probe_points_of_another_sweep_fail(probe):
    with pytest.raises(MeasureError):
        vpreset.probe_points(probe, [1.0, 2.0, 3.0][:len(probe)])


def test_worst_resistance_in_both_orders():
    resistances = [300.0 + code for code in range(16)]
    resistances[3] = 520.0
    assert vpreset.worst_resistance(resistances) == (3, 520.0)
    assert vpreset.worst_resistance(resistances[::-1]) == (12, 520.0)


@pytest.mark.parametrize("resistances", [None, [400.0] * 15, [400.0] * 15 + [math.nan]])
def test_worst_resistance_of_a_bad_list_fails(resistances):
    with pytest.raises(MeasureError):
        vpreset.worst_resistance(resistances)


# settling

def test_farthest_code():
    assert [vpreset.farthest(code) for code in (0, 7, 8, 15)] == [15, 15, 0, 0]


def test_settle_runs_add_the_slowest_code():
    assert vpreset.settle_runs(7) == [(0, 15), (15, 0), (15, 7)]
    assert vpreset.settle_runs(15) == [(0, 15), (15, 0)]


def exponential(target, step, tau, start=10 * NS, stop=800 * NS, spacing=0.05 * NS):
    time = numpy.arange(0, stop, spacing)
    value = numpy.where(time < start, target - step, target - step * numpy.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_settle_time_of_an_exponential(step):
    time, value = exponential(0.4, step, 60 * NS)
    expected = 60 * NS * math.log(0.05 / 2e-3)
    assert vpreset.settle_time(time, value, 0.4, 10 * NS) == pytest.approx(expected, abs=0.1 * NS)


def test_settle_time_counts_from_the_edge():
    time, value = exponential(0.4, 0.05, 60 * NS, start=10 * NS)
    late = vpreset.settle_time(time, value, 0.4, 10 * NS)
    early = vpreset.settle_time(time, value, 0.4, 5 * NS)
    assert early - late == pytest.approx(5 * NS, abs=0.01 * NS)


def test_settle_time_against_the_wrong_target_is_far_off():
    time, value = exponential(0.4, 0.05, 60 * NS)
    with pytest.raises(MeasureError):
        vpreset.settle_time(time, value, 0.41, 10 * NS)


def test_settle_time_inside_the_band_from_the_start():
    time = numpy.linspace(0, 100 * NS, 101)
    assert vpreset.settle_time(time, numpy.full(101, 0.4005), 0.4, 10 * NS) == 0.0


def test_unsettled_run_fails():
    time, value = exponential(0.4, 0.05, 300 * NS)
    with pytest.raises(MeasureError):
        vpreset.settle_time(time, value, 0.4, 10 * NS)


@pytest.mark.parametrize("start", [-1 * NS, 900 * NS])
def test_start_outside_the_run_fails(start):
    time, value = exponential(0.4, 0.05, 60 * NS)
    with pytest.raises(MeasureError):
        vpreset.settle_time(time, value, 0.4, start)


def test_settle_time_of_a_garbled_waveform_fails():
    time, value = exponential(0.4, 0.05, 60 * NS)
    value[100] = math.nan
    with pytest.raises(MeasureError):
        vpreset.settle_time(time, value, 0.4, 10 * NS)
    with pytest.raises(MeasureError):
        vpreset.settle_time(time[:-1], value, 0.4, 10 * NS)


def test_edge_time_of_one_rise():
    time = numpy.linspace(0, 20 * NS, 201)
    preset = numpy.clip((time - 10 * NS) / (0.1 * NS), 0, 1) * VDD
    assert vpreset.edge_time(time, preset, VDD / 2) == pytest.approx(10.05 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("pulses", [0, 2])
def test_edge_time_needs_exactly_one_rise(pulses):
    time = numpy.linspace(0, 20 * NS, 201)
    preset = numpy.zeros_like(time)
    for index in range(pulses):
        preset[(time > (4 + 8 * index) * NS) & (time < (6 + 8 * index) * NS)] = VDD
    with pytest.raises(MeasureError):
        vpreset.edge_time(time, preset, VDD / 2)


# leakage

def test_worst_leak_in_both_orders():
    currents = [1e-9, -3e-9, 2e-9]
    assert vpreset.worst_leak(currents) == pytest.approx(3e-9)
    assert vpreset.worst_leak(currents[::-1]) == pytest.approx(3e-9)


@pytest.mark.parametrize("currents", [None, [], [1e-9, math.nan], [1e-9, "2e-9"]])
def test_worst_leak_of_a_bad_list_fails(currents):
    with pytest.raises(MeasureError):
        vpreset.worst_leak(currents)


def test_leak_points_are_one_sweep():
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    text, saves, points = vpreset.leak_deck(env)
    assert points == pytest.approx([0.2, 0.35, 0.5])
    assert "dc vhold 0.200000 0.575000 0.150000" in text
    assert saves == ["i(vonto0)", "i(vsupply0)", "i(vonto15)", "i(vsupply15)"]


# printed values and the runs' files

def test_printed_values():
    log = "v(a) = 1.5e-01\nnoise\n i(vb) = -2.0e-09\n"
    assert vpreset.printed(log, ["v(a)", "i(vb)"]) == {"v(a)": 0.15, "i(vb)": -2e-9}


@pytest.mark.parametrize("log", ["", "v(a) = 1\nv(a) = 2\n", "v(a) = nan\n", "v(a) = x1\n"])
def test_missing_repeated_or_garbled_print_fails(log):
    with pytest.raises(MeasureError):
        vpreset.printed(log, ["v(a)"])


def fake_taps_run(folder, resistances, taps):
    """A taps run that writes the sweep a source of each tap and resistance would give."""
    def run(text, where, name):
        current = vpreset.PROBE_CURRENT
        rows = []
        for probe in (-current, 0.0, current):
            fields = []
            for tap, resistance in zip(taps, resistances):
                fields += [probe, tap + probe * resistance, probe, -1e-4]
            rows.append(" ".join(f"{field:.9e}" for field in fields))
        (Path(where) / "taps.txt").write_text("\n".join(rows) + "\n")
        return "", 1.5
    return run


def test_taps_run_reads_its_sweep(tmp_path, monkeypatch):
    resistances = [300.0 + 10 * code for code in range(16)]
    monkeypatch.setattr(vpreset.spicerun, "run", fake_taps_run(tmp_path, resistances, IDEAL))
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    taps, found, supply, cpu = vpreset.run_taps(env, tmp_path)
    assert taps == pytest.approx(IDEAL, abs=1e-8)
    assert found == pytest.approx(resistances, rel=1e-6)
    assert supply == pytest.approx([1e-4] * 16)
    assert cpu == 1.5


def test_taps_run_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vpreset.spicerun, "run", lambda text, where, name: ("", 1.0))
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    with pytest.raises(MeasureError):
        vpreset.run_taps(env, tmp_path)
