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


# successive approximation

def search_run(trips, vdd=VDD, swapped=False, settle_error=0.0, stuck=None):
    """Waves of a search run on a comparator pair with known trips: after decision k the level moves by
    SEARCH_SPAN / 2^(k+1), and each output lands on a rail 100 ps after its edge."""
    edges = vwin.search_edges()
    time = numpy.arange(0, edges[-1] + vwin.SEARCH_READ + 0.3e-9, 5e-12)
    columns = {}
    design = vwin.thresholds(vdd)
    for side in vwin.SIDES:
        level = numpy.full_like(time, design[side] + vwin.SEARCH_SHIFT)
        output = numpy.zeros_like(time)
        for index, edge in enumerate(edges):
            seen = level[numpy.searchsorted(time, edge)]
            # vhi is high above its trip, vlo below
            high = (seen > trips[side]) == (side == "hi")
            if swapped:
                high = not high
            if stuck is not None and index >= 1:
                high = stuck
            output[time >= edge + 100e-12] = vdd if high else 0.0
            down = high if side == "hi" else not high
            level[time >= edge + vwin.SEARCH_MOVE[1]] += (-1 if down else 1) * vwin.SEARCH_SPAN / 2 ** (index + 1)
        columns[f"level_{side}"] = level
        columns[f"vin_{side}"] = level + settle_error
        columns[f"out_{side}"] = output
    return time, columns, edges


def test_search_schedule_halves_each_move():
    move, drive = vwin.search_schedule()
    knots = numpy.array(move)
    moved = [numpy.trapezoid(knots[4 * k + 1:4 * k + 5, 1], knots[4 * k + 1:4 * k + 5, 0]) * 1e9
             for k in range(vwin.SEARCH_STEPS - 1)]
    assert moved == pytest.approx([vwin.SEARCH_SPAN / 2 ** (k + 1) for k in range(vwin.SEARCH_STEPS - 1)], rel=1e-6)
    edges = vwin.search_edges()
    for edge in edges[:-1]:
        assert numpy.interp(edge + vwin.SEARCH_READ, *numpy.array(move).T) == 0.0
        assert numpy.interp(edge + 1e-12, *numpy.array(drive).T) == 0.0
        assert numpy.interp(edge + vwin.PERIOD / 2, *numpy.array(drive).T) == 1.0


def test_search_finds_known_trips_within_the_last_step():
    design = vwin.thresholds(VDD)
    trips = {"hi": design["hi"] + 0.0071, "lo": design["lo"] - 0.0043}
    time, columns, edges = search_run(trips)
    last = vwin.SEARCH_SPAN / 2 ** (vwin.SEARCH_STEPS - 1)
    for side in vwin.SIDES:
        assert vwin.search_trip(time, columns, side, VDD, edges) == pytest.approx(trips[side], abs=last)


def test_search_with_a_swapped_output_fails():
    design = vwin.thresholds(VDD)
    time, columns, edges = search_run({"hi": design["hi"] + 0.002, "lo": design["lo"] + 0.002}, swapped=True)
    for side in vwin.SIDES:
        with pytest.raises(MeasureError):
            vwin.search_trip(time, columns, side, VDD, edges)


def test_search_with_a_stuck_output_fails():
    design = vwin.thresholds(VDD)
    time, columns, edges = search_run({"hi": design["hi"], "lo": design["lo"]}, stuck=True)
    with pytest.raises(MeasureError, match="bracket|read 0"):
        vwin.search_trip(time, columns, "hi", VDD, edges)


def test_search_input_off_its_level_or_output_off_the_rails_fails():
    design = vwin.thresholds(VDD)
    trips = {"hi": design["hi"] + 0.003, "lo": design["lo"]}
    time, columns, edges = search_run(trips, settle_error=2 * vwin.SEARCH_SETTLED)
    with pytest.raises(MeasureError, match="off its level"):
        vwin.search_trip(time, columns, "hi", VDD, edges)
    time, columns, edges = search_run(trips)
    columns["out_lo"] = numpy.full_like(time, VDD / 2)
    with pytest.raises(MeasureError, match="off the rails"):
        vwin.search_trip(time, columns, "lo", VDD, edges)


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xwin.vin_hi                           0.507531
xwin.hi_q                          9.6016e-07
vdd#branch                         -9.18791e-06
"""


def test_initial_solution_reads_the_nodes():
    assert vwin.initial_solution("Circuit\n" + LOG) == {"vdd": 0.7, "xwin.vin_hi": 0.507531, "xwin.hi_q": 9.6016e-07}
    with pytest.raises(MeasureError):
        vwin.initial_solution("Circuit\nno solution\n")
    with pytest.raises(MeasureError):
        vwin.initial_solution(LOG.replace("0.507531", "0.50x"))
    with pytest.raises(MeasureError):
        vwin.initial_solution(LOG.split("vdd   ")[0])


CELL = """.subckt vwin vctrl ref vhi vlo vdd vss
R4 vctrl vin_hi {100k*rspread} m=1
C1 vin_hi vss {100f*cspread} m=1
R5 vctrl vin_lo {82k*rspread} m=1
.ends
"""


def test_filter_ohms_at_the_spread():
    assert vwin.filter_ohms(CELL, 1.2) == {"hi": pytest.approx(120e3), "lo": pytest.approx(98.4e3)}
    with pytest.raises(MeasureError, match="vin_lo"):
        vwin.filter_ohms(CELL.replace("R5 vctrl vin_lo", "R5 vctrl vin_mid"), 1.0)
    with pytest.raises(MeasureError):
        vwin.filter_ohms(CELL.replace(".subckt vwin", ".subckt other"), 1.0)


def test_search_deck_holds_only_high_latch_nodes_and_guesses_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    env = {"corner": "tt", "header": tmp_path / "header.spice", "rspread": 1.0}
    guess = {"xwin.hi_qb": 0.7, "xwin.hi_q": 1e-6, "xwin.vin_hi": 0.5075, "ref": 0.7}
    text, saves = vwin.search_deck(env, netlist, VDD, 40e-12, guess)
    held = [line for line in text.splitlines() if line.startswith(".ic ")][0]
    assert "v(xwin.hi_qb)=0.7" in held and "v(xwin.lo_qb)=0.7" in held and "_q)=" not in held
    guessed = " ".join(line for line in text.splitlines() if line.startswith(".nodeset "))
    assert "v(xwin.hi_q)=1e-06" in guessed and "v(ref)=0.7" in guessed and "hi_qb" not in guessed
    assert "tran 1p" in text and " 0 4e-11\n" in text
    assert "/ 100000" in text and "v(xwin.vin_lo)" in saves
    # the level moves down after a high vhi and up after a high vlo
    assert "blevel_hi 0 level_hi i = -1e-3 * v(move) * tanh(200 * (v(out_hi)" in text
    assert "blevel_lo 0 level_lo i = 1e-3 * v(move) * tanh(200 * (v(out_lo)" in text


def test_latch_presets_hold_the_high_node_of_each_latch():
    assert vwin.latch_presets("x1", VDD) == ["v(x1.hi_qb)=0.7", "v(x1.lo_qb)=0.7"]
    assert vwin.latch_presets("x1", VDD, {"lo": 1}) == ["v(x1.hi_qb)=0.7", "v(x1.lo_q)=0.7"]


def test_run_starts_falls_back_counts_every_cpu_and_raises_at_the_end(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        (folder / f"{name}.cpu").parent.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.cpu").write_text("2.50\n")
        if "bad" in text:
            raise vwin.spicerun.SimulationError(f"{name}.sp: Timestep too small")
        return "log", 4.0

    monkeypatch.setattr(vwin.spicerun, "run", run)
    log, saves, cpu, failed = vwin.run_starts(["bad", "good"], lambda start: (start, ["v(x)"]), tmp_path, "r",
                                              lambda start: f"start {start}")
    assert (log, saves, cpu) == ("log", ["v(x)"], pytest.approx(6.5))
    assert len(failed) == 1 and failed[0].startswith("start bad: ") and "too small" in failed[0]
    with pytest.raises(vwin.spicerun.SimulationError, match="start bad: .*start bad2: "):
        vwin.run_starts(["bad", "bad2"], lambda start: (start, []), tmp_path, "r", lambda start: f"start {start}")
    assert calls == ["bad", "good", "bad", "bad2"]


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
