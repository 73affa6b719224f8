import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
from blocks import MeasureError  # noqa: E402

VDD = 0.7


# oscillator

def test_vco_points_cover_the_range_and_the_taps():
    points = blocks.vco_points(VDD)
    assert points == sorted(points)
    assert points[0] == pytest.approx(0.17) and points[-1] == pytest.approx(0.53)
    for tap in (0.28, 0.35, 0.42):
        assert any(abs(point - tap) < 1e-9 for point in points)


def test_chains_hold_every_band_once_ascending():
    chains = blocks.vco_chains()
    assert sorted(band for chain in chains for band in chain) == list(range(16))
    assert all(chain == sorted(chain) for chain in chains)


def rows(bands=range(16), points=3):
    return {band: [1e9 * 1.12 ** band * (1 + 0.1 * index) for index in range(points)] for band in bands}


def test_table_merges_chains_in_band_order():
    table = blocks.vco_table([rows(range(0, 16, 2)), rows(range(1, 16, 2))], [0.2, 0.3, 0.4])
    assert len(table) == 16
    assert table[5][1] == pytest.approx(1e9 * 1.12 ** 5 * 1.1)


def test_table_missing_band_fails():
    with pytest.raises(MeasureError, match="bands \\[7\\]"):
        blocks.vco_table([rows([band for band in range(16) if band != 7])], [0.2, 0.3, 0.4])


def test_table_falling_or_garbled_band_fails():
    falling = rows()
    falling[3] = falling[3][::-1]
    with pytest.raises(MeasureError):
        blocks.vco_table([falling], [0.2, 0.3, 0.4])
    garbled = rows()
    garbled[9][1] = math.nan
    with pytest.raises(MeasureError):
        blocks.vco_table([garbled], [0.2, 0.3, 0.4])
    short = rows()
    short[0] = short[0][:2]
    with pytest.raises(MeasureError):
        blocks.vco_table([short], [0.2, 0.3, 0.4])


def test_local_gain_is_the_slope_around_the_point():
    vctrls = [0.2, 0.3, 0.4, 0.5]
    row = [1.0e9, 1.2e9, 1.3e9, 1.35e9]
    assert blocks.local_gain(vctrls, row, 0.25) == pytest.approx(2e9)
    assert blocks.local_gain(vctrls, row, 0.45) == pytest.approx(0.5e9)
    assert blocks.local_gain(vctrls, row, 0.2) == pytest.approx(2e9)
    assert blocks.local_gain(vctrls, row, 0.3) == pytest.approx(1.5e9)
    assert blocks.local_gain(vctrls, row, 0.4) == pytest.approx(0.75e9)
    with pytest.raises(MeasureError):
        blocks.local_gain(vctrls, row, 0.6)


def test_slowest_input_rounds_band_0_down():
    assert blocks.slowest_input([[1.456e9, 1.6e9], [2e9, 3e9]]) == pytest.approx(1.4e9)
    assert blocks.slowest_input([[1.6e9, 1.456e9]]) == pytest.approx(1.4e9)
    assert blocks.slowest_input([[1.0e9, 1.2e9]]) == pytest.approx(1.0e9)


def test_slowest_input_garbled_fails():
    with pytest.raises(MeasureError):
        blocks.slowest_input([[math.nan, 1.6e9]])
    with pytest.raises(MeasureError):
        blocks.slowest_input([["1.4e9"]])


# pump

def test_code_table_adds_the_bits():
    bits = {1: 6e-6, 2: 12e-6, 4: 24e-6, 8: 48e-6, 16: 96e-6}
    table = blocks.code_table(bits)
    assert len(table) == 32 and table[0] == 0.0
    assert table[17] == pytest.approx(102e-6)
    assert table[31] == pytest.approx(186e-6)
    assert table[10] == pytest.approx(60e-6)


def test_code_table_missing_or_reversed_bit_fails():
    with pytest.raises(MeasureError):
        blocks.code_table({1: 6e-6, 2: 12e-6, 4: 24e-6, 8: 48e-6})
    with pytest.raises(MeasureError):
        blocks.code_table({1: 6e-6, 2: -12e-6, 4: 24e-6, 8: 48e-6, 16: 96e-6})
    with pytest.raises(MeasureError):
        blocks.code_table({1: 6e-6, 2: math.nan, 4: 24e-6, 8: 48e-6, 16: 96e-6})


PUMP_ENV = {"corner": "tt", "vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}


def test_held_deck_steps_one_copy_at_mid_supply_and_prints_every_case():
    text, names = blocks.held_deck(PUMP_ENV)
    assert len(names) == 12 and "iu16" in names and "id31" in names
    ammeters = [line for line in text.splitlines() if line.startswith("vm")]
    assert ammeters == ["vmh vheld vch 0"]
    assert len([line for line in text.splitlines() if line.startswith("xcp")]) == 1
    assert "vheld vheld 0 {vdd/2}" in text and "vsweep" not in text
    assert text.count("\nop\n") == 12
    for name in names:
        assert f"\nlet {name} = i(vmh)\nprint {name}\n" in text
    assert "tran" not in text


def test_held_deck_sets_each_case_before_its_operating_point():
    text, names = blocks.held_deck(PUMP_ENV)
    levels, cases = {}, {}
    for line in text.splitlines():
        if line.startswith("alter "):
            levels[line.split()[1]] = float(line.split("=")[1])
        elif line.startswith("let "):
            cases[line.split()[1]] = dict(levels)
    assert cases["iu4"] == {"vch_4": 0.0, "vch_3": 0.0, "vch_2": VDD, "vch_1": 0.0, "vch_0": 0.0, "vuph": VDD,
                            "vupbh": 0.0, "vdnh": 0.0, "vdnbh": VDD}
    assert cases["id31"] == {"vch_4": VDD, "vch_3": VDD, "vch_2": VDD, "vch_1": VDD, "vch_0": VDD, "vuph": 0.0,
                             "vupbh": VDD, "vdnh": VDD, "vdnbh": 0.0}


def test_ramp_deck_holds_only_the_compliance_code():
    text, saves = blocks.ramp_deck(PUMP_ENV)
    assert saves == ["v(vsweep)", "i(vmu17r)", "i(vmd17r)"]
    assert len([line for line in text.splitlines() if line.startswith("xcp")]) == 2
    assert "pwl(0 0 2e-07 0 4.2e-06 0.7)" in text


def test_printed_values_are_read_by_name():
    log = "Circuit\ni(vmu1h) = -5.114286978e-06\n i(vmd1h) = 4.9488e-06 \n"
    assert blocks.printed(log, ["i(vmd1h)", "i(vmu1h)"]) == {"i(vmd1h)": 4.9488e-06, "i(vmu1h)": -5.114286978e-06}


def test_printed_missing_doubled_or_garbled_value_fails():
    with pytest.raises(MeasureError, match="0 times"):
        blocks.printed("i(vmu1h) = 1e-6\n", ["i(vmu2h)"])
    with pytest.raises(MeasureError, match="2 times"):
        blocks.printed("i(vmu1h) = 1e-6\ni(vmu1h) = 2e-6\n", ["i(vmu1h)"])
    with pytest.raises(MeasureError):
        blocks.printed("i(vmu1h) = nan\n", ["i(vmu1h)"])
    with pytest.raises(MeasureError):
        blocks.printed("i(vmu1h) = 1e-6,\n", ["i(vmu1h)"])


def test_compliance_is_relative_to_mid_supply():
    vctrl = numpy.linspace(0, VDD, 71)
    current = 100e-6 * numpy.minimum(vctrl / 0.1, 1.0)
    curve = blocks.compliance_curve(vctrl, current, [0.0, 0.05, 0.35, 0.7], VDD)
    assert curve == pytest.approx([0.0, 0.5, 1.0, 1.0])


def test_compliance_bad_input_fails():
    vctrl = numpy.linspace(0, VDD, 11)
    with pytest.raises(MeasureError):
        blocks.compliance_curve(vctrl[::-1], numpy.ones(11), [0.35], VDD)
    with pytest.raises(MeasureError):
        blocks.compliance_curve(vctrl, numpy.ones(10), [0.35], VDD)
    with pytest.raises(MeasureError):
        blocks.compliance_curve(vctrl, numpy.ones(11), [0.8], VDD)
    with pytest.raises(MeasureError):
        blocks.compliance_curve(vctrl, numpy.zeros(11), [0.35], VDD)


def pulse_train(time, starts, width, edge=5e-12):
    wave = numpy.zeros_like(time)
    for start in starts:
        wave += numpy.clip((time - start) / edge, 0, 1) - numpy.clip((time - start - width) / edge, 0, 1)
    return VDD * wave


def test_reset_width_is_the_overlap():
    time = numpy.arange(0, 12e-9, 1e-12)
    starts = 1e-9 + 4e-9 * numpy.arange(3)
    up = pulse_train(time, starts, 90e-12)
    dn = pulse_train(time, starts + 20e-12, 70e-12)
    widths = blocks.both_on(time, up, dn, VDD / 2, 0.5e-9, 12e-9)
    assert blocks.reset_width(widths, 3) == pytest.approx(70e-12, abs=1e-12)
    widths = blocks.both_on(time, dn, up, VDD / 2, 0.5e-9, 12e-9)
    assert blocks.reset_width(widths, 3) == pytest.approx(70e-12, abs=1e-12)


def test_reset_count_or_garbled_wave_fails():
    time = numpy.arange(0, 12e-9, 1e-12)
    up = pulse_train(time, [1e-9, 5e-9], 90e-12)
    with pytest.raises(MeasureError):
        blocks.reset_width(blocks.both_on(time, up, up, VDD / 2, 0, 12e-9), 3)
    with pytest.raises(MeasureError):
        blocks.both_on(time, up[:-1], up, VDD / 2, 0, 12e-9)
    with pytest.raises(MeasureError):
        blocks.reset_width([70e-12, math.nan], 2)


def test_thevenin_known_answer():
    voltage, resistance = blocks.thevenin(0.35, 0.35 + 13.5e-3, 0.35 - 13.5e-3, 1e-6)
    assert voltage == pytest.approx(0.35) and resistance == pytest.approx(13.5e3)


def test_thevenin_swapped_currents_fail():
    with pytest.raises(MeasureError):
        blocks.thevenin(0.35, 0.35 - 13.5e-3, 0.35 + 13.5e-3, 1e-6)
    with pytest.raises(MeasureError):
        blocks.thevenin(0.35, None, 0.34)


def test_worst_resistance_either_order():
    assert blocks.worst_resistance([12e3, 14e3, 13e3]) == 14e3
    assert blocks.worst_resistance([14e3, 13e3, 12e3]) == 14e3
    with pytest.raises(MeasureError):
        blocks.worst_resistance([])


# filter

LPF = """** sch_path: lpf.sch
.subckt lpf vctrl vss
*.PININFO vctrl:B vss:B
R1 vctrl mid {4k*rspread} m=1
C1 mid vss {20p*cspread} m=1
C2 vctrl vss {0.5p*cspread} m=1
C3 mid vss {cwire} m=1
.ends
"""


def test_filter_values_at_the_corner_spread():
    env = {"rspread": 1.2, "cspread": 0.8, "cwire": 0.15e-15}
    values = blocks.filter_values("* other\n" + LPF, env)
    assert values["r1_ohm"] == pytest.approx(4.8e3)
    assert values["c1_f"] == pytest.approx(16e-12)
    assert values["c2_f"] == pytest.approx(0.4e-12 + 11 * 0.15e-15)


def test_filter_missing_or_wrong_spread_fails():
    env = {"rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15}
    with pytest.raises(MeasureError):
        blocks.filter_values("* no filter here\n", env)
    with pytest.raises(MeasureError):
        blocks.filter_values(LPF.replace("{4k*rspread}", "{4k*cspread}"), env)
    with pytest.raises(MeasureError):
        blocks.filter_values(LPF.replace("C2 vctrl vss {0.5p*cspread} m=1\n", ""), env)


# divider

def edges(divide, periods, period=100e-12, shift=None):
    clock = period * numpy.arange(divide * (periods + 1) + 3) + 10e-12
    fb = list(clock[2::divide][:periods + 1] + 30e-12)
    if shift is not None:
        fb[shift:] = [edge - period for edge in fb[shift:]]
    return clock, numpy.array(fb)


def test_period_count_right():
    clock, fb = edges(13, 2)
    assert blocks.period_count(clock, fb, 13) == 13


def test_period_count_gives_the_first_wrong_value():
    clock, fb = edges(13, 2, shift=1)
    assert blocks.period_count(clock, fb, 13) == 12
    clock, fb = edges(13, 2, shift=2)
    assert blocks.period_count(clock, fb, 13) == 12


def test_period_count_without_fb_edges():
    clock, fb = edges(13, 2)
    assert blocks.period_count(clock, [], 13) == -1
    assert blocks.period_count(clock, fb[:1], 13) == -1
    assert blocks.period_count(clock, fb[:2], 13) == -1


def test_highest_divided():
    tested = [1.4e9, 7e9, 11e9]
    good = {str(n): [n, n, n] for n in range(10, 21)}
    assert blocks.highest_divided(tested, good) == 11e9
    bad = dict(good, **{"17": [17, 17, 16]})
    assert blocks.highest_divided(tested, bad) == 7e9
    bad = dict(good, **{"11": [11, 10, 11]})
    assert blocks.highest_divided(tested, bad) == 1.4e9

    # an N wrong at every input miscounts; it is no speed limit for the others
    odd_wrong = dict(good, **{str(n): [n - 1] * 3 for n in range(11, 21, 2)})
    assert blocks.highest_divided(tested, odd_wrong) == 11e9
    odd_wrong["12"] = [12, 12, 13]
    assert blocks.highest_divided(tested, odd_wrong) == 7e9
    bad = dict(good, **{"20": [-1, 20, 20]})
    assert blocks.highest_divided(tested, bad) == 11e9
    assert blocks.highest_divided(tested, {str(n): [-1, n, n] for n in range(10, 21)}) == 0.0


def test_highest_divided_bad_input_fails():
    good = {str(n): [n, n] for n in range(10, 21)}
    with pytest.raises(MeasureError):
        blocks.highest_divided([7e9, 1.4e9], good)
    with pytest.raises(MeasureError):
        blocks.highest_divided([1.4e9, 7e9, 11e9], good)
    with pytest.raises(MeasureError):
        blocks.highest_divided([1.4e9, 7e9], {})


def test_miscounts_lists_every_wrong_case():
    tested = [1.4e9, 7e9]
    counts = {"11": [10, 10], "12": [12, 12], "10": [10, -1]}
    assert blocks.miscounts(tested, counts) == [(10, 7e9, -1), (11, 1.4e9, 10), (11, 7e9, 10)]


def change_edges(old, new, cycles_before=2, cycles_after=2, period=250e-12):
    clock = period * numpy.arange(old * (cycles_before + 1) + new * (cycles_after + 1) + 10)
    fb = [clock[3] + 20e-12]
    for _ in range(cycles_before):
        fb.append(fb[-1] + old * period)
    for _ in range(cycles_after):
        fb.append(fb[-1] + new * period)
    return clock, numpy.array(fb)


def test_change_counts_old_then_new():
    clock, fb = change_edges(15, 16)
    at = fb[1] + 2e-9
    assert blocks.change_counts(clock, fb, at, 15, 16) == (0, [15, 15], [16, 16])


def test_change_counts_catch_a_late_or_early_load():
    clock, fb = change_edges(15, 16, cycles_before=3, cycles_after=1)
    errors, before, after = blocks.change_counts(clock, fb, fb[1] + 2e-9, 15, 16)
    assert before == [15, 15] and after == [15, 16] and errors == 1
    clock, fb = change_edges(16, 15, cycles_before=1, cycles_after=3)
    errors, before, after = blocks.change_counts(clock, fb, fb[1] + 2e-9, 16, 15)
    assert before == [16, 15] and errors == 1


def test_change_counts_missing_periods_are_errors():
    clock, fb = change_edges(15, 16)
    errors, _, after = blocks.change_counts(clock, fb[:4], fb[1] + 2e-9, 15, 16)
    assert after == [16] and errors == 1
    errors, _, _ = blocks.change_counts(clock, fb[:1], fb[0] + 2e-9, 15, 16)
    assert errors == 4


def chained_edges(codes, periods=2, period=250e-12):
    """Clock and fb edges of a chain that counts each code of codes for periods periods."""
    total = sum(codes) * periods
    clock = period * numpy.arange(total + 10) + 10e-12
    fb = [clock[2] + 20e-12]
    for code in codes:
        for _ in range(periods):
            fb.append(fb[-1] + code * period)
    return clock, numpy.array(fb)


def test_change_counts_take_only_the_periods_between_changes():
    clock, fb = chained_edges([15, 16, 15])
    first, second = fb[1] + 2e-9, fb[3] + 2e-9
    assert blocks.change_counts(clock, fb, first, 15, 16, until=second) == (0, [15, 15], [16, 16])
    assert blocks.change_counts(clock, fb, second, 16, 15, since=first) == (0, [16, 16], [15, 15])
    errors, before, _ = blocks.change_counts(clock, fb, second, 16, 15)
    assert before == [15, 15, 16, 16] and errors == 2


def test_change_switches_follow_the_fb_edges_of_right_counts():
    clock, fb = chained_edges([15, 16, 15])
    switches = blocks.change_switches(fb[1] + 2e-9, [15, 16, 15], 250e-12)
    assert switches == pytest.approx([fb[1] + 2e-9, fb[3] + 2e-9], abs=1e-15)
    switches = blocks.change_switches(1e-9, [16, 15, 16, 17], 250e-12)
    assert switches == pytest.approx([1e-9, 1e-9 + 31 * 250e-12, 1e-9 + 62 * 250e-12], abs=1e-15)


def test_change_sequence_follows_the_chain():
    assert blocks.change_sequence(((15, 16), (16, 15))) == [15, 16, 15]
    assert blocks.change_sequence(((16, 15), (15, 16))) == [16, 15, 16]
    with pytest.raises(MeasureError):
        blocks.change_sequence(((15, 16), (15, 16)))


def test_change_time_after_the_chosen_fb_edge():
    assert blocks.change_time([0.5e-9, 4.25e-9, 8e-9]) == pytest.approx(6.25e-9)
    with pytest.raises(MeasureError):
        blocks.change_time([0.5e-9])


def test_launch_delay_takes_the_latest_net():
    time = numpy.arange(0, 3e-9, 1e-12)
    first = VDD * numpy.clip((time - 2.01e-9) / 10e-12, 0, 1)
    second = VDD * (1 - numpy.clip((time - 2.03e-9) / 10e-12, 0, 1))
    delay = blocks.launch_delay(time, {"m3": first, "s": second}, VDD / 2, 2e-9)
    assert delay == pytest.approx(35e-12, abs=1e-12)
    delay = blocks.launch_delay(time, {"s": second, "m3": first}, VDD / 2, 2e-9)
    assert delay == pytest.approx(35e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        blocks.launch_delay(time, {"m3": numpy.zeros_like(time)}, VDD / 2, 2e-9)


def test_launch_delay_stops_at_the_next_change():
    time = numpy.arange(0, 3e-9, 1e-12)
    first = VDD * numpy.clip((time - 1.02e-9) / 10e-12, 0, 1)
    second = VDD * (1 - numpy.clip((time - 2.03e-9) / 10e-12, 0, 1))
    assert blocks.launch_delay(time, {"m3": first, "s": second}, VDD / 2, 1e-9, 2e-9) == pytest.approx(25e-12,
                                                                                                        abs=1e-12)
    assert blocks.launch_delay(time, {"m3": first, "s": second}, VDD / 2, 2e-9) == pytest.approx(35e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        blocks.launch_delay(time, {"s": second}, VDD / 2, 1e-9, 2e-9)


# the parameter file

def complete():
    return {part: {"value": 1.0} for part in blocks.PARTS} | {"corner": "tt"}


def test_writer_writes_complete_parameters(tmp_path):
    blocks.write_params(complete(), tmp_path / "params.json")
    assert json.loads((tmp_path / "params.json").read_text())["vco"] == {"value": 1.0}


def test_writer_refuses_a_missing_part(tmp_path):
    params = complete()
    del params["code_change"]
    with pytest.raises(MeasureError, match="code_change"):
        blocks.write_params(params, tmp_path / "params.json")
    assert not (tmp_path / "params.json").exists()


def test_writer_refuses_nan_or_none(tmp_path):
    params = complete()
    params["pump"] = {"code_up_a": [0.0, math.nan]}
    with pytest.raises(MeasureError, match="code_up_a"):
        blocks.write_params(params, tmp_path / "params.json")
    params = complete()
    params["vforce"] = {"r_ohm": None}
    with pytest.raises(MeasureError):
        blocks.write_params(params, tmp_path / "params.json")
    params = complete()
    params["divider"] = {"fmax_hz": numpy.float64("inf")}
    with pytest.raises(MeasureError):
        blocks.write_params(params, tmp_path / "params.json")


def test_stamp_comes_first_and_names_the_commit():
    params = blocks.stamped(complete(), "abc1234+changes")
    assert list(params)[0] == "generated_by"
    assert params["generated_by"] == "scripts/blocks.py at commit abc1234+changes (schematic, corner tt)"
    with pytest.raises(MeasureError):
        blocks.stamped(complete(), "")


def test_publish_stamps_the_copy(tmp_path):
    blocks.write_params(complete(), tmp_path / "params.json")
    blocks.publish(tmp_path / "params.json", tmp_path / "model" / "tt.json", commit="abc1234")
    written = json.loads((tmp_path / "model" / "tt.json").read_text())
    assert list(written)[0] == "generated_by" and "abc1234" in written["generated_by"]


def test_corner_needs_the_passive_parameters(monkeypatch, tmp_path):
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "h.spice"), ("NETLIST", "n.spice"),
                        ("CORNER", "tt"), ("VDD", "0.7"), ("RSPREAD", "1.0"), ("CSPREAD", "1.0"),
                        ("CWIRE", "1.5e-16"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    env = blocks.corner_environment()
    assert env["cwire"] == pytest.approx(1.5e-16) and env["temp"] == 25
    monkeypatch.delenv("SIGNOFF_CSPREAD")
    with pytest.raises(blocks.spicerun.SimulationError, match="SIGNOFF_CSPREAD"):
        blocks.corner_environment()


# assembly, with the runs replaced

def fake_runs(monkeypatch, stepped):
    """Every run of measure_all replaced: stepped maps an input to its stepped run's result, and the single runs
    count N - 1 for N = 11 at 11 GHz. Returns the single runs asked for."""
    points = len(blocks.vco_points(VDD))
    single = []

    def divide(env, folder, divide, frequency):
        single.append((divide, frequency))
        return divide - (frequency > 10e9 and divide == 11), 1.0

    monkeypatch.setattr(blocks, "run_vco_chain",
                        lambda env, bands, vctrls, folder: (rows(bands, points), 10.0))
    monkeypatch.setattr(blocks, "run_pump", lambda env, folder: ({"code_up_a": [0.0] * 32}, 1.0))
    monkeypatch.setattr(blocks, "run_reset", lambda env, folder: ({"reset_s": 75e-12}, 1.0))
    monkeypatch.setattr(blocks, "run_vforce", lambda env, folder: ({"r_ohm": 13e3}, 1.0))
    monkeypatch.setattr(blocks, "run_stepped", lambda env, folder, frequency: stepped(frequency) + (2.0,))
    monkeypatch.setattr(blocks, "run_divide", divide)
    monkeypatch.setattr(blocks, "run_changes",
                        lambda env, folder: ({f"{old}_to_{new}": {"errors": 0, "counts_before": [old],
                                                                  "counts_after": [new]}
                                              for old, new in blocks.CHANGES}, 1.0))
    monkeypatch.setattr(blocks, "run_outbuf", lambda env, folder: ({"duty_pct": 50.0}, 1.0))
    monkeypatch.setattr(blocks, "run_preset", lambda env, folder: ({"r_ohm": 400.0}, 2.0))
    monkeypatch.setattr(blocks, "run_drift", lambda env, folder: ({"temps_c": [-40.0, 25.0, 125.0]}, 4.0))
    monkeypatch.setattr(blocks, "run_vwin", lambda env, folder: (dict(WINDOW), 3.0))
    return single


WINDOW = {"hi_v": 0.5069, "lo_v": 0.1927, "hi_ratio": 0.5069 / VDD, "lo_ratio": 0.1927 / VDD, "decision_s": 76e-12,
          "kickback_c": 7e-20}


def measure_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF)
    return {"corner": "tt", "vdd": VDD, "temp": 25.0, "rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15,
            "netlist": netlist, "header": tmp_path / "header.spice", "dir": tmp_path}


def test_measure_all_assembles_every_part(monkeypatch, tmp_path):
    right = {divide: divide for divide in blocks.DIVIDES}
    single = fake_runs(monkeypatch, lambda frequency: (right if frequency < 10e9 else {**right, 11: 10}, True))
    params = blocks.measure_all(measure_env(tmp_path), tmp_path / "run", workers=2)
    assert params["divider"]["tested_hz"] == [1.0e9, 7e9, 11e9]
    assert params["divider"]["counts"]["11"] == [11, 11, 10]
    assert params["divider"]["counts"]["12"] == [12, 12, 12]
    assert params["divider"]["fmax_hz"] == 7e9
    assert sorted(single) == [(divide, 11e9) for divide in blocks.DIVIDES]
    assert params["pump"]["reset_s"] == 75e-12
    assert params["code_change"]["errors"] == 0
    assert params["drift"]["temps_c"] == [-40.0, 25.0, 125.0]
    assert params["cpu_s"]["drift"] == pytest.approx(4.0)
    assert params["preset"]["r_ohm"] == 400.0
    assert params["cpu_s"]["preset"] == pytest.approx(2.0)
    assert params["vwin"] == WINDOW
    assert params["cpu_s"]["vwin"] == pytest.approx(3.0)
    assert params["cpu_s"]["vco"] == pytest.approx(30.0)
    assert params["cpu_s"]["divider"] == pytest.approx(3 * 2.0 + 11 * 1.0)
    assert json.loads((tmp_path / "run" / "params.json").read_text())["corner"] == "tt"
    assert (tmp_path / "run" / "cells_merged.spice").read_text().startswith(blocks.netlists.MERGED_MARK)


def test_measure_all_runs_each_n_alone_after_a_misplaced_switch(monkeypatch, tmp_path):
    right = {divide: divide for divide in blocks.DIVIDES}
    single = fake_runs(monkeypatch, lambda frequency: (right, frequency != 7e9))
    params = blocks.measure_all(measure_env(tmp_path), tmp_path / "run", workers=2)
    assert sorted(single) == [(divide, 7e9) for divide in blocks.DIVIDES]
    assert params["divider"]["counts"]["11"] == [11, 11, 11]


def test_measure_all_fails_with_the_window_run(monkeypatch, tmp_path):
    right = {divide: divide for divide in blocks.DIVIDES}
    fake_runs(monkeypatch, lambda frequency: (right, True))

    def broken(env, folder):
        raise MeasureError("the output changed 0 times over the pass, not once")

    monkeypatch.setattr(blocks, "run_vwin", broken)
    with pytest.raises(MeasureError, match="changed 0 times"):
        blocks.measure_all(measure_env(tmp_path), tmp_path / "run", workers=2)
    assert not (tmp_path / "run" / "params.json").exists()


def test_run_vwin_gives_the_nominal_parameters_and_cpu(monkeypatch, tmp_path):
    seen = []

    def nominal(env, folder):
        seen.append(folder)
        return dict(WINDOW), {"trips": {}}, 31.5

    monkeypatch.setattr(blocks.vwin_bench, "nominal", nominal)
    assert blocks.run_vwin({"corner": "tt"}, tmp_path / "vwin") == (WINDOW, 31.5)
    assert seen == [tmp_path / "vwin"]
