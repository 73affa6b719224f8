import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import drift  # noqa: E402
from measure import MeasureError  # noqa: E402


# a part whose frequency rises 0.1% a degree and 50% a volt, band b at (1 + b / 10) GHz, with the temperature
# slope doubled at the upper control voltage
def synthetic(temp, supply, band, control=0):
    return 1e9 * (1 + band / 10) * (1 + (1 + control) * 1e-3 * (temp - 25)) * (1 + 0.5 * (supply - 0.7))


def tables(temp=25.0, vdd=0.7):
    return [{point: [synthetic(*point, band, control) for band in range(16)] for point in drift.conditions(temp, vdd)}
            for control in range(2)]


# points

def test_conditions_hold_the_corner_point_once():
    assert drift.conditions(25, 0.7) == [(-40, 0.7), (25, 0.7), (125, 0.7), (25, 0.665), (25, 0.735)]
    ss = drift.conditions(125, 0.665)
    assert len(ss) == 5 and ss.count((125, 0.665)) == 1
    assert (125, 0.7) in ss and (125, 0.735) in ss and (-40, 0.665) in ss


def test_conditions_off_the_drift_points_fail():
    with pytest.raises(MeasureError, match="temperatures"):
        drift.conditions(27, 0.7)
    with pytest.raises(MeasureError, match="supplies"):
        drift.conditions(25, 0.75)
    with pytest.raises(MeasureError):
        drift.conditions(None, 0.7)


def test_header_takes_the_new_temperature():
    text = "* tt\n.include model.pm\n.temp 25\n.param vdd=0.7\n"
    changed = drift.header_at(text, -40.0)
    assert ".temp -40\n" in changed and ".temp 25" not in changed
    assert changed.replace(".temp -40", ".temp 25") == text


def test_header_without_one_temperature_fails():
    with pytest.raises(MeasureError, match="0 .temp"):
        drift.header_at("* tt\n.param vdd=0.7\n", 25)
    with pytest.raises(MeasureError, match="2 .temp"):
        drift.header_at(".temp 25\n.temp 125\n", 25)


# one run

def test_control_voltages_are_the_window_edges():
    assert drift.control_voltages(0.7) == [0.1925, 0.5075]
    assert drift.control_voltages(0.665) == [0.182875, 0.482125]
    with pytest.raises(MeasureError):
        drift.control_voltages(math.nan)


def test_plan_steps_down_and_sizes_windows_for_slower_parts():
    schedule = drift.plan(range(6), 0.7, 0.35, "tt")
    assert [band for band, _, _ in schedule] == [5, 4, 3, 2, 1, 0]
    assert schedule[0][1] == drift.START_SETTLE and all(settle == drift.BAND_SETTLE for _, settle, _ in schedule[1:])
    for band, settle, window in schedule:
        cycles = settle + drift.AVERAGE_CYCLES + drift.SPARE_CYCLES
        assert window * drift.vco_seeds.expected_hz(band, 0.35, 0.7, "tt") == pytest.approx(cycles / drift.MARGIN)
    doubled = drift.plan(range(6), 0.7, 0.35, "tt", stretch=2.0)
    assert [entry[2] for entry in doubled] == pytest.approx([2 * entry[2] for entry in schedule])


def test_plan_from_known_frequencies():
    known = {band: 2e9 + 1e8 * band for band in range(3)}
    schedule = drift.plan(range(3), 0.7, 0.35, "tt", known=known)
    for band, settle, window in schedule:
        cycles = settle + drift.AVERAGE_CYCLES + drift.SPARE_CYCLES
        assert window * known[band] == pytest.approx(cycles / drift.KNOWN_MARGIN)
    with pytest.raises(MeasureError, match="band 2"):
        drift.plan(range(3), 0.7, 0.35, "tt", known={0: 2e9, 1: 2.1e9})
    with pytest.raises(MeasureError):
        drift.plan(range(3), 0.7, 0.35, "tt", known={**known, 1: math.nan})


def test_max_step_resolves_the_fastest_band():
    step = drift.max_step_ps(range(11, 16), 0.7, 0.35, "tt")
    fastest = drift.FAST_OVER_EXPECTED * drift.vco_seeds.expected_hz(15, 0.35, 0.7, "tt")
    assert step == pytest.approx(1e12 / fastest / drift.STEPS_PER_CYCLE, abs=0.1)
    assert drift.max_step_ps(range(0, 6), 0.7, 0.35, "tt") > 2 * step


def test_deck_moves_the_whole_supply_and_holds_vctrl():
    schedule = drift.plan([0], 0.665, 0.35, "tt")
    text = drift.deck({"netlist": "cells.spice"}, "header.spice", schedule, 0.665, 0.35, "2p")
    assert "Vdd vdd 0 0.665" in text and "Vctl vctrl 0 0.350000" in text
    assert "Xoutbuf osc vdd clk_out vdd 0 outbuf" in text and "Xprescaler osc 0 pout vdd 0 prescaler" in text
    assert ".include header.spice" in text and "when v(osc)=0.3325" in text
    with pytest.raises(ValueError, match="plates"):
        drift.deck({"netlist": "cells.spice"}, "header.spice", drift.plan([3], 0.7, 0.35, "tt"), 0.7, 0.35, "2p")


def test_parse_reads_every_band_in_any_order():
    schedule = [(2, 3, 5e-9), (1, 1, 4e-9)]
    log = "noise\ndrift 1 2.5e-10 4.000e-10\nmore\ndrift 2 6e-10 3e-10\n"
    assert drift.parse(log, schedule) == {1: (2.5e-10, 4e-10), 2: (6e-10, 3e-10)}


def test_parse_missing_twice_extra_or_garbled_fails():
    schedule = [(2, 3, 5e-9), (1, 1, 4e-9)]
    with pytest.raises(MeasureError, match="no result"):
        drift.parse("drift 2 6e-10 3e-10\n", schedule)
    with pytest.raises(MeasureError, match="twice"):
        drift.parse("drift 2 6e-10 3e-10\ndrift 1 1e-10 3e-10\ndrift 1 1e-10 3e-10\n", schedule)
    with pytest.raises(MeasureError, match="not run"):
        drift.parse("drift 2 6e-10 3e-10\ndrift 1 1e-10 3e-10\ndrift 0 1e-10 3e-10\n", schedule)
    with pytest.raises(MeasureError, match="unreadable"):
        drift.parse("drift 2 6e-10 3e-10\ndrift 1 1e-10 tl1\n", schedule)


def test_frequencies_over_the_read_cycles():
    schedule = [(2, 3, 5e-9), (1, 1, 4e-9)]
    result = drift.frequencies({2: (1.0e-9, 0.8e-9), 1: (0.3e-9, 1.0e-9)}, schedule)
    assert result[2] == pytest.approx(drift.AVERAGE_CYCLES / 0.8e-9)
    assert result[1] == pytest.approx(drift.AVERAGE_CYCLES / 1.0e-9)


def test_frequencies_past_the_window_or_unsettled_give_none():
    schedule = [(2, 3, 2e-9)]
    assert drift.frequencies({2: (1.5e-9, 0.8e-9)}, schedule) is None
    assert drift.frequencies({2: (0.5e-9, 0.8e-9)}, schedule) is None
    assert drift.frequencies({2: (math.nan, 0.8e-9)}, schedule) is None
    assert drift.frequencies({2: (0.9e-9, -0.8e-9)}, schedule) is None


# ratios

def test_ratios_of_a_known_part():
    result = drift.ratios(tables(), 25.0, 0.7)
    assert result["temps_c"] == [-40, 25, 125] and result["supplies_v"] == [0.665, 0.7, 0.735]
    assert result["vctrl_ratios"] == [0.275, 0.725]
    assert len(result["temp_ratio"]) == 16 and len(result["supply_ratio"]) == 16
    for band in (0, 15):
        assert result["temp_ratio"][band][0] == pytest.approx([0.935, 1.0, 1.1])
        assert result["temp_ratio"][band][1] == pytest.approx([0.87, 1.0, 1.2])
        for control in range(2):
            assert result["supply_ratio"][band][control] == pytest.approx([1 - 0.0175 / 1.0, 1.0, 1.0175])


def test_ratios_at_a_corner_off_the_middle():
    result = drift.ratios(tables(125.0, 0.665), 125.0, 0.665)
    for control in range(2):
        own = synthetic(125, 0.665, 4, control)
        assert result["temp_ratio"][4][control] == pytest.approx(
            [synthetic(t, 0.665, 4, control) / own for t in (-40, 25, 125)])
        assert result["supply_ratio"][4][control] == pytest.approx([1.0, 1 / 0.9825, 1.0175 / 0.9825])


def test_ratios_do_not_depend_on_the_table_order():
    forward = tables()
    backward = [dict(reversed(list(table.items()))) for table in forward]
    assert drift.ratios(backward, 25.0, 0.7) == drift.ratios(forward, 25.0, 0.7)


def test_ratios_keep_the_control_voltages_apart():
    forward = tables()
    swapped = drift.ratios(forward[::-1], 25.0, 0.7)
    assert swapped["temp_ratio"][3][0] == drift.ratios(forward, 25.0, 0.7)["temp_ratio"][3][1]


def test_ratios_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="one table"):
        drift.ratios(tables()[:1], 25.0, 0.7)
    with pytest.raises(MeasureError, match="one table"):
        drift.ratios(tables()[0], 25.0, 0.7)
    missing = tables()
    del missing[1][(125, 0.7)]
    with pytest.raises(MeasureError, match="125 C"):
        drift.ratios(missing, 25.0, 0.7)
    short = tables()
    short[0][(25, 0.665)] = short[0][(25, 0.665)][:15]
    with pytest.raises(MeasureError, match="15 bands"):
        drift.ratios(short, 25.0, 0.7)
    for bad in (math.nan, 0.0, -1e9, None, "4e9"):
        garbled = tables()
        garbled[1][(-40, 0.7)][3] = bad
        with pytest.raises(MeasureError):
            drift.ratios(garbled, 25.0, 0.7)


# between the control voltages

def test_at_control_interpolates_and_holds():
    rows = [[0.9, 1.0, 1.1], [0.95, 1.0, 1.03]]
    assert drift.at_control(rows, [0.275, 0.725], 0.1925, 0.7) == pytest.approx(rows[0])
    assert drift.at_control(rows, [0.275, 0.725], 0.5075, 0.7) == pytest.approx(rows[1])
    assert drift.at_control(rows, [0.275, 0.725], 0.35, 0.7) == pytest.approx([0.925, 1.0, 1.065])
    assert drift.at_control(rows, [0.275, 0.725], 0.05, 0.7) == pytest.approx(rows[0])
    assert drift.at_control(rows, [0.275, 0.725], 0.7, 0.7) == pytest.approx(rows[1])


def test_at_control_bad_input_fails():
    rows = [[0.9, 1.0, 1.1], [0.95, 1.0, 1.03]]
    with pytest.raises(MeasureError, match="ascending"):
        drift.at_control(rows, [0.725, 0.275], 0.35, 0.7)
    with pytest.raises(MeasureError, match="ascending"):
        drift.at_control(rows[:1], [0.275, 0.725], 0.35, 0.7)
    with pytest.raises(MeasureError, match="length"):
        drift.at_control([[0.9, 1.0], [0.95, 1.0, 1.03]], [0.275, 0.725], 0.35, 0.7)
    with pytest.raises(MeasureError):
        drift.at_control([[0.9, None, 1.1], [0.95, 1.0, 1.03]], [0.275, 0.725], 0.35, 0.7)
    with pytest.raises(MeasureError):
        drift.at_control(rows, [0.275, 0.725], math.nan, 0.7)


def gain_parameters(row, upper=None):
    return {"supplies_v": [0.665, 0.7, 0.735], "vctrl_ratios": [0.275, 0.725],
            "supply_ratio": [[row, upper or row]] * 16}


def test_supply_gain_across_the_neighbours_and_at_the_ends():
    parameters = gain_parameters([0.97, 1.0, 1.02])
    assert drift.supply_gain(parameters, 4e9, 8, 0.7, 0.35) == pytest.approx(4e9 * 0.05 / 0.07)
    low = gain_parameters([1.0, 1.03, 1.05])
    assert drift.supply_gain(low, 4e9, 8, 0.665, 0.3) == pytest.approx(4e9 * 0.03 / 0.035)
    high = gain_parameters([0.95, 0.98, 1.0])
    assert drift.supply_gain(high, 4e9, 8, 0.735, 0.4) == pytest.approx(4e9 * 0.02 / 0.035)


def test_supply_gain_between_the_control_voltages():
    parameters = gain_parameters([0.97, 1.0, 1.02], [0.99, 1.0, 1.01])
    assert drift.supply_gain(parameters, 4e9, 8, 0.7, 0.1925) == pytest.approx(4e9 * 0.05 / 0.07)
    assert drift.supply_gain(parameters, 4e9, 8, 0.7, 0.35) == pytest.approx(4e9 * 0.035 / 0.07)
    assert drift.supply_gain(parameters, 4e9, 8, 0.7, 0.6) == pytest.approx(4e9 * 0.02 / 0.07)


def test_supply_gain_bad_input_fails():
    good = gain_parameters([0.97, 1.0, 1.02])
    with pytest.raises(MeasureError, match="not one of"):
        drift.supply_gain(good, 4e9, 8, 0.75, 0.35)
    with pytest.raises(MeasureError, match="ascending"):
        drift.supply_gain(dict(good, supplies_v=[0.735, 0.7, 0.665]), 4e9, 8, 0.7, 0.35)
    with pytest.raises(MeasureError, match="ascending"):
        drift.supply_gain(gain_parameters([0.97, 1.0]), 4e9, 8, 0.7, 0.35)
    with pytest.raises(MeasureError):
        drift.supply_gain(gain_parameters([0.97, math.nan, 1.02]), 4e9, 8, 0.7, 0.35)
    with pytest.raises(MeasureError):
        drift.supply_gain(good, math.nan, 8, 0.7, 0.35)
    with pytest.raises(MeasureError):
        drift.supply_gain(dict(good, supply_ratio=[[0.97, 1.0, 1.02]] * 16), 4e9, 8, 0.7, 0.35)
    with pytest.raises(MeasureError, match="one row"):
        drift.at_control([0.97, 1.0, 1.02], [0.275, 0.725], 0.35, 0.7)
