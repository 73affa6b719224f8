import math
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402
import spicerun  # noqa: E402


def fit(f0=4.0e9, k1=3.0e9, k2=0.0, v0=0.35):
    return {"f0": f0, "k1": k1, "k2": k2, "v0": v0}


# lock voltage

def test_lock_voltage_linear_known_answer():
    assert loop.lock_voltage(fit(), 4.3e9) == pytest.approx(0.45, abs=1e-9)
    assert loop.lock_voltage(fit(), 3.7e9) == pytest.approx(0.25, abs=1e-9)


def test_lock_voltage_quadratic_takes_the_root_inside_the_band():
    curved = fit(k2=-2.0e9)
    volts = loop.lock_voltage(curved, 4.25e9)
    dv = volts - 0.35
    assert 4.0e9 + 3.0e9 * dv - 2.0e9 * dv * dv == pytest.approx(4.25e9, rel=1e-9)
    assert abs(dv) < 0.2


def test_lock_voltage_outside_the_band_fails():
    bounded = dict(fit(), low=0.2, high=0.5)
    assert loop.lock_voltage(bounded, 4.3e9) == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(spicerun.SimulationError):
        loop.lock_voltage(bounded, 4.6e9)


def test_lock_voltage_out_of_reach_fails():
    with pytest.raises(spicerun.SimulationError):
        loop.lock_voltage(fit(k2=-2.0e9), 9.0e9)


# local gain and trim

def test_local_gain_is_the_slope_not_the_secant():
    curved = fit(k2=1.0e9)
    assert loop.local_gain(curved, 0.45) == pytest.approx(3.2e9)
    assert loop.local_gain(curved, 0.25) == pytest.approx(2.8e9)


def test_trim_code_for_the_aimed_bandwidth():
    # fc = Icp R1 Kvco / (2 pi N): 17 units at 3 GHz/V give 11.9 MHz
    assert loop.trim_code({"vdd": 0.7}, 3.0e9) == 17
    assert loop.trim_code({"vdd": 0.7}, 6.0e9) == 8


def test_trim_code_clamps_to_the_pump_range():
    assert loop.trim_code({"vdd": 0.7}, 0.1e9) == 31
    assert loop.trim_code({"vdd": 0.7}, 1.0e12) == 1
    with pytest.raises(KeyError):
        loop.trim_code({}, 3.0e9)


def test_bits_msb_first():
    assert loop.bits(17, 5) == [1, 0, 0, 0, 1]
    assert loop.bits(8, 4) == [1, 0, 0, 0]


# run failures

@pytest.mark.parametrize("line", [
    "Error: no such vector xloop.clk_out",
    "doAnalyses: TRAN:  Timestep too small; time = 3.1985e-08, timestep = 5e-24",
    "run simulation(s) aborted",
    "Error: measure  t1  failed",
    "meas tran t2 when v(a)=0.35 rise=6: measure t2 failed!",
    "Error: The operating point could not be simulated successfully.",
    # ngspice 45, both lines of one failed .meas
    "Error: measure  tx  when(WHEN) : out of interval",
    " .meas tran tx when v(a)=2 rise=1 failed!",
])
def test_failed_run_lines_are_caught(line):
    assert spicerun.FAILURES.search("Circuit: * deck\n" + line + "\n")


def test_singular_matrix_fails_even_when_recovered():
    text = "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
    assert spicerun.FAILURES.search(text)


def test_failed_meas_line_alone_is_caught():
    # the second line of ngspice 45's message, without the error line before it
    assert spicerun.FAILURES.search("Circuit: * deck\n .meas tran tx when v(a)=2 rise=1 failed!\n")
    assert not spicerun.FAILURES.search("Circuit: * deck\ntx                  =  1.234000e-09\n")


def test_model_chatter_is_not_a_failure():
    text = "Note: Starting dynamic gmin stepping\n    sh_warn   0\nunrecognized parameter (version) - ignored\n"
    assert not spicerun.FAILURES.search(text)


def test_time_average_window():
    import numpy
    time = numpy.linspace(0, 1e-9, 101)
    assert loop.time_average(time, 2 * time / 1e-9, 0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(spicerun.SimulationError):
        loop.time_average(time, time, 2e-9, 3e-9)


def test_trim_code_follows_the_supply():
    # the unit current times R1 scales with VDD, so a lower supply needs a higher code
    assert loop.trim_code({"vdd": 0.665}, 3.0e9) == 18
    assert loop.trim_code({"vdd": 0.735}, 3.0e9) == 16


# ten-cycle analysis on a synthetic record

def write_record(path, offsets, vctrl_steps, per_fb=16, vdd=0.7, mid_steps=None):
    """ref edges every 4 ns from 1 ns, fb edges offset from them, osc with per_fb edges in each fb period,
    and vctrl (and the filter's inner node, by mid_steps or the same steps) moving in the middle of cycle k."""
    import numpy
    period = 4e-9
    time = numpy.arange(0, 1e-9 + period * (len(offsets) + 0.5), 1e-12)
    ref_edges = [1e-9 + k * period for k in range(len(offsets))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]

    def square(edges, width):
        value = numpy.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + width)] = vdd
        return value

    osc_edges = []
    for first, second in zip(fb_edges, fb_edges[1:]):
        osc_edges += list(numpy.linspace(first, second, per_fb, endpoint=False) + 5e-12)
    vctrl = numpy.full_like(time, 0.35)
    mid = numpy.full_like(time, 0.35)
    for k, (step, inner) in enumerate(zip(vctrl_steps, mid_steps or vctrl_steps)):
        vctrl[time >= ref_edges[k] + period / 2] += step
        mid[time >= ref_edges[k] + period / 2] += inner
    columns = [square(ref_edges, 2e-9), square(fb_edges, 2e-9), vctrl, numpy.full_like(time, -1e-3),
               square(osc_edges, 100e-12), square(osc_edges, 100e-12), mid]
    with open(path, "w") as out:
        for index, moment in enumerate(time):
            out.write(" ".join(f"{moment:.6e} {column[index]:.6e}" for column in columns) + "\n")


def test_ten_cycles_right_count_and_sign(tmp_path):
    offsets = [20e-12, 15e-12, 8e-12, -6e-12, -9e-12, 2e-12]
    write_record(tmp_path / "ten.dat", offsets, [1e-3, 1e-3, 0.5e-3, -0.5e-3, -0.7e-3, 0.0])
    result = loop.analyse_transistors({"vdd": 0.7}, tmp_path, "ten", 0.5e-9)
    assert result["counts"] == [16] * 5
    assert result["sign_judged"] == 5
    assert result["sign_agree"] == 5
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_ten_cycles_wrong_sign_and_count_are_seen(tmp_path):
    offsets = [20e-12, 15e-12, -8e-12, -9e-12]
    write_record(tmp_path / "ten.dat", offsets, [-1e-3, 1e-3, 1e-3, -1e-3], per_fb=17)
    result = loop.analyse_transistors({"vdd": 0.7}, tmp_path, "ten", 0.5e-9)
    assert result["counts"] == [17] * 3
    # the last pair has no later sample, so three cycles are judged and only the second agrees
    assert result["sign_agree"] == 1
    assert result["sign_judged"] == 3


def test_ten_cycles_sign_comes_from_the_filter_charge(tmp_path):
    # vctrl falls by a decaying kick while the integrating node rises: the charge rose, so the sign is right
    offsets = [20e-12, 15e-12, 12e-12]
    write_record(tmp_path / "ten.dat", offsets, [-0.2e-3, -0.2e-3, 0.0], mid_steps=[0.1e-3, 0.1e-3, 0.0])
    result = loop.analyse_transistors({"vdd": 0.7}, tmp_path, "ten", 0.5e-9)
    assert result["sign_agree"] == result["sign_judged"] == 2


def test_ten_cycles_missing_record_fails(tmp_path):
    import measure
    with pytest.raises(measure.MeasureError):
        loop.analyse_transistors({"vdd": 0.7}, tmp_path, "ten", 0.5e-9)


# preset band

def fake_sweep(edges):
    """A stand-in for the oscillator sweep: band b runs from edges[b][0] at the lowest vctrl to edges[b][2]."""
    def sweep(env, bands, vctrls, folder):
        return {(band, round(value, 6)): (edges[band][index], 0.5) for band in bands
                for index, value in enumerate(sorted(vctrls))}
    return sweep


def bands_around(centres):
    return [(centre / 1.12, centre, centre * 1.12) for centre in centres]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_band_picks_the_best_centred_band(monkeypatch, tmp_path, order):
    centres = [3.6, 4.0, 4.1, 4.6][::order] + [9.0] * 12
    monkeypatch.setattr(loop.vco_sweep, "sweep", fake_sweep(bands_around(centres)))
    expected = centres.index(4.1)
    assert loop.choose_band({"vdd": 0.7}, tmp_path) == expected


def test_choose_band_skips_a_band_that_misses_4_25_ghz(monkeypatch, tmp_path):
    # centred on 4.125 GHz but topping out at 4.2 GHz, so only the wider band qualifies
    edges = [(3.9, 4.125, 4.2), (3.7, 4.2, 4.5)] + [(9.0, 9.5, 10.0)] * 14
    monkeypatch.setattr(loop.vco_sweep, "sweep", fake_sweep(edges))
    assert loop.choose_band({"vdd": 0.7}, tmp_path) == 1


def test_choose_band_with_no_band_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.vco_sweep, "sweep", fake_sweep([(1.0, 1.1, 1.2)] * 16))
    with pytest.raises(spicerun.SimulationError):
        loop.choose_band({"vdd": 0.7}, tmp_path)


# settling analysis on written edge lists

def settle_record(before=lambda t: 2e-12 - 200e-12 * math.exp(-t / 25e-9),
                  after=lambda t: 2e-12 + 300e-12 * math.exp(-(t - 400e-9) / 40e-9), end=880e-9):
    """ref every 4 ns from 4 ns up to end, fb offset by before(t) until the N step at 400 ns, after(t) from it."""
    ref = [4e-9 * k for k in range(1, round(end / 4e-9))]
    fb = [edge + (before(edge) if edge < loop.STEP_AT else after(edge)) for edge in ref]
    return ref, fb


def test_settle_timing_known_answer():
    ref, fb = settle_record()
    result = loop.settle_timing(ref, fb, 880e-9)
    assert result["locked"] == result["locked_first"] == result["locked_second"] == 1
    assert result["static_phase_ps"] == pytest.approx(2.0, abs=0.01)
    # 200 ps exp(-t / 25 ns) stays above 10 ps until 74.9 ns: the last such edge is at 72 ns
    assert result["settle_phase_ns"] == pytest.approx(72.0, abs=1e-6)
    # fb periods are off by 28.5 ps exp(-(t - 400 ns) / 40 ns): more than 4 ps up to the period ending at the
    # fb edge of 480 ns, which is 42.6 ps late
    assert result["settle_freq_ns"] == pytest.approx(80.0 + 0.002 + 0.3 * math.exp(-2), abs=1e-6)


def test_settle_timing_locked_before_the_step_only():
    ref, fb = settle_record(after=lambda t: 150e-12 + 300e-12 * math.exp(-(t - 400e-9) / 40e-9))
    result = loop.settle_timing(ref, fb, 880e-9)
    assert (result["locked_first"], result["locked_second"], result["locked"]) == (1, 0, 0)


def test_settle_timing_locked_after_the_step_only():
    ref, fb = settle_record(before=lambda t: 150e-12 - 200e-12 * math.exp(-t / 25e-9))
    result = loop.settle_timing(ref, fb, 880e-9)
    assert (result["locked_first"], result["locked_second"], result["locked"]) == (0, 1, 0)
    assert result["static_phase_ps"] == pytest.approx(150.0, abs=0.01)


def test_static_phase_window_past_the_step_fails():
    # Every cycle from the step at 400 ns on is 300 ps late or more. Told that the step comes one cycle later,
    # the window takes in the 400 ns cycle and the phase never settles at its end.
    ref, fb = settle_record()
    assert loop.settle_timing(ref, fb, 880e-9)["static_phase_ps"] == pytest.approx(2.0, abs=0.01)
    with pytest.raises(loop.measure.MeasureError):
        loop.settle_timing(ref, fb, 880e-9, step_at=404e-9)


def test_settle_timing_with_nothing_to_settle_fails():
    ref, fb = settle_record(before=lambda t: -5e-12)
    with pytest.raises(loop.measure.MeasureError):
        loop.settle_timing(ref, fb, 880e-9)


def test_settle_timing_lock_window_reaching_before_the_step_fails():
    # the record ends 20 cycles after the step, so the last 40 cycles straddle it
    ref, fb = settle_record(end=480e-9)
    with pytest.raises(loop.measure.MeasureError):
        loop.settle_timing(ref, fb, 480e-9)


def test_settle_timing_missing_fb_edge_fails():
    ref, fb = settle_record()
    for moment in (380e-9, 860e-9):
        gap = fb.index(min(fb, key=lambda edge: abs(edge - moment)))
        with pytest.raises(loop.measure.MeasureError):
            loop.settle_timing(ref, fb[:gap] + fb[gap + 1:], 880e-9)


# spur window

def spur_record(inside, outside):
    """vctrl with a 250 MHz tone of amplitude inside over 264 to 400 ns and outside everywhere else."""
    import numpy
    time = numpy.arange(0, 880e-9, 2e-12)
    amplitude = numpy.where((time >= 264e-9) & (time < 400e-9), inside, outside)
    return time, 0.35 + amplitude * numpy.sin(2 * math.pi * loop.FREF * time)


@pytest.mark.parametrize("inside, outside", [(1e-4, 1e-2), (1e-2, 1e-4)])
def test_spur_is_taken_inside_its_window(inside, outside):
    time, vctrl = spur_record(inside, outside)
    result = loop.settle_spur(time, vctrl, fit())
    assert result["vctrl_lock_v"] == pytest.approx(0.35, abs=1e-7)
    assert result["kvco_ghz_per_v"] == pytest.approx(3.0)
    expected = 20 * math.log10(3.0e9 * inside / (2 * loop.FREF))
    assert result["spur_dbc"] == pytest.approx(expected, abs=0.05)


# lock gating

def test_lock_gate_all_right():
    assert loop.lock_gate(1, 1, 1, 1, 1) == 1
    assert loop.lock_gate(True, 1, True, 1, 1) == 1


@pytest.mark.parametrize("failing", range(5))
def test_lock_gate_any_single_failure_unlocks(failing):
    gates = [1] * 5
    gates[failing] = 0
    assert loop.lock_gate(*gates) == 0


@pytest.mark.parametrize("bad", [2, 0.5, None, "1"])
def test_lock_gate_garbled_input_fails(bad):
    with pytest.raises(loop.measure.MeasureError):
        loop.lock_gate(1, 1, bad, 1, 1)


# ten-cycle verdict

def ten(osc_ghz=4.0, offsets=None, counts=None, missing=0, agree=5, judged=5):
    return {"osc_ghz": osc_ghz, "offsets": offsets or [20e-12, 12e-12, 6e-12, -6e-12, -4e-12] * 2,
            "counts": counts or [16] * 9, "missing": missing, "sign_agree": agree, "sign_judged": judged}


def test_ten_verdict_all_right():
    verdict = loop.ten_verdict(ten())
    assert (verdict["ten_count_ok"], verdict["ten_sign_ok"], verdict["ten_bounds_ok"]) == (1, 1, 1)
    assert verdict["osc_ghz_ten"] == pytest.approx(4.0)
    assert verdict["ten_offset_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("ghz, bounded", [(4.019, 1), (3.981, 1), (4.021, 0), (3.979, 0), (3.92, 0), (8.0, 0)])
def test_ten_verdict_bounds_the_oscillator(ghz, bounded):
    assert loop.ten_verdict(ten(osc_ghz=ghz))["ten_bounds_ok"] == bounded


@pytest.mark.parametrize("offsets", [[-120e-12] + [10e-12] * 9, [10e-12] * 9 + [-120e-12],
                                     [120e-12] + [-10e-12] * 9, [-10e-12] * 9 + [120e-12]])
def test_ten_verdict_bounds_every_offset_either_sign(offsets):
    verdict = loop.ten_verdict(ten(offsets=offsets))
    assert verdict["ten_offset_ps"] == pytest.approx(120.0)
    assert verdict["ten_bounds_ok"] == 0
    assert verdict["ten_count_ok"] == verdict["ten_sign_ok"] == 1


def test_ten_verdict_count_sign_and_missing():
    assert loop.ten_verdict(ten(counts=[16] * 8 + [17]))["ten_count_ok"] == 0
    assert loop.ten_verdict(ten(counts=[16] * 5))["ten_count_ok"] == 0
    assert loop.ten_verdict(ten(agree=4))["ten_sign_ok"] == 0
    missing = loop.ten_verdict(ten(missing=1))
    assert missing["ten_sign_ok"] == missing["ten_bounds_ok"] == 0
    assert loop.ten_verdict(ten(offsets=[10e-12] * 5))["ten_bounds_ok"] == 0


def test_ten_verdict_without_pairs_fails():
    record = ten()
    record["offsets"] = []
    with pytest.raises(loop.measure.MeasureError):
        loop.ten_verdict(record)


# divider check

def test_divider_verdict():
    right = [(17, 4.25e9, [17, 17]), (16, 4.0e9, [16, 16])]
    assert loop.divider_verdict(right) == 1
    # a dead divide-by-3 path or mc stuck low: N = 17 divides by 16
    assert loop.divider_verdict([(17, 4.25e9, [16, 16]), (16, 4.0e9, [16, 16])]) == 0
    assert loop.divider_verdict([(17, 4.25e9, [17, 17]), (16, 4.0e9, [16, 17])]) == 0
    assert loop.divider_verdict([(17, 4.25e9, [17]), (16, 4.0e9, [16, 16])]) == 0
    assert loop.divider_verdict([(17, 4.25e9, []), (16, 4.0e9, [16, 16])]) == 0


def test_divider_verdict_needs_the_odd_case():
    with pytest.raises(loop.measure.MeasureError):
        loop.divider_verdict([(16, 4.0e9, [16, 16])])
    with pytest.raises(loop.measure.MeasureError):
        loop.divider_verdict([])


@pytest.mark.parametrize("swallow_works", [True, False])
def test_divider_check_runs_each_case(monkeypatch, tmp_path, swallow_works):
    import numpy
    seen = []

    def simulate(corner, divide, ghz):
        seen.append((corner["dir"], divide, ghz))
        clock = numpy.arange(1, 60) / (ghz * 1e9)
        step = divide if swallow_works or divide % 2 == 0 else divide - 1
        return {"clk": clock, "fb": clock[5::step] + 1e-12}, None, None, 2.0

    monkeypatch.setattr(loop.divider, "simulate", simulate)
    results, cpu = loop.divider_check({"vdd": 0.7, "dir": tmp_path}, tmp_path / "divider")
    assert [(divide, ghz) for _, divide, ghz in seen] == [
        (divide, pytest.approx(ghz)) for ghz in (4.0, 4.25, 5.0) for divide in (17, 16)]
    assert all(folder == tmp_path / "divider" for folder, _, _ in seen)
    assert cpu == 12.0
    assert loop.divider_verdict(results) == int(swallow_works)


# model agreement

def test_agreement_known_answer_both_ways():
    transistors = {"settle_phase_ns": 200.0, "settle_freq_ns": 240.0}
    assert loop.agreement({"settle_phase_ns": 220.0, "settle_freq_ns": 228.0}, transistors) == {
        "agree_phase_pct": pytest.approx(10.0), "agree_freq_pct": pytest.approx(5.0)}
    assert loop.agreement({"settle_phase_ns": 180.0, "settle_freq_ns": 252.0}, transistors) == {
        "agree_phase_pct": pytest.approx(10.0), "agree_freq_pct": pytest.approx(5.0)}
    # the transistor run is the reference, so swapping the two changes the answer
    assert loop.agreement(transistors, {"settle_phase_ns": 100.0, "settle_freq_ns": 240.0})["agree_phase_pct"] \
        == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [
    ({"settle_phase_ns": 1.0}, {"settle_phase_ns": 1.0, "settle_freq_ns": 1.0}),
    ({"settle_phase_ns": 1.0, "settle_freq_ns": float("nan")}, {"settle_phase_ns": 1.0, "settle_freq_ns": 1.0}),
    ({"settle_phase_ns": 1.0, "settle_freq_ns": 1.0}, {"settle_phase_ns": 0.0, "settle_freq_ns": 1.0}),
    (None, {"settle_phase_ns": 1.0, "settle_freq_ns": 1.0}),
])
def test_agreement_garbled_input_fails(model, transistors):
    with pytest.raises(loop.measure.MeasureError):
        loop.agreement(model, transistors)


LINE_FIT = {"f0": 4.0e9, "k1": 3.0e9, "k2": 0.0, "v0": 0.35}
DIVIDED = [(16, 4.0e9, [16, 16]), (17, 4.0e9, [17, 17]), (16, 4.25e9, [16, 16]), (17, 4.25e9, [17, 17]),
           (16, 5.0e9, [16, 16]), (17, 5.0e9, [17, 17])]


def three_point_bands(vdd=0.7):
    low, high = loop.codes({"vdd": vdd})
    points = [low, (low + high) / 2, high]
    return {(band, round(value, 6)): ((1.0 + 0.1 * band) * (1 + value), 0.5) for band in range(16)
            for value in points}


def test_model_settling_without_the_model_says_what_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.ModelUnavailable, match="Vpll_model"):
        loop.model_settling({"corner": "tt", "vdd": 0.7}, 8, 17, 0.35, 2e-10, LINE_FIT, three_point_bands(), {},
                            DIVIDED, tmp_path / "model")


def test_model_settling_goes_through_the_same_analysis(monkeypatch, tmp_path):
    for part in ("scripts/model.py", "scripts/blocks.py", "build/model/Vpll_model"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text("")
    (tmp_path / "cells.spice").write_text("")
    ref, fb = settle_record()
    calls = []

    def run_preset(params, band, code, vctrl, phase_error, n_first, n_second, step_at, stop, folder):
        calls.append((params, band, code, vctrl, phase_error, n_first, n_second, step_at, stop))
        return types.SimpleNamespace(ref_edges=ref, fb_edges=fb)

    fake_model = types.SimpleNamespace(check_params=lambda params: params, run_preset=run_preset)
    fake_blocks = types.SimpleNamespace(filter_values=lambda text, corner: {"r1_ohm": 4e3, "c1_f": 2e-11,
                                                                           "c2_f": 5e-13})
    monkeypatch.setattr(loop, "model_driver", lambda path: fake_model)
    monkeypatch.setattr(loop, "script_module", lambda name, path: fake_blocks)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    measured = {"corner": {"temp": 25, "rspread": 1.0, "cspread": 1.0, "cwire": 1.5e-16},
                "pump": {"code_up_a": [6e-6 * code for code in range(32)],
                         "code_dn_a": [6e-6 * code for code in range(32)], "reset_s": 7e-11},
                "vforce": {"r_ohm": 1.4e4}}
    env = {"corner": "tt", "vdd": 0.7, "netlist": tmp_path / "cells.spice"}
    result = loop.model_settling(env, 8, 17, 0.35, 2.1e-10, LINE_FIT, three_point_bands(), measured, DIVIDED,
                                 tmp_path / "out")
    assert result == loop.settle_timing(ref, fb, loop.SETTLE_END)
    sent = calls[0][0]

    # a 10 mV grid from 50 mV below the range to 50 mV above it, the chosen band from the fit itself
    volts = sent["vco"]["vctrl_v"]
    assert len(volts) == loop.MODEL_GRID_POINTS
    assert volts[0] == pytest.approx(0.15) and volts[-1] == pytest.approx(0.55)
    assert volts[1] - volts[0] == pytest.approx(0.01)
    assert sent["vco"]["freq_hz"][8][0] == pytest.approx(4.0e9 + 3.0e9 * (0.15 - 0.35))
    assert sent["vco"]["freq_hz"][8][20] == pytest.approx(4.0e9)

    # band 2 from the three-point sweep (1.2 GHz x (1 + v)), interpolated, held flat beyond it
    assert sent["vco"]["freq_hz"][2][5] == pytest.approx(1.2e9 * 1.2)
    assert sent["vco"]["freq_hz"][2][0] == pytest.approx(1.2e9 * 1.2)
    assert sent["pump"] is measured["pump"]
    assert sent["divider"]["counts"]["17"] == [17, 17, 17]
    assert calls[0][1:] == (8, 17, 0.35, 2.1e-10, 16, 17, loop.STEP_AT, loop.SETTLE_END)


def test_first_offset_is_the_first_pair_with_its_sign():
    ref = [4e-9 + k * 4e-9 for k in range(5)]
    assert loop.first_offset(ref, [edge - 213e-12 for edge in ref]) == pytest.approx(-213e-12)
    assert loop.first_offset(ref, [edge + 20e-12 for edge in ref[1:]]) == pytest.approx(20e-12)
    with pytest.raises(loop.measure.MeasureError):
        loop.first_offset(ref, [])


def test_divider_params_known_answer_and_unmeasured_n():
    params = loop.divider_params(DIVIDED)
    assert params["tested_hz"] == [4.0e9, 4.25e9, 5.0e9]
    assert params["counts"]["16"] == [16, 16, 16]
    assert params["counts"]["12"] == [-1, -1, -1]
    assert params["fmax_hz"] == 5.0e9


@pytest.mark.parametrize("wrong_at, fmax", [(4.25e9, 4.0e9), (4.0e9, 0.0)])
def test_divider_params_miscount_stops_fmax(wrong_at, fmax):
    divided = [(divide, hertz, [divide - 1, divide - 1] if (divide, hertz) == (17, wrong_at) else counts)
               for divide, hertz, counts in DIVIDED]
    params = loop.divider_params(divided)
    assert params["counts"]["17"][params["tested_hz"].index(wrong_at)] == 16
    assert params["fmax_hz"] == fmax


def test_divider_params_short_record_counts_as_missing():
    params = loop.divider_params([(16, 4.0e9, [16]), (17, 4.0e9, [])])
    assert params["counts"]["16"] == [-1] and params["counts"]["17"] == [-1]
    assert params["fmax_hz"] == 0.0


def test_model_driver_is_the_script_not_the_bench():
    driver = loop.model_driver(ROOT / "scripts" / "model.py")
    assert Path(driver.__file__) == ROOT / "scripts" / "model.py"
    assert hasattr(driver, "run_preset")


def test_compare_model_prints_only_real_figures(monkeypatch, capsys, tmp_path):
    transistors = {"settle_phase_ns": 200.0, "settle_freq_ns": 240.0, "first_offset_s": -2e-10}
    model = dict(transistors, settle_phase_ns=210.0, static_phase_ps=1.0, locked=1)
    measuring = types.SimpleNamespace(result=lambda: ({}, 1.0))
    monkeypatch.setattr(loop, "model_settling", lambda *arguments: model)
    loop.compare_model({"corner": "tt"}, 8, 16, 0.35, {"table": {}}, {}, measuring, DIVIDED, tmp_path,
                       dict(transistors, first_offset_s=-2e-10))
    assert capsys.readouterr().out.split("\n")[:2] == ["agree_phase_pct = 5.00", "agree_freq_pct = 0.00"]

    # without the divider check there is no model divider
    loop.compare_model({"corner": "tt"}, 8, 16, 0.35, {"table": {}}, {}, measuring, None, tmp_path, transistors)
    captured = capsys.readouterr()
    assert captured.out == "" and "divider check" in captured.err

    for error in (loop.ModelUnavailable("missing build/model/Vpll_model"), RuntimeError("model run failed"),
                  loop.measure.MeasureError("no fb edge")):
        def failing(*arguments, error=error):
            raise error
        monkeypatch.setattr(loop, "model_settling", failing)
        loop.compare_model({"corner": "tt"}, 8, 16, 0.35, {"table": {}}, {}, measuring, DIVIDED, tmp_path,
                           transistors)
        captured = capsys.readouterr()
        assert captured.out == ""
        assert str(error) in captured.err

    # a failed block run of the model's own comes out the same way
    def broken():
        raise loop.spicerun.SimulationError("pump run stopped")
    loop.compare_model({"corner": "tt"}, 8, 16, 0.35, {"table": {}}, {}, types.SimpleNamespace(result=broken),
                       DIVIDED, tmp_path, transistors)
    captured = capsys.readouterr()
    assert captured.out == "" and "pump run stopped" in captured.err


# operating point of the transistor decks

def test_transistor_run_holds_the_latch_only_after_a_singular_matrix(monkeypatch, tmp_path):
    outcomes = ["Warning: singular matrix:  check node n.xloop.xmcounter.n78#t", None]
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if outcomes[len(decks) - 1]:
            raise loop.spicerun.SimulationError(outcomes[len(decks) - 1])
        return "log", 2.0

    monkeypatch.setattr(loop.spicerun, "run", run)
    build = lambda latch: "deck" + (" " + loop.LATCH_START if latch else "")  # noqa: E731
    assert loop.run_transistors(build, tmp_path, "prerun") == ("log", 2.0)
    assert decks == ["deck", "deck " + loop.LATCH_START]

    decks.clear()
    outcomes[:] = [None]
    loop.run_transistors(build, tmp_path, "ten")
    assert decks == ["deck"]


@pytest.mark.parametrize("first, second", [("singular matrix: node a", "singular matrix: node b"),
                                           ("timestep too small", None)])
def test_transistor_run_fails_on_a_second_singular_matrix_or_another_error(monkeypatch, tmp_path, first, second):
    outcomes = [first, second]
    seen = []

    def run(text, folder, name):
        seen.append(text)
        if outcomes[len(seen) - 1]:
            raise loop.spicerun.SimulationError(outcomes[len(seen) - 1])
        return "log", 1.0

    monkeypatch.setattr(loop.spicerun, "run", run)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.run_transistors(lambda latch: str(latch), tmp_path, "ten")


def test_transistor_deck_holds_the_latch_when_asked():
    env = {"corner": "tt", "vdd": 0.7, "header": "h", "netlist": "n"}
    plain = loop.transistor_deck(env, 8, 16, 0.35, 10e-9, None, None, "prerun")
    held = loop.transistor_deck(env, 8, 16, 0.35, 10e-9, None, None, "prerun", latch=True)
    assert loop.LATCH_START not in plain
    ic = [line for line in held.splitlines() if line.startswith(".ic")]
    assert len(ic) == 1 and ic[0].endswith(loop.LATCH_START)


# each seed's static phase and spur
class Done:
    def __init__(self, value=None, error=None):
        self.value, self.error = value, error

    def result(self):
        if self.error:
            raise self.error
        return self.value


def test_seed_figures_print_both_rows_for_each_seed_in_order(capsys):
    loop.seed_figures([(1, Done({"offset_ps": -4.25, "spur_dbc": -61.5, "cpu_s": 20.0})),
                       (2, Done({"offset_ps": 11.5, "spur_dbc": -70.25, "cpu_s": 22.0}))])
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in lines] == ["static_phase_ps", "spur_dbc"] * 2
    assert [float(value) for _, value in lines] == pytest.approx([-4.25, -61.5, 11.5, -70.25])


def test_seed_figures_without_seeds_print_nothing(capsys):
    loop.seed_figures([])
    assert capsys.readouterr().out == ""


def test_seed_figures_failed_seed_stops_the_bench():
    with pytest.raises(spicerun.SimulationError):
        loop.seed_figures([(1, Done(error=spicerun.SimulationError("no operating point")))])


# step guard of the settling run

GUARD_TEST_STOP = 8e-9


def guard_steps(tmp_path, psi=0.25, rate_ghz=0.25, tstep=5.5e-9):
    """Time points of a deck that holds only the compiled step guard, with psi and the fb rate held by
    sources. With psi = 0.25 the fb edges fall at 1, 5 ns and rise at 3, 7 ns, the reference's rise at 0, 4, 8 ns
    and fall at 2, 6 ns."""
    import numpy
    guard = loop.step_guard(tmp_path / "guard")
    deck = "\n".join([
        "* step guard alone",
        f"vpsi psi 0 {psi}", f"vrate rate 0 {rate_ghz}",
        "Nguard psi rate guard_model",
        f".model guard_model step_guard fref=250e6 tstep={tstep}",
        f".tran 1p {GUARD_TEST_STOP} 0 200p",
        ".control", f"pre_osdi {guard}", "run", "wrdata steps.dat v(psi)", ".endc", ".end"]) + "\n"
    spicerun.run(deck, tmp_path, "steps")
    return numpy.loadtxt(tmp_path / "steps.dat")[:, 0]


def inside(moment, windows):
    return any(start <= moment < stop for start, stop in windows)


def test_step_guard_holds_the_step_around_every_edge(tmp_path):
    import numpy
    time = guard_steps(tmp_path)
    steps = numpy.diff(time)
    rising = [0.0, 3e-9, 4e-9, 7e-9, 8e-9]
    fb_falling = [1e-9, 5e-9]
    ref_falling = [2e-9, 6e-9]
    windows = ([(edge - 60e-12, edge + 250e-12) for edge in rising + ref_falling]
               + [(edge - 60e-12, edge + 60e-12) for edge in fb_falling] + [(5.44e-9, 5.56e-9)])
    held = [step for start, step in zip(time[:-1], steps) if inside(start, windows)]
    assert held and max(held) <= 4.001e-12
    # no step runs into a window from outside by more than the held step
    for start, stop in zip(time[:-1], time[1:]):
        if not inside(start, windows):
            assert not any(start < first and stop > first + 4.001e-12 for first, _ in windows)
    assert steps.max() >= 150e-12


# 150 ps after the rising fb edge at 3 ns the step is still held, 150 ps after the falling one at 1 ns not; vwin
# decides on the reference's falling edge at 2 ns, so that one is held as long as a rising edge, unlike fb's at 5 ns
@pytest.mark.parametrize("held_at, free_at", [(3.15e-9, 1.15e-9), (2.15e-9, 5.15e-9)])
def test_step_guard_windows_after_falling_edges(tmp_path, held_at, free_at):
    import numpy
    time = guard_steps(tmp_path)
    steps = numpy.diff(time)
    assert steps[numpy.searchsorted(time, held_at)] <= 4.001e-12 < steps[numpy.searchsorted(time, free_at)]


def test_step_guard_follows_psi_and_the_rate(tmp_path):
    import numpy
    # at psi = 0 the fb edges sit on the reference's, so nothing is held at 1 or 3 ns
    time = guard_steps(tmp_path, psi=0.0)
    steps = numpy.diff(time)
    assert steps[numpy.searchsorted(time, 3.0e-9)] > 4.001e-12
    assert steps[numpy.searchsorted(time, 4.0e-9)] <= 4.001e-12


def test_step_guard_that_does_not_compile_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "STEP_GUARD_VA", "module broken(")
    with pytest.raises(spicerun.SimulationError):
        loop.step_guard(tmp_path)


def test_step_guard_without_openvaf_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        loop.step_guard(tmp_path)


def test_settle_deck_loads_the_guard_and_steps_to_the_limit(tmp_path):
    env = {"corner": "tt", "vdd": 0.7, "header": "h", "netlist": "n"}
    deck = loop.settle_deck(env, fit(), 16, 0.35, tmp_path / "step_guard.osdi")
    lines = deck.splitlines()
    assert f"pre_osdi {(tmp_path / 'step_guard.osdi').resolve()}" in lines
    assert lines.index(f"pre_osdi {(tmp_path / 'step_guard.osdi').resolve()}") < lines.index("run")
    tran = [line for line in lines if line.startswith(".tran")]
    assert tran == [f".tran 1p {loop.SETTLE_END:.6g} 0 {loop.SETTLE_MAX_STEP:.6g}"]


# pre-run of the transistor decks

def test_align_places_the_reference_on_the_first_fb_edge_of_a_short_pre_run(monkeypatch, tmp_path):
    import numpy
    decks = []

    def run(build, folder, name):
        decks.append(build(False))
        return "log", 1.0

    monkeypatch.setattr(loop, "run_transistors", run)
    time = numpy.arange(0, 5e-9, 1e-12)
    # an fb edge at 0.2 ns, before the alignment looks, and the first one it takes at 2.0 ns
    fb = numpy.interp(time, [0, 0.19e-9, 0.21e-9, 0.99e-9, 1.01e-9, 1.99e-9, 2.01e-9],
                      [0, 0, 0.7, 0.7, 0, 0, 0.7])
    columns = {name: numpy.zeros_like(time) for name in loop.TRANSISTOR_COLUMNS}
    columns["fb"] = fb
    monkeypatch.setattr(loop.waves, "read_unique", lambda path, names: (time, columns))
    env = {"corner": "tt", "vdd": 0.7, "header": "h", "netlist": "n"}
    enable_at, stop, cpu = loop.align(env, 8, 16, 0.35, tmp_path, 20e-12, 10, "ten")
    pre, main = decks
    assert [line for line in pre.splitlines() if line.startswith(".tran")] == [".tran 2p 5e-09 0 2p"]
    # the lead, 20 ps for refbuf and half the source's 30 ps edge ahead of fb
    ref_delay = 2.0e-9 - 20e-12 - 20e-12 - 15e-12
    assert f"pulse(0 {{vdd}} {ref_delay:.6g} 3e-11 3e-11" in main
    assert enable_at == pytest.approx(ref_delay + 6e-9)
    assert stop == pytest.approx(enable_at + 41e-9)
    assert cpu == 2.0


def test_align_without_an_fb_edge_in_the_pre_run_fails(monkeypatch, tmp_path):
    import numpy
    monkeypatch.setattr(loop, "run_transistors", lambda build, folder, name: ("log", 1.0))
    time = numpy.arange(0, 5e-9, 1e-12)
    columns = {name: numpy.zeros_like(time) for name in loop.TRANSISTOR_COLUMNS}
    monkeypatch.setattr(loop.waves, "read_unique", lambda path, names: (time, columns))
    env = {"corner": "tt", "vdd": 0.7, "header": "h", "netlist": "n"}
    with pytest.raises(spicerun.SimulationError):
        loop.align(env, 8, 16, 0.35, tmp_path, 20e-12, 10, "ten")


# netlists of the nominal and seeded runs

CELLS = """.subckt inv a y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=2
Np2 y a vdd vdd pmos_lvt l=20n nfin=2
Nn1 y a vss vss nmos_lvt l=20n nfin=2
.ends
"""


def merged_env(tmp_path):
    import netlists
    (tmp_path / "cells.spice").write_text(CELLS)
    env = {"dir": tmp_path, "corner": "tt", "vdd": 0.7, "header": tmp_path / "h", "netlist": tmp_path / "cells.spice"}
    return netlists.nominal(env)


def test_seed_phase_seeds_every_parallel_copy_of_a_merged_env(monkeypatch, tmp_path):
    env = merged_env(tmp_path)
    seen = {}

    def zero_charge(env, netlist, folder, code, vctrl, kvco):
        seen["text"] = Path(netlist).read_text()
        return {"offset_ps": 1.0}

    monkeypatch.setattr(loop.pump_seeds, "zero_charge", zero_charge)
    assert loop.seed_phase(env, 3, 16, 0.35, 3e9, tmp_path / "seeds") == {"offset_ps": 1.0}
    devices = [line for line in seen["text"].splitlines() if line.startswith("N")]
    assert len(devices) == 3 and all("delvtrand=" in line for line in devices)


def test_model_blocks_run_on_the_env_netlist(monkeypatch, tmp_path):
    env = merged_env(tmp_path)
    seen = []
    fake = types.SimpleNamespace(
        corner_environment=lambda: {"netlist": tmp_path / "cells.spice", "temp": 25.0},
        run_pump=lambda corner, folder: (seen.append(corner["netlist"]), ({"code_up_a": []}, 1.0))[1],
        run_reset=lambda corner, folder: (seen.append(corner["netlist"]), ({"reset_s": 6e-11}, 2.0))[1],
        run_vforce=lambda corner, folder: (seen.append(corner["netlist"]), ({"r_ohm": 1e3}, 3.0))[1])
    monkeypatch.setattr(loop, "model_parts", lambda: ({"blocks": tmp_path / "b.py"}, []))
    monkeypatch.setattr(loop, "script_module", lambda name, path: fake)
    measured, cpu = loop.model_blocks(env, tmp_path / "blocks")
    assert seen == [env["netlist"]] * 3 and env["netlist"] != tmp_path / "cells.spice"
    assert measured["corner"]["temp"] == 25.0 and measured["pump"]["reset_s"] == 6e-11
    assert cpu == 6.0


# the bench's own CPU

def test_bench_cpu_counts_the_simulator_processes(capsys):
    import subprocess
    before = loop.bench_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert loop.bench_cpu() > before
    loop.print_bench_cpu()
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "bench_cpu_s" and float(value) >= before


def test_vwin_latches_start_with_both_outputs_low():
    # vhi and vlo follow hi_q and lo_q, so their complements start high
    assert loop.vwin_start(0.665) == "v(xloop.xvwin.hi_qb)=0.665 v(xloop.xvwin.lo_qb)=0.665"


def test_settle_methods_start_at_trap_and_the_header_can_take_gear():
    assert loop.SETTLE_METHODS[0] == "trap" and "gear" in loop.SETTLE_METHODS
    header = loop.header({"header": "h.spice", "netlist": "n.spice", "corner": "tt"})
    assert header.count(".option method=trap") == 1


def test_neutral_sections_pass_the_model_checks():
    import json
    sys.path.insert(0, str(ROOT / "scripts"))
    import model as real_model
    sections = loop.neutral_sections(0.7, 16)
    assert sections["vwin"]["hi_v"] == pytest.approx(0.5075) and sections["vwin"]["lo_v"] == pytest.approx(0.1925)
    assert sections["preset"]["tap_v"][0] == pytest.approx(0.21) and sections["preset"]["tap_v"][15] == pytest.approx(0.4725)
    assert all(value == 1.0 for band in sections["drift"]["temp_ratio"] for row in band for value in row)
    params = json.loads((ROOT / "tests" / "cases" / "params_synthetic.json").read_text())
    params.update(loop.neutral_sections(params["vdd"], 16))
    real_model.check_params(params)
