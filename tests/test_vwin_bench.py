import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import vwin  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


# clocked ramp with a comparator that trips at a known level

def clocked_run(trip, centre, period=vwin.PERIOD, lag=0.0, delay=60e-12, rising_output=True):
    points, turn, stop = vwin.ramp_points(centre)
    time = numpy.arange(0, stop, 5e-12)
    knots = numpy.array(points)
    vctrl = numpy.interp(time, knots[:, 0], knots[:, 1])
    ref = numpy.where((time - period / 4) % period < period / 2, 0.0, VDD)
    ref[time < period / 4] = VDD
    output = numpy.zeros_like(time)
    state = None
    falls = period / 4 + numpy.arange(int(stop / period) + 1) * period
    for edge in falls:
        seen = numpy.interp(edge, time, vctrl) - lag * numpy.sign(numpy.interp(edge + 1e-12, time, vctrl)
                                                                  - numpy.interp(edge, time, vctrl))
        state = int(seen > trip) if rising_output else int(seen < trip)
        output[time >= edge + delay] = state * VDD
    return time, vctrl, ref, output, turn


def test_ramp_trip_finds_known_level_within_half_a_step():
    centre = 0.48125
    time, vctrl, ref, output, turn = clocked_run(0.4853, centre)
    found = vwin.ramp_trip(time, vctrl, ref, output, VDD, vwin.HOLD_CYCLES * vwin.PERIOD, turn)
    assert found["trip_v"] == pytest.approx(0.4853, abs=vwin.RAMP_STEP / 2)
    assert found["up_v"] > found["down_v"] - vwin.RAMP_STEP


def test_ramp_trip_mean_cancels_a_lag():
    centre = 0.21875
    time, vctrl, ref, output, turn = clocked_run(0.2150, centre, lag=2e-3, rising_output=False)
    found = vwin.ramp_trip(time, vctrl, ref, output, VDD, vwin.HOLD_CYCLES * vwin.PERIOD, turn)
    assert found["up_v"] - found["down_v"] == pytest.approx(4e-3, abs=vwin.RAMP_STEP)
    assert found["trip_v"] == pytest.approx(0.2150, abs=vwin.RAMP_STEP / 2)


def test_ramp_trip_outside_window_fails():
    time, vctrl, ref, output, turn = clocked_run(0.52, 0.48125)
    with pytest.raises(MeasureError, match="changed 0 times"):
        vwin.ramp_trip(time, vctrl, ref, output, VDD, vwin.HOLD_CYCLES * vwin.PERIOD, turn)


def test_trip_from_ramp_direction_and_chatter():
    levels = [0.1, 0.2, 0.3, 0.4]
    assert vwin.trip_from_ramp(levels, [0, 0, 1, 1], True) == pytest.approx(0.25)
    assert vwin.trip_from_ramp(levels[::-1], [1, 1, 0, 0], False) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="does not move up"):
        vwin.trip_from_ramp(levels[::-1], [1, 1, 0, 0], True)
    with pytest.raises(MeasureError, match="changed 3 times"):
        vwin.trip_from_ramp(levels, [0, 1, 0, 1], True)
    with pytest.raises(MeasureError):
        vwin.trip_from_ramp(levels, [0, 1], True)


def test_sampled_states_rejects_an_output_off_the_rails():
    time = numpy.linspace(0, 10e-9, 1001)
    output = numpy.full_like(time, VDD / 2)
    with pytest.raises(MeasureError, match="off the rails"):
        vwin.sampled_states(time, output, [1e-9], VDD)
    with pytest.raises(MeasureError, match="stops before"):
        vwin.sampled_states(time, numpy.zeros_like(time), [9e-9], VDD)


# bisection readings

def test_trip_from_levels_brackets_and_orders():
    assert vwin.trip_from_levels([0.40, 0.50, 0.45, 0.47], [0, 1, 0, 1]) == pytest.approx(0.46)
    with pytest.raises(MeasureError, match="bracket"):
        vwin.trip_from_levels([0.40, 0.45], [1, 1])
    with pytest.raises(MeasureError, match="read 0"):
        vwin.trip_from_levels([0.40, 0.45, 0.50], [0, 1, 0])
    with pytest.raises(MeasureError):
        vwin.trip_from_levels([0.40, 0.45], [0, 2])


def search_log(hi_trip, lo_trip, steps=vwin.SEARCH_STEPS):
    lines = []
    below = {"hi": 0.44, "lo": 0.18}
    above = {"hi": 0.52, "lo": 0.26}
    for _ in range(steps):
        for side, trip in (("hi", hi_trip), ("lo", lo_trip)):
            level = (below[side] + above[side]) / 2
            over = level > trip
            # vhi is high above its trip, vlo below
            high = over if side == "hi" else not over
            lines.append(f"search {side} {level:.7g} {VDD if high else 1e-6:g}")
            if over:
                above[side] = level
            else:
                below[side] = level
    return "\n".join(lines) + "\n"


def test_search_readings_give_both_trips():
    readings = vwin.search_readings(search_log(0.4855, 0.2170), VDD)
    assert vwin.trip_from_levels(*readings["hi"]) == pytest.approx(0.4855, abs=0.08 / 2 ** vwin.SEARCH_STEPS)
    assert vwin.trip_from_levels(*readings["lo"]) == pytest.approx(0.2170, abs=0.08 / 2 ** vwin.SEARCH_STEPS)


def test_search_readings_fail_on_missing_or_garbled_steps():
    log = search_log(0.4855, 0.2170)
    with pytest.raises(MeasureError, match="search steps"):
        vwin.search_readings(log.replace("search lo", "skipped lo", 1), VDD)
    with pytest.raises(MeasureError, match="without its output"):
        vwin.search_readings(log.replace(f" {VDD:g}\n", "\n", 1), VDD)
    with pytest.raises(MeasureError, match="unreadable"):
        vwin.search_readings("search hi 0.48 nan?\n" + log, VDD)
    with pytest.raises(MeasureError, match="off the rails"):
        vwin.search_readings(log.replace(f" {VDD:g}\n", " 0.35\n", 1), VDD)


# charge, delay, offsets and parameters

def test_half_cycle_charge_known_kick():
    period = vwin.PERIOD
    time = numpy.linspace(0, 4 * period, 40001)
    edges = period / 4 + numpy.arange(4) * period
    current = numpy.zeros_like(time)
    for edge in edges:
        current[(time >= edge) & (time < edge + 100e-12)] = 1e-6
        current[(time >= edge + period / 2) & (time < edge + period / 2 + 100e-12)] = -1e-6
    half, net = vwin.half_cycle_charge(time, current, edges, 2)
    assert half == pytest.approx(1e-16, rel=0.02)
    assert abs(net) < 2e-18
    with pytest.raises(MeasureError):
        vwin.half_cycle_charge(time, current, edges[:2], 2)


def test_decision_delay_known_and_direction():
    time = numpy.linspace(0, 4e-9, 4001)
    ref = numpy.where(time < 1e-9, VDD, 0.0)
    output = numpy.where(time < 1.075e-9, 0.0, VDD)
    assert vwin.decision_delay(time, ref, output, VDD, True) == pytest.approx(75e-12, abs=2e-12)
    with pytest.raises(MeasureError, match="never fell"):
        vwin.decision_delay(time, ref, output, VDD, False)


def test_offsets_and_worst_magnitude():
    offsets, worst = vwin.offset_mv({"hi": vwin.HI_RATIO * VDD + 0.004, "lo": vwin.LO_RATIO * VDD - 0.009}, VDD)
    assert offsets["hi"] == pytest.approx(4.0)
    assert offsets["lo"] == pytest.approx(-9.0)
    assert worst == pytest.approx(9.0)
    _, worst = vwin.offset_mv({"hi": vwin.HI_RATIO * VDD - 0.011, "lo": vwin.LO_RATIO * VDD + 0.002}, VDD)
    assert worst == pytest.approx(11.0)
    with pytest.raises(MeasureError):
        vwin.offset_mv({"hi": 0.48}, VDD)
    with pytest.raises(MeasureError):
        vwin.offset_mv({"hi": 0.48, "lo": float("nan")}, VDD)


def test_vwin_params_ratios_and_checks():
    params = vwin.vwin_params({"hi": 0.49, "lo": 0.21}, VDD, 80e-12, 1e-16)
    assert params == {"hi_v": 0.49, "lo_v": 0.21, "hi_ratio": pytest.approx(0.7), "lo_ratio": pytest.approx(0.3),
                      "decision_s": 80e-12, "kickback_c": 1e-16}
    with pytest.raises(MeasureError, match="not below"):
        vwin.vwin_params({"hi": 0.21, "lo": 0.49}, VDD, 80e-12, 1e-16)
    with pytest.raises(MeasureError, match="decision"):
        vwin.vwin_params({"hi": 0.49, "lo": 0.21}, VDD, 3e-9, 1e-16)
    with pytest.raises(MeasureError):
        vwin.vwin_params({"hi": 0.49, "lo": 0.21}, VDD, 80e-12, None)


def test_decision_cases_drive_each_output_both_ways():
    cases = vwin.decision_cases({"hi": 0.48, "lo": 0.22})
    assert len(cases) == 2 * 2 * len(vwin.OVERDRIVES)
    by_name = {name: volts for name, _, _, _, volts in cases}
    assert by_name["hi_rise_1mv"] == pytest.approx(0.481)
    assert by_name["hi_fall_20mv"] == pytest.approx(0.46)
    assert by_name["lo_rise_1mv"] == pytest.approx(0.219)
    assert by_name["lo_fall_20mv"] == pytest.approx(0.24)


def test_ramp_points_interleave_the_passes():
    points, turn, stop = vwin.ramp_points(0.5, window=0.01, step=1e-3)
    times = [time for time, _ in points]
    assert times == sorted(times) and points[1][1] == pytest.approx(0.49) and points[2][1] == pytest.approx(0.51)
    assert points[3][1] == pytest.approx(0.5105)
    assert points[2][0] < turn < points[3][0] < stop
