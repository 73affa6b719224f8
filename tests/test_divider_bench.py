import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider  # noqa: E402
from divider import MeasureError  # noqa: E402

PERIOD = 200e-12


def square(period, cycles, points=40):
    """Sampled 0.7 V square wave with 10 ps ramps, rising at k * period."""
    time = numpy.linspace(0.0, (cycles + 1) * period, points * (cycles + 1) + 1)
    phase = numpy.mod(time, period)
    rise = numpy.clip(phase / 10e-12, 0.0, 1.0)
    fall = numpy.clip((phase - period / 2) / 10e-12, 0.0, 1.0)
    return time, 0.7 * (rise - fall)


def clock_and_fb(divide, periods, delay=40e-12):
    clock = PERIOD * numpy.arange(0, divide * (periods + 1) + 1) + 50e-12
    fb = clock[::divide] + delay
    return clock, fb


# counting

def test_each_period_counts_exactly_n():
    clock, fb = clock_and_fb(13, 3)
    assert divider.cycles_per_period(clock, fb) == [13, 13, 13, 13]


def test_fb_edge_on_a_clock_edge_counts_once():
    clock, fb = clock_and_fb(16, 2, delay=0.0)
    assert divider.cycles_per_period(clock, fb) == [16, 16, 16]


def test_counts_from_waveforms():
    time, clock = square(PERIOD, 60)
    fb = numpy.zeros_like(time)
    for start in 50e-12 + PERIOD * numpy.array([0, 17, 34, 51]):
        fb[(time >= start) & (time < start + PERIOD)] = 0.7
    clock_edges = divider.crossings(time, clock, 0.35)
    fb_edges = divider.crossings(time, fb, 0.35)
    assert divider.cycles_per_period(clock_edges, fb_edges) == [17, 17, 17]


def test_one_cycle_short_is_caught():
    clock, fb = clock_and_fb(12, 3)
    fb[2:] -= PERIOD
    counts = divider.cycles_per_period(clock, fb)
    assert counts == [12, 11, 12, 12]
    assert divider.divide_errors(counts, 12, 3) == 1


def test_one_cycle_long_is_caught():
    assert divider.divide_errors([20, 21, 20], 20, 3) == 1


def test_only_the_first_periods_are_judged():
    assert divider.divide_errors([15, 15, 15, 9], 15, 3) == 0


def test_missing_periods_count_as_wrong():
    assert divider.divide_errors([18], 18, 3) == 2
    assert divider.divide_errors([], 18, 3) == 3


def test_codes_give_n():
    for divide in range(10, 21):
        main, swallow = divider.codes(divide)
        assert 2 * main + swallow == divide and swallow <= 1 and 5 <= main <= 10


def test_deck_sets_code_bits_msb_first():
    text = divider.deck("header.spice", "cells.spice", 13, 5.0, 3)
    assert "xmcounter p 0 vdda vdda 0 tc fb vdda 0 mcounter" in text
    assert "xscounter p tc vdda mc vdda 0 scounter" in text
    text = divider.deck("header.spice", "cells.spice", 20, 5.0, 3)
    assert "xmcounter p vdda 0 vdda 0 tc fb vdda 0 mcounter" in text
    assert "xscounter p tc 0 mc vdda 0 scounter" in text


def test_stop_time_covers_the_periods():
    text = divider.deck("header.spice", "cells.spice", 20, 2.5, 3)
    stop = float(text.split("tran 0.5p ")[1].split()[0])
    assert stop == pytest.approx((divider.START_CYCLES + 3 * 20 + 2) * 400e-12, rel=1e-3)


# picking the highest frequency and the worst delay

def test_highest_passing_in_either_order():
    rising = {2.5: 0, 5.0: 0, 7.0: 0, 8.0: 0, 9.0: 2}
    falling = dict(reversed(list(rising.items())))
    assert divider.highest_passing(rising) == 8.0
    assert divider.highest_passing(falling) == 8.0


def test_highest_passing_stops_at_the_first_failure():
    assert divider.highest_passing({2.5: 0, 5.0: 1, 7.0: 0}) == 2.5
    assert divider.highest_passing({7.0: 0, 5.0: 1, 2.5: 0}) == 2.5
    assert divider.highest_passing({2.5: 3, 5.0: 0}) == 0.0


def test_worst_in_either_order():
    assert divider.worst([31e-12, 47e-12, 38e-12]) == 47e-12
    assert divider.worst([47e-12, 38e-12, 31e-12]) == 47e-12


def test_chained_delay_known_answer():
    clock = 250e-12 * numpy.arange(40)
    prescaled = clock[1::2] + 13e-12
    fb = prescaled[::8] + 26e-12
    delays = divider.chained_delays(clock, prescaled, fb)
    assert delays == pytest.approx([39e-12] * len(fb), abs=1e-15)


def test_chained_delay_longer_than_a_period():
    clock = 100e-12 * numpy.arange(60)
    prescaled = clock[::3] + 70e-12
    fb = prescaled[::5] + 60e-12
    assert divider.chained_delays(clock, prescaled, fb) == pytest.approx([130e-12] * len(fb), abs=1e-15)


# garbled or missing input

def test_unsorted_edges_fail():
    with pytest.raises(MeasureError):
        divider.cycles_per_period([0.0, 2e-10, 1e-10], [0.0, 3e-10])


def test_nan_edges_fail():
    with pytest.raises(MeasureError):
        divider.cycles_per_period([0.0, numpy.nan, 2e-10], [0.0, 3e-10])


def test_text_edges_fail():
    with pytest.raises(MeasureError):
        divider.chained_delays(["a", "b"], [1e-10], [2e-10])


def test_non_integer_counts_fail():
    with pytest.raises(MeasureError):
        divider.divide_errors([13.0, 13, 13], 13, 3)
    with pytest.raises(MeasureError):
        divider.divide_errors([13, 13, 13], 13, 0)


def test_nothing_tested_fails():
    with pytest.raises(MeasureError):
        divider.highest_passing({})
    with pytest.raises(MeasureError):
        divider.highest_passing({2.5: None})


def test_empty_worst_fails():
    with pytest.raises(MeasureError):
        divider.worst([])
    with pytest.raises(MeasureError):
        divider.worst([1e-12, float("nan")])


def test_n_out_of_range_fails():
    with pytest.raises(ValueError):
        divider.codes(21)
    with pytest.raises(ValueError):
        divider.codes(9)


# time steps and the code-change deck

def test_long_periods_take_a_longer_step_first():
    steps = divider.max_steps(1.4)
    assert steps[0] == ("14p", 1e-16)
    assert [step for step, _ in steps[1:]] == ["3p", "1p"]
    assert divider.max_steps(0.5)[0][0] == "20p"
    assert divider.max_steps(7.0) == [("3p", None), ("1p", None)]


def test_deck_tightens_the_charge_tolerance_only_when_asked():
    assert "chgtol" not in divider.deck("header.spice", "cells.spice", 13, 5.0, 2)
    assert ".option method=trap chgtol=1e-16" in divider.deck("header.spice", "cells.spice", 13, 1.4, 2, "14p",
                                                               1e-16)


def test_code_levels_msb_first_then_s():
    assert divider.code_levels(15) == [0, 1, 1, 1, 1]
    assert divider.code_levels(16) == [1, 0, 0, 0, 0]


def test_change_deck_switches_every_code_at_the_given_time():
    text = divider.change_deck("header.spice", "cells.spice", 15, [(6e-9, 16)], 4.0, 20e-9)
    assert "vcode_m3 code_m3 0 pwl(0 {0*vdd} 6.000000e-09 {0*vdd} 6.025000e-09 {1*vdd})" in text
    assert "vcode_s code_s 0 pwl(0 {1*vdd} 6.000000e-09 {1*vdd} 6.025000e-09 {0*vdd})" in text
    assert "xmcounter p m3 m2 m1 m0 tc fb vdda 0 mcounter" in text
    assert "xscounter p tc s mc vdda 0 scounter" in text
    assert "rcode_m0 code_m0 code_m0_r {200*rspread}" in text
    assert "wrdata waves.txt v(clk) v(p) v(fb) i(vchain) v(m3) v(m2) v(m1) v(m0) v(s)" in text


def test_change_deck_switches_back_and_holds_without_switches():
    text = divider.change_deck("header.spice", "cells.spice", 15, [(6e-9, 16), (14e-9, 15)], 4.0, 30e-9)
    assert ("vcode_m0 code_m0 0 pwl(0 {1*vdd} 6.000000e-09 {1*vdd} 6.025000e-09 {0*vdd} 1.400000e-08 {0*vdd}"
            " 1.402500e-08 {1*vdd})") in text
    text = divider.change_deck("header.spice", "cells.spice", 16, [], 4.0, 20e-9)
    assert "vcode_m3 code_m3 0 pwl(0 {1*vdd})" in text
    assert "vcode_s code_s 0 pwl(0 {0*vdd})" in text


# stepped runs

def test_step_schedule_switches_in_the_middle_of_each_last_period():
    switches, stop = divider.step_schedule(10.0, (10, 11, 12), periods=2, first_fb=1.0)
    assert [divide for _, divide in switches] == [11, 12]
    assert [at for at, _ in switches] == pytest.approx([1.6e-9, 3.75e-9])
    assert stop == pytest.approx((divider.START_CYCLES + 2 * 33 + 2) * 100e-12)


def test_stepped_deck_drives_the_codes_from_sources():
    switches, stop = divider.step_schedule(10.0, (10, 11, 12))
    text = divider.stepped_deck("header.spice", "cells.spice", [10, 11, 12], 10.0, switches, stop)
    at1, at2 = (f"{at:.6e}" for at, _ in switches)
    assert f"vcode_s s 0 pwl(0 {{0*vdd}} {at1} {{0*vdd}}" in text
    assert f"vcode_m1 m1 0 pwl(0 {{0*vdd}} {at2} {{0*vdd}}" in text
    assert "vcode_m3 m3 0 pwl(0 {0*vdd})" in text
    assert "xmcounter p m3 m2 m1 m0 tc fb vdda 0 mcounter" in text
    assert "Ncode" not in text


def stepped_edges(divides, counted, first=1.0, periods=2, period=100e-12):
    """Clock edges, and fb edges of a chain whose judged periods count counted[i] for divides[i]."""
    clock = period * (numpy.arange(sum(counted) * periods + 20) + 0.5)
    fb = [first * period]
    for count in counted:
        for _ in range(periods):
            fb.append(fb[-1] + count * period)
    return clock, numpy.array(fb)


def test_stepped_counts_every_n_and_the_switches_placed():
    divides = list(range(10, 21))
    switches, _ = divider.step_schedule(10.0, divides)
    clock, fb = stepped_edges(divides, divides)
    assert divider.stepped_counts(clock, fb, divides, switches, 100e-12) == (divides, True)


def test_stepped_counts_catch_a_short_count():
    divides = [10, 11, 12]
    switches, _ = divider.step_schedule(10.0, divides)
    clock, fb = stepped_edges(divides, [10, 10, 12])
    counts, placed = divider.stepped_counts(clock, fb, divides, switches, 100e-12)
    assert counts == [10, 10, 12] and placed


def test_stepped_counts_flag_a_switch_near_a_reload():
    divides = [10, 11, 12]
    switches, _ = divider.step_schedule(10.0, divides)
    clock, fb = stepped_edges(divides, divides, first=5.0)
    assert divider.stepped_counts(clock, fb, divides, switches, 100e-12)[1] is False
    clock, fb = stepped_edges(divides, divides, first=2.5)
    assert divider.stepped_counts(clock, fb, divides, switches, 100e-12) == (divides, True)


def test_stepped_counts_missing_periods():
    divides = [10, 11, 12]
    switches, _ = divider.step_schedule(10.0, divides)
    clock, fb = stepped_edges(divides, divides)
    counts, placed = divider.stepped_counts(clock, fb[:-1], divides, switches, 100e-12)
    assert counts == [10, 11, -1] and placed
    counts, placed = divider.stepped_counts(clock, fb[:3], divides, switches, 100e-12)
    assert counts == [10, -1, -1] and not placed
    with pytest.raises(divider.MeasureError):
        divider.stepped_counts(clock, fb, divides, switches[:1], 100e-12)


# operating point retries

class Texts(list):
    """The deck texts of scripted runs, with the thermal_recovery flag of each in recoveries."""


def scripted_runs(monkeypatch, outcomes):
    texts, recoveries = Texts(), []

    def run(text, folder, name, thermal_recovery=False):
        texts.append(text)
        recoveries.append(thermal_recovery)
        if outcomes[len(texts) - 1]:
            raise divider.spicerun.SimulationError(outcomes[len(texts) - 1])
        return "log", 1.0

    monkeypatch.setattr(divider.spicerun, "run", run)
    texts.recoveries = recoveries
    return texts


def build(step, tolerance):
    return f"* deck at {step}\n.option rshunt=1e9 noopiter\n.end\n"


def test_singular_matrix_reruns_once_with_spice3_gmin_stepping(monkeypatch, tmp_path):
    texts = scripted_runs(monkeypatch, ["Warning: singular matrix:  check nodes n.xmcounter.n77#t and vchain", None])
    assert divider._run_steps({"ghz": 5.0}, build, tmp_path, "divider", "N=11") == 1.0
    assert [("gminsteps=20" in text) for text in texts] == [False, True]
    # both runs pass thermal-node singular matrices that gmin or source stepping recovers from (spicerun's rule)
    assert texts.recoveries == [True, True]


def test_second_singular_matrix_fails(monkeypatch, tmp_path):
    scripted_runs(monkeypatch, ["singular matrix a", "singular matrix b"])
    with pytest.raises(divider.spicerun.SimulationError, match="matrix b"):
        divider._run_steps({"ghz": 5.0}, build, tmp_path, "divider", "N=11")


def test_time_step_fallback_keeps_the_gmin_change(monkeypatch, tmp_path):
    texts = scripted_runs(monkeypatch, ["singular matrix", "timestep too small", None])
    divider._run_steps({"ghz": 5.0}, build, tmp_path, "divider", "N=11")
    steps = divider.max_steps(5.0)
    assert [("gminsteps=20" in text, f"at {steps[0][0]}" in text) for text in texts] == [
        (False, True), (True, True), (True, False)]


def test_other_errors_are_not_retried(monkeypatch, tmp_path):
    texts = scripted_runs(monkeypatch, ["Error: unknown subckt", None])
    with pytest.raises(divider.spicerun.SimulationError):
        divider._run_steps({"ghz": 5.0}, build, tmp_path, "divider", "N=11")
    assert len(texts) == 1
