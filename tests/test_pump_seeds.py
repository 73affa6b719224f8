import cmath
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import pump_seeds  # noqa: E402
from pump_seeds import MeasureError  # noqa: E402

PERIOD = 4e-9


# sum rule

def bit_readings(leak=(0.1e-6, 0.2e-6)):
    """Single-bit readings of a pump whose unit is 6 uA up and 5 uA down, with the code-0 leakage on top."""
    readings = {0: leak}
    for bit in pump_seeds.BITS:
        readings[bit] = (bit * 6e-6 + leak[0], bit * 5e-6 + leak[1])
    return readings


def test_sum_rule_gives_every_code():
    codes = pump_seeds.sum_rule(bit_readings())
    assert sorted(codes) == list(range(1, 32))
    assert codes[1] == pytest.approx((6.1e-6, 5.2e-6))
    assert codes[17] == pytest.approx((102.1e-6, 85.2e-6))
    assert codes[31] == pytest.approx((186.1e-6, 155.2e-6))


def test_sum_rule_counts_the_leakage_once():
    codes = pump_seeds.sum_rule(bit_readings(leak=(1e-6, 0.0)))
    assert codes[3][0] == pytest.approx(19e-6)


def test_sum_rule_needs_every_bit():
    readings = bit_readings()
    del readings[8]
    with pytest.raises(MeasureError):
        pump_seeds.sum_rule(readings)


def test_sum_rule_rejects_a_reversed_current():
    readings = bit_readings()
    readings[4] = (24e-6, -20e-6)
    with pytest.raises(MeasureError):
        pump_seeds.sum_rule(readings)


def test_sum_rule_rejects_text():
    readings = bit_readings()
    readings[2] = ("12u", 10e-6)
    with pytest.raises(MeasureError):
        pump_seeds.sum_rule(readings)


# reading the log

def test_readings_are_read_in_order():
    log = "i(vm) = -9.72442e-05\n  i(vm) = 9.728619e-05\nother = 1\n"
    assert pump_seeds.read_readings(log, 2) == [pytest.approx(-9.72442e-05), pytest.approx(9.728619e-05)]


def test_missing_reading_fails():
    with pytest.raises(MeasureError):
        pump_seeds.read_readings("i(vm) = -9.7e-05\n", 2)


def test_garbled_reading_fails():
    with pytest.raises(MeasureError):
        pump_seeds.read_readings("i(vm) = nan\n", 1)


# code currents

ENV_TT = {"corner": "tt", "header": "h.spice", "vdd": 0.7}


def deck_states(text):
    """{input: level} after each op of a currents deck, from its alter lines."""
    levels, states = {}, []
    for line in text.splitlines():
        if line.startswith("alter "):
            name, value = line.split()[1], float(line.split("=")[1])
            levels[name[1:]] = value
        elif line == "op":
            states.append(dict(levels))
    return states


def test_currents_deck_holds_one_copy_and_steps_every_state():
    text, states = pump_seeds.currents_deck(ENV_TT, "cells.spice", (0, 1, 16), 0.35)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == ["xbias", "xcp", "xugb"]
    assert states == [(0, 1, 0), (1, 1, 0), (16, 1, 0), (16, 0, 1), (1, 0, 1), (0, 0, 1)]
    stepped = deck_states(text)
    assert len(stepped) == 6
    assert stepped[2] == {"up": 0.7, "upb": 0.0, "dn": 0.0, "dnb": 0.7, "c4": 0.7, "c3": 0.0, "c2": 0.0,
                          "c1": 0.0, "c0": 0.0}
    assert stepped[4] == {"up": 0.0, "upb": 0.7, "dn": 0.7, "dnb": 0.0, "c4": 0.0, "c3": 0.0, "c2": 0.0,
                          "c1": 0.0, "c0": 0.7}
    assert text.count("print i(vm)") == 6


def test_currents_deck_rejects_a_repeated_code():
    with pytest.raises(MeasureError):
        pump_seeds.currents_deck(ENV_TT, "cells.spice", (1, 1), 0.35)


def scripted_code_run(monkeypatch, readings, failures=()):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        if len(decks) <= len(failures):
            raise pump_seeds.spicerun.SimulationError(failures[len(decks) - 1])
        return "".join(f"i(vm) = {value:.6e}\n" for value in readings), 2.5

    monkeypatch.setattr(pump_seeds.spicerun, "run", fake_run)
    return decks


def test_code_readings_give_up_and_down_by_state(monkeypatch, tmp_path):
    # up readings come negative and in code order, down readings positive and in reverse
    scripted_code_run(monkeypatch, [-1e-8, -6e-6, -96e-6, 95e-6, 5e-6, 2e-8])
    result, cpu = pump_seeds.measure_codes(ENV_TT, "cells.spice", tmp_path, (0, 1, 16))
    assert cpu == 2.5
    assert result[1] == pytest.approx((6e-6, 5e-6))
    assert result[16] == pytest.approx((96e-6, 95e-6))
    assert result[0] == pytest.approx((1e-8, 2e-8))


def test_code_reading_of_the_wrong_sign_fails(monkeypatch, tmp_path):
    scripted_code_run(monkeypatch, [-1e-8, 6e-6, -96e-6, 95e-6, 5e-6, 2e-8])
    with pytest.raises(MeasureError, match="code 1"):
        pump_seeds.measure_codes(ENV_TT, "cells.spice", tmp_path, (0, 1, 16))


def test_failed_code_run_moves_to_the_next_start(monkeypatch, tmp_path):
    decks = scripted_code_run(monkeypatch, [-6e-6, 5e-6], ["codes.sp: warning: singular matrix: check node x"])
    result, _ = pump_seeds.measure_codes(ENV_TT, "cells.spice", tmp_path, (1,))
    assert result[1] == pytest.approx((6e-6, 5e-6))
    assert [option_line(deck) for deck in decks] == [".option noopiter rshunt=1e12", ".option rshunt=1e12"]


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump_seeds.read_columns(tmp_path / "charge.dat", 4)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "charge.dat"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(MeasureError):
        pump_seeds.read_columns(path, 2)


# zero crossing

def test_zero_between_the_bracketing_offsets():
    offset, ripple, extrapolated = pump_seeds.zero_crossing([-40e-12, 0.0, 40e-12], [-4e-15, -1e-15, 3e-15],
                                                            [1e-6, 2e-6, 6e-6])
    assert offset == pytest.approx(10e-12)
    assert ripple == pytest.approx(3e-6)
    assert not extrapolated


def test_zero_does_not_depend_on_the_order_of_the_blocks():
    forward = pump_seeds.zero_crossing([-40e-12, 0.0, 40e-12], [-3e-15, 1e-15, 5e-15], [1e-6, 2e-6, 3e-6])
    backward = pump_seeds.zero_crossing([40e-12, 0.0, -40e-12], [5e-15, 1e-15, -3e-15], [3e-6, 2e-6, 1e-6])
    assert forward[0] == pytest.approx(-10e-12)
    assert backward[0] == pytest.approx(forward[0])
    assert backward[1] == pytest.approx(forward[1])


def test_zero_outside_the_offsets_is_flagged():
    offset, _, extrapolated = pump_seeds.zero_crossing([-40e-12, 0.0, 40e-12], [2e-15, 4e-15, 6e-15],
                                                       [1e-6, 1e-6, 1e-6])
    assert offset == pytest.approx(-80e-12)
    assert extrapolated


def test_charge_that_falls_with_delay_fails():
    with pytest.raises(MeasureError):
        pump_seeds.zero_crossing([-40e-12, 0.0, 40e-12], [4e-15, 0.0, -4e-15], [1e-6, 1e-6, 1e-6])


def test_ripple_is_interpolated_as_a_phasor():
    _, ripple, _ = pump_seeds.zero_crossing([0.0, 10e-12], [-1e-15, 1e-15], [1e-6, 1e-6j])
    assert abs(ripple) == pytest.approx(math.sqrt(0.5) * 1e-6)


# waveform pieces

def test_fundamental_of_a_sine():
    time = numpy.linspace(0.0, PERIOD, 4001)
    values = 0.35 + 2e-3 * numpy.sin(2 * math.pi * time / PERIOD)
    value = pump_seeds.fundamental(time, values, 0.0, PERIOD)
    assert abs(value) == pytest.approx(2e-3, rel=1e-4)
    assert cmath.phase(value) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_cycle_charge_of_a_pulse():
    time = numpy.array([0.0, 1e-9, 1e-9 + 1e-15, 1.1e-9, 1.1e-9 + 1e-15, 4e-9])
    current = numpy.array([0.0, 0.0, 100e-6, 100e-6, 0.0, 0.0])
    assert pump_seeds.cycle_charge(time, current, 0.0, 4e-9) == pytest.approx(10e-15, rel=1e-4)


def test_edges_are_interpolated():
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    values = numpy.array([0.0, 0.2, 0.6, 0.7])
    assert pump_seeds.edge_times(time, values, 0.35) == pytest.approx([1.375e-9])


def test_spur_from_ripple():
    # 100 uV at 3.1 GHz/V: beta/2 = 3.1e9 * 1e-4 / 5e8 = 6.2e-4
    assert pump_seeds.spur_from_ripple(1e-4, 3.1e9) == pytest.approx(20 * math.log10(6.2e-4))


def test_spur_needs_a_ripple():
    with pytest.raises(MeasureError):
        pump_seeds.spur_from_ripple(0.0, 3.1e9)


def synthetic_run(unit_up, unit_dn, reset, skew=0.0):
    """ref and fb square waves at the detector and the filter current of an ideal pump, one block per offset."""
    step = 1e-12
    edges, stop = pump_seeds.schedule()
    time = numpy.arange(0.0, stop, step)
    vdd = 0.7
    ref_rises = PERIOD / 4 + numpy.arange(len(edges) + 1) * PERIOD
    fb_rises = numpy.array(edges) + skew
    ref = numpy.where(((time - PERIOD / 4) % PERIOD) < PERIOD / 2, vdd, 0.0) * (time >= PERIOD / 4)
    fb = numpy.zeros_like(time)
    for rise in fb_rises:
        fb[(time >= rise) & (time < rise + PERIOD / 2)] = vdd
    current = numpy.zeros_like(time)
    for ref_rise, fb_rise in zip(ref_rises, fb_rises):
        first = min(ref_rise, fb_rise)
        end = max(ref_rise, fb_rise) + reset
        current[(time >= ref_rise) & (time < end)] += unit_up
        current[(time >= fb_rise) & (time < end)] -= unit_dn
    vctrl = 0.35 + numpy.cumsum(current) * step / 20e-12
    return time, ref, fb, current, vctrl


def test_judge_finds_the_offset_of_a_strong_up_current():
    # up 10% strong with a 75 ps reset: zero charge where fb leads by 7.5 ps
    time, ref, fb, current, vctrl = synthetic_run(110e-6, 100e-6, 75e-12)
    result = pump_seeds.judge(time, ref, fb, current, vctrl, 0.7)
    assert result["offset_ps"] == pytest.approx(-7.5, abs=0.3)
    assert not result["extrapolated"]


def test_judge_finds_the_offset_of_a_strong_down_current():
    time, ref, fb, current, vctrl = synthetic_run(100e-6, 110e-6, 75e-12)
    result = pump_seeds.judge(time, ref, fb, current, vctrl, 0.7)
    assert result["offset_ps"] == pytest.approx(7.5, abs=0.3)


def test_judge_fails_on_a_short_run():
    time, ref, fb, current, vctrl = synthetic_run(100e-6, 100e-6, 75e-12)
    keep = time < 12e-9
    with pytest.raises(MeasureError):
        pump_seeds.judge(time[keep], ref[keep], fb[keep], current[keep], vctrl[keep], 0.7)


# decks and seeded netlists

ENV = {"corner": "tt", "vdd": 0.7, "header": Path("h.spice")}


def test_charge_deck_steps_at_most_max_step():
    edges, stop = pump_seeds.schedule()
    deck = pump_seeds.charge_deck(ENV, "cells.spice", 16, 0.35, edges, stop, "charge.dat")
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 1p {stop:.6e} 0 {pump_seeds.MAX_STEP:.3g}"]
    assert pump_seeds.MAX_STEP == pytest.approx(40e-12)


CELLS = """.subckt inv a y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=2
Np2 y a vdd vdd pmos_lvt l=20n nfin=2
Nn1 y a vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_seed_figures_seed_every_device_of_the_full_netlist(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    seen = []

    def currents(env, netlist, folder, vctrl=None):
        seen.append(Path(netlist).read_text())
        return {**{code: (code * 6e-6, code * 6e-6) for code in range(1, 32)}, "cpu_s": 1.0}

    monkeypatch.setattr(pump_seeds, "code_currents", currents)
    row = pump_seeds.seed_figures(ENV, tmp_path / "cells.spice", tmp_path / "out", 4, 16, 0.35, 3e9, charge=False)
    assert row["seed"] == 4 and row["icp_ua_code16"] == pytest.approx(96.0)
    devices = [line for line in seen[0].splitlines() if line.startswith("N")]
    assert len(devices) == 3 and all("delvtrand=" in line for line in devices)
    assert (tmp_path / "out" / "seed04" / "cells.spice").read_text() == seen[0]


def test_seed_figures_refuse_a_merged_netlist(monkeypatch, tmp_path):
    import netlists
    (tmp_path / "cells.spice").write_text(CELLS)
    netlists.merged_copy(tmp_path / "cells.spice", tmp_path / "merged.spice")
    monkeypatch.setattr(pump_seeds, "code_currents", lambda *args, **kwargs: pytest.fail("ran a merged netlist"))
    with pytest.raises(ValueError):
        pump_seeds.seed_figures(ENV, tmp_path / "merged.spice", tmp_path / "out", 4, 16, 0.35, 3e9, charge=False)


# the zero-charge run's operating-point starts

def scripted_charge_runs(monkeypatch, failures):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        if len(decks) <= len(failures):
            raise pump_seeds.spicerun.SimulationError(failures[len(decks) - 1])
        return "log", 3.0

    monkeypatch.setattr(pump_seeds.spicerun, "run", fake_run)
    return decks


def option_line(deck):
    return next(line for line in deck.splitlines() if line.startswith(".option"))


ENV_FF = {"corner": "ff", "header": "h.spice", "vdd": 0.735}


def test_failed_operating_point_moves_to_a_plain_newton_start(monkeypatch, tmp_path):
    decks = scripted_charge_runs(monkeypatch, ["charge.sp: Error: Transient op failed, timestep too small"])
    edges, stop = pump_seeds.schedule(pump_seeds.OFFSETS)
    assert pump_seeds.run_charge(ENV_FF, "c.spice", tmp_path, 15, 0.3586, edges, stop) == 3.0
    assert [option_line(deck) for deck in decks] == [".option method=gear noopiter chgtol=1e-16 rshunt=1e12",
                                                     ".option method=gear chgtol=1e-16 rshunt=1e12"]


def test_charge_run_fails_on_other_errors_and_after_the_last_start(monkeypatch, tmp_path):
    edges, stop = pump_seeds.schedule(pump_seeds.OFFSETS)
    decks = scripted_charge_runs(monkeypatch, ["charge.sp: Error: unknown subckt: pfd"])
    with pytest.raises(pump_seeds.spicerun.SimulationError, match="unknown subckt"):
        pump_seeds.run_charge(ENV_FF, "c.spice", tmp_path, 15, 0.3586, edges, stop)
    assert len(decks) == 1
    decks = scripted_charge_runs(monkeypatch, ["charge.sp: Error: Transient op failed"] * 2)
    with pytest.raises(pump_seeds.spicerun.SimulationError):
        pump_seeds.run_charge(ENV_FF, "c.spice", tmp_path, 15, 0.3586, edges, stop)
    assert len(decks) == 2
