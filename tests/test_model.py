import copy
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


@pytest.fixture
def params():
    return model.load_params(SYNTHETIC)


# relock from a per-cycle record

def record(settle_cycle, cycles=500, target=4.25e9, start_cycle=100):
    """Frequency off by 2% until settle_cycle after the write, then within 0.05%."""
    times = numpy.arange(cycles) * model.PERIOD
    freqs = numpy.full(cycles, 4.0e9)
    freqs[start_cycle:start_cycle + settle_cycle] = target * 1.02
    freqs[start_cycle + settle_cycle:] = target * (1 + 5e-4)
    return times, freqs, start_cycle * model.PERIOD


def test_relock_time_known_answer():
    times, freqs, start = record(50)
    seconds, settled = model.relock_time(times, freqs, 4.25e9, start, 1.5e-6)
    assert settled
    assert seconds == pytest.approx(50 * model.PERIOD)


def test_relock_time_counts_the_last_excursion():
    times, freqs, start = record(50)
    freqs[100 + 120] = 4.25e9 * 0.998
    seconds, settled = model.relock_time(times, freqs, 4.25e9, start, 1.5e-6)
    assert settled
    assert seconds == pytest.approx(121 * model.PERIOD)


def test_relock_time_never_settling_gives_the_window():
    times, freqs, start = record(1000, cycles=600)
    seconds, settled = model.relock_time(times, freqs, 4.25e9, start, 1.6e-6)
    assert not settled
    assert seconds == 1.6e-6


def test_relock_time_settling_at_the_window_end_is_not_settled():
    times, freqs, start = record(396, cycles=600)
    seconds, settled = model.relock_time(times, freqs, 4.25e9, start, 1.6e-6)
    assert not settled
    assert seconds == 1.6e-6


def test_relock_time_needs_the_whole_window():
    times, freqs, start = record(50, cycles=200)
    with pytest.raises(model.ModelError):
        model.relock_time(times, freqs, 4.25e9, start, 1.6e-6)


# open loop

def pure_r(params, c1=20e-12):
    flat = copy.deepcopy(params)
    flat["filter"]["c2_f"] = 0.0
    flat["filter"]["c1_f"] = c1
    return flat


def test_open_loop_pure_r_known_answer(params):
    flat = pure_r(params)
    band, code, vctrl, n = 9, 17, 0.3125, 16
    fc, pm = model.open_loop(flat, band, code, vctrl, n, delay_s=0.0)

    # hand computation: Icp Kvco |R1 + 1/(j w C1)| / (N w) = 1
    icp = 0.5 * (17 * 6.08e-6 + 17 * 6.08e-6 * 0.95)
    kvco = (flat["vco"]["freq_hz"][9][13] - flat["vco"]["freq_hz"][9][12]) / 0.025
    r1, c1 = 4000.0, 20e-12
    a = n / (icp * kvco)
    omega = math.sqrt((r1 ** 2 + math.sqrt(r1 ** 4 + 4 * a ** 2 / c1 ** 2)) / (2 * a ** 2))
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(90 - math.degrees(math.atan(1 / (omega * r1 * c1))), abs=1e-4)


def test_open_loop_large_c1_is_icp_r1_kvco(params):
    flat = pure_r(params, c1=1.0)
    fc, pm = model.open_loop(flat, 9, 17, 0.3125, 16, delay_s=0.0)
    icp = 0.5 * 17 * 6.08e-6 * 1.95
    kvco = model.local_slope(flat, 9, 0.3125)
    assert fc == pytest.approx(icp * 4000.0 * kvco / (2 * math.pi * 16), rel=1e-6)
    assert pm == pytest.approx(90, abs=1e-3)


def test_open_loop_twice_the_current_twice_the_bandwidth(params):
    flat = pure_r(params, c1=1.0)
    fc_low, _ = model.open_loop(flat, 9, 8, 0.3125, 16, delay_s=0.0)
    fc_high, _ = model.open_loop(flat, 9, 16, 0.3125, 16, delay_s=0.0)
    assert fc_high / fc_low == pytest.approx(2.0, rel=1e-6)


def test_open_loop_delay_and_c2_take_margin(params):
    _, bare = model.open_loop(pure_r(params), 9, 17, 0.3125, 16, delay_s=0.0)
    _, delayed = model.open_loop(pure_r(params), 9, 17, 0.3125, 16)
    _, full = model.open_loop(params, 9, 17, 0.3125, 16)
    assert delayed < bare - 5
    assert full < delayed


# local slope

def test_local_slope_in_a_band(params):
    row = params["vco"]["freq_hz"][5]
    inside = (row[11] - row[10]) / 0.025
    assert model.local_slope(params, 5, 0.26) == pytest.approx(inside)
    assert model.local_slope(params, 5, 0.275) == pytest.approx(0.5 * (inside + (row[12] - row[11]) / 0.025))

    # the synthetic band curves upward, so the slope grows with vctrl
    assert model.local_slope(params, 5, 0.45) > 1.1 * model.local_slope(params, 5, 0.25)
    with pytest.raises(model.ModelError):
        model.local_slope(params, 5, 0.9)


def test_preset_follows_the_settling_run_rule(params):
    chosen = model.preset(params)
    assert chosen["band"] == 9
    assert model.vco_frequency(params, 9, chosen["vctrl"]) == pytest.approx(4.0e9, rel=1e-9)
    assert 1 <= chosen["code"] <= 31


# parameters

def test_params_load(params):
    assert params["pump"]["reset_s"] == 7.6e-11


@pytest.mark.parametrize("section,key", [("pump", "reset_s"), ("vco", "freq_hz"), ("divider", "fmax_hz"),
                                         ("filter", "c2_f")])
def test_params_missing_key_fails(tmp_path, section, key):
    data = json.loads(SYNTHETIC.read_text())
    del data[section][key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("change", [
    lambda d: d["filter"].__setitem__("r1_ohm", "4k"),
    lambda d: d["vco"]["freq_hz"][3].__setitem__(4, None),
    lambda d: d["pump"].__setitem__("code_up_a", d["pump"]["code_up_a"][:31]),
    lambda d: d["divider"]["counts"].__setitem__("17", [16.5] * len(d["divider"]["tested_hz"])),
    lambda d: d["vco"].__setitem__("vctrl_v", list(reversed(d["vco"]["vctrl_v"]))),
])
def test_params_garbled_value_fails(tmp_path, change):
    data = json.loads(SYNTHETIC.read_text())
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_params_not_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{\"vdd\": 0.7,")
    with pytest.raises(model.ModelError):
        model.load_params(path)


# binary

def test_binary_missing_fails(tmp_path):
    with pytest.raises(model.ModelError, match="make model-bin"):
        model.check_binary(tmp_path / "Vpll_model", [tmp_path])


def test_binary_older_than_a_source_fails(tmp_path):
    binary = tmp_path / "Vpll_model"
    binary.write_text("")
    source = tmp_path / "block.sv"
    source.write_text("")
    os.utime(binary, (time.time() - 100, time.time() - 100))
    with pytest.raises(model.ModelError, match="older"):
        model.check_binary(binary, [tmp_path])


def test_trace_cut_short_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("S 5e-12 800\nR 4e-9\nF 3.8e-9\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)


# seeded pump

def nominal_table(params, scale_up=1.0, scale_dn=1.0):
    pump = params["pump"]
    return {code: (pump["code_up_a"][code] * scale_up, pump["code_dn_a"][code] * scale_dn)
            for code in range(1, model.CODES)}


def test_seeded_pump_with_the_nominal_table_changes_nothing(params):
    start = {"n": 16, "band": 9, "trim": 17, "lock_vctrl": 0.3125, "locked": True}
    nominal = model.open_loop(params, 9, 17, 0.3125, 16)
    [(n, fc, pm)] = model.seeded_loops(params, [start], nominal_table(params))
    assert n == 16 and fc == pytest.approx(nominal[0], rel=1e-9) and pm == pytest.approx(nominal[1], rel=1e-9)


def test_seeded_pump_twice_the_current_raises_the_bandwidth_and_skips_unlocked_starts(params):
    flat = pure_r(params, c1=1.0)
    starts = [{"n": 16, "band": 9, "trim": 17, "lock_vctrl": 0.3125, "locked": True},
              {"n": 12, "locked": False}]
    [(_, low, _)] = model.seeded_loops(flat, starts, nominal_table(flat))
    [(_, high, _)] = model.seeded_loops(flat, starts, nominal_table(flat, 2.0, 2.0))
    [(_, up_only, _)] = model.seeded_loops(flat, starts, nominal_table(flat, 3.0, 1.0))
    assert high / low == pytest.approx(2.0, rel=1e-6)
    # the mean of up and down: only up would give 3, only down 1 (their compliance shapes differ a little)
    assert 1.95 < up_only / low < 2.05
    assert flat["pump"]["code_up_a"][17] == params["pump"]["code_up_a"][17]


def test_seeded_pump_bad_tables_fail(params):
    start = [{"n": 16, "band": 9, "trim": 17, "lock_vctrl": 0.3125, "locked": True}]
    table = nominal_table(params)
    missing = dict(table)
    del missing[5]
    for bad in (missing, {**table, 3: (1e-6,)}, {**table, 3: (1e-6, float("nan"))}, {**table, 3: (-1e-6, 1e-6)}):
        with pytest.raises(model.ModelError):
            model.seeded_loops(params, start, bad)
    with pytest.raises(model.ModelError):
        model.seeded_loops(params, [{"n": 16, "locked": False}], table)


# continuous-lock parameters

@pytest.mark.parametrize("section,key", [("vwin", "hi_ratio"), ("vwin", "kickback_c"), ("preset", "tap_v"),
                                         ("preset", "r_ohm"), ("drift", "temp_ratio"), ("drift", "supplies_v")])
def test_params_missing_new_key_fails(tmp_path, section, key):
    data = json.loads(SYNTHETIC.read_text())
    del data[section][key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("change", [
    lambda d: d["vwin"].__setitem__("decision_s", float("nan")),
    lambda d: d["vwin"].__setitem__("lo_ratio", 0.7),
    lambda d: d["preset"].__setitem__("tap_v", d["preset"]["tap_v"][:15]),
    lambda d: d["preset"]["tap_v"].__setitem__(3, float("inf")),
    lambda d: d["drift"]["temp_ratio"].__setitem__(4, [1.0, 1.0]),
    lambda d: d["drift"]["supply_ratio"][2].__setitem__(0, -1.0),
    lambda d: d["drift"].__setitem__("temps_c", [25.0, -40.0, 125.0]),
    lambda d: d.__delitem__("temp"),
])
def test_params_garbled_new_value_fails(tmp_path, change):
    data = json.loads(SYNTHETIC.read_text())
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data, allow_nan=True))
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_params_text_ends_with_the_new_keys_in_order(params):
    numbers = [float(word) for word in model.params_text(params).split()]
    drift = params["drift"]
    tail = [params["temp"], 0.6875, 0.3125, 1e-10, *params["preset"]["tap_v"], 1000.0, 3, -40.0, 25.0, 125.0,
            3, 0.665, 0.7, 0.735]
    for row in drift["temp_ratio"] + drift["supply_ratio"]:
        tail += row
    assert numbers[-len(tail) - 1:-1] == pytest.approx(tail)
    assert numbers[-1] == model.MAGIC


def test_trace_reads_real_valued_events(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("S 5e-12 800\nE 1e-6 temp 125 2e-06\nE 2e-6 supply 0.735 0\nE 3e-6 band 4\nEND\n")
    trace = model.read_trace(path)
    assert trace.events == [(1e-6, "temp", (125, 2e-6)), (2e-6, "supply", (0.735, 0)), (3e-6, "band", 4)]
    path.write_text("S 5e-12 800\nE 1e-6 temp hot 0\nEND\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)
