import math
import sys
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
])
def test_failed_run_lines_are_caught(line):
    assert spicerun.FAILURES.search("Circuit: * deck\n" + line + "\n")


def test_singular_matrix_fails_even_when_recovered():
    text = "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
    assert spicerun.FAILURES.search(text)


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
