import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

import mismatch  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
PS = 1e-12
ENV = {"vdd": VDD, "header": Path("h.spice"), "netlist": Path("n.spice")}


def uneven_grid(stop, seed=5):
    steps = numpy.random.default_rng(seed).uniform(0.3 * PS, 1.5 * PS, int(stop / (0.9 * PS)) + 100)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def clock(time, duty, period=PERIOD, first=50 * PS, rise=6 * PS, fall=18 * PS):
    """Trapezoid clock starting low, rises centred at first + k period, falls duty later."""
    points_t, points_v = [time[0]], [0.0]
    at = first
    while at + period < time[-1]:
        points_t += [at - rise / 2, at + rise / 2, at + duty * period - fall / 2, at + duty * period + fall / 2]
        points_v += [0.0, VDD, VDD, 0.0]
        at += period
    points_t.append(time[-1])
    points_v.append(0.0)
    return numpy.interp(time, points_t, points_v)


# duty and frequency

def test_duty_of_a_30_percent_clock():
    time = uneven_grid(4e-9)
    duty, freq = bench.clock_figures(time, clock(time, 0.3), VDD / 2, 0.0, 12)
    assert duty == pytest.approx(30.0, abs=0.05)
    assert freq == pytest.approx(1 / PERIOD, rel=1e-4)


def test_duty_from_inside_a_high_time():
    time = uneven_grid(4e-9)
    duty, freq = bench.clock_figures(time, clock(time, 0.62, period=185 * PS), VDD / 2, 160 * PS, 10)
    assert duty == pytest.approx(62.0, abs=0.05)
    assert freq == pytest.approx(1 / (185 * PS), rel=1e-4)


def test_duty_needs_the_cycles_asked_for():
    time = uneven_grid(2e-9)
    with pytest.raises(MeasureError):
        bench.clock_figures(time, clock(time, 0.5), VDD / 2, 0.0, 12)


def test_duty_of_a_flat_line_fails():
    time = uneven_grid(2e-9)
    with pytest.raises(MeasureError):
        bench.clock_figures(time, numpy.full(time.size, VDD), VDD / 2, 0.0, 2)


@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
    ([0.0, 1e-12, 2e-12], [0.0, float("nan"), 1.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 2e-12], ["0", "x", "1"]),
])
def test_duty_of_a_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        bench.clock_figures(time, value, VDD / 2, 0.0, 1)


@pytest.mark.parametrize("cycles", [0, -1, 2.0, True, None])
def test_duty_cycles_must_be_a_count(cycles):
    time = uneven_grid(4e-9)
    with pytest.raises(MeasureError):
        bench.clock_figures(time, clock(time, 0.5), VDD / 2, 0.0, cycles)


def test_probe_frequency():
    time = uneven_grid(3e-9)
    value = clock(time, 0.5, period=400 * PS)
    assert bench.probe_frequency(time, value, VDD / 2, 500 * PS) == pytest.approx(2.5e9, rel=1e-4)
    with pytest.raises(MeasureError):
        bench.probe_frequency(time, value, VDD / 2, 2.2e-9)


# secant search

def linear(slope=4e9, at=5.0e9, centre=0.4):
    return lambda vctrl: at + slope * (vctrl - centre)


def test_secant_step_lands_on_a_linear_target():
    f = linear()
    points = [(0.30, f(0.30)), (0.35, f(0.35))]
    assert bench.next_vctrl(points, 5.0e9, 0.8, 0.2, 0.5) == pytest.approx(0.4, abs=1e-9)
    reverse = [(0.45, f(0.45)), (0.43, f(0.43))]
    assert bench.next_vctrl(reverse, 5.0e9, 0.8, 0.2, 0.5) == pytest.approx(0.4, abs=1e-9)


def test_first_step_follows_the_relative_gain():
    # 4.8 GHz and a gain of 0.5 per volt: 2.4 GHz/V, so 0.2 GHz more is 83.3 mV
    assert bench.next_vctrl([(0.3, 4.8e9)], 5.0e9, 0.5, 0.2, 0.5) == pytest.approx(0.3 + 0.2 / 2.4, abs=1e-9)
    assert bench.next_vctrl([(0.3, 5.24e9)], 5.0e9, 0.5, 0.2, 0.5) == pytest.approx(0.3 - 0.24 / 2.62, abs=1e-9)


def test_step_is_clamped_to_the_range():
    assert bench.next_vctrl([(0.45, 4.0e9)], 5.0e9, 0.8, 0.2, 0.5) == 0.5
    assert bench.next_vctrl([(0.25, 6.0e9)], 5.0e9, 0.8, 0.2, 0.5) == 0.2


@pytest.mark.parametrize("points", [
    [],
    [(0.3, 5.1e9), (0.35, 5.0e9)],
    [(0.3, float("nan"))],
    [(0.3, 0.0)],
])
def test_step_refuses_bad_points(points):
    with pytest.raises(MeasureError):
        bench.next_vctrl(points, 5.0e9, 0.8, 0.2, 0.5)


def test_step_refuses_a_falling_gain():
    with pytest.raises(MeasureError):
        bench.next_vctrl([(0.3, 4.8e9)], 5.0e9, -0.5, 0.2, 0.5)


def recorder(f):
    calls = []

    def run(vctrl):
        calls.append(vctrl)
        return {"freq": f(vctrl), "tag": len(calls)}

    return run, calls


def test_search_with_the_right_gain_takes_two_runs():
    run, calls = recorder(linear())
    vctrl, figures, points = bench.search(run, 0.35, 4e9 / 4.8e9, 5.0e9, 0.2, 0.5)
    assert len(calls) == 2 and vctrl == pytest.approx(0.4, abs=1e-6)
    assert figures["tag"] == 2 and points[0] == (0.35, pytest.approx(4.8e9))


def test_search_with_a_wrong_gain_recovers_by_secant():
    run, calls = recorder(linear())
    vctrl, _, _ = bench.search(run, 0.35, 0.3, 5.0e9, 0.2, 0.5, tolerance=0.0002)
    assert len(calls) == 3 and abs(run(vctrl)["freq"] / 5.0e9 - 1) < 0.0002


def test_search_first_step_uses_known_points():
    run, calls = recorder(linear())
    vctrl, _, _ = bench.search(run, 0.30, 0.3, 5.0e9, 0.2, 0.5, known=[(0.25, linear()(0.25))])
    assert len(calls) == 2 and vctrl == pytest.approx(0.4, abs=1e-6)


def test_search_stops_at_its_count():
    run, calls = recorder(linear())
    with pytest.raises(MeasureError, match="after 2 runs"):
        bench.search(run, 0.30, 0.1, 5.0e9, 0.2, 0.5, runs=2)
    assert len(calls) == 2


def test_search_outside_the_range_fails():
    run, calls = recorder(linear(at=6.0e9))
    with pytest.raises(MeasureError, match="outside"):
        bench.search(run, 0.35, 0.8, 5.0e9, 0.2, 0.5)
    assert len(calls) <= bench.MAX_RUNS


# band choice and worst seed

def test_nearest_band_both_ways():
    assert bench.nearest_band({9: 4.90e9, 10: 5.20e9}, 5.0e9) == 9
    assert bench.nearest_band({10: 5.20e9, 9: 4.70e9}, 5.0e9) == 10
    assert bench.nearest_band({10: 5.05e9, 9: 4.95e9}, 5.0e9) == 9


@pytest.mark.parametrize("frequencies", [{}, {3: float("nan")}, {3: None}, {3: -1.0}])
def test_nearest_band_refuses_bad_input(frequencies):
    with pytest.raises(MeasureError):
        bench.nearest_band(frequencies, 5.0e9)


def geometric(base=2.0e9, ratio=1.11):
    calls = []

    def probe(band):
        calls.append(band)
        return base * ratio ** band

    return probe, calls


def test_band_choice_by_bisection():
    probe, calls = geometric()
    band, measured = bench.choose_band(probe, 5.0e9)
    nearest = min(range(16), key=lambda code: abs(2.0e9 * 1.11 ** code - 5.0e9))
    assert band == nearest and len(calls) <= 6 and len(set(calls)) == len(calls)
    assert measured[band] == pytest.approx(2.0e9 * 1.11 ** band)


def test_band_choice_above_every_band_takes_the_top_one():
    probe, _ = geometric(base=1.0e9)
    assert bench.choose_band(probe, 5.0e9)[0] == 15


def test_band_choice_below_every_band_takes_the_bottom_one():
    probe, _ = geometric(base=6.0e9)
    assert bench.choose_band(probe, 5.0e9)[0] == 0


def test_band_choice_refuses_falling_bands():
    with pytest.raises(MeasureError):
        bench.choose_band(lambda band: 3.9e9 if band == 15 else 4.0e9, 5.0e9)


def test_widest_both_orders():
    assert bench.widest({1: 47.0, 2: 52.0}) == 1
    assert bench.widest({1: 52.0, 2: 47.0}) == 2
    assert bench.widest({4: 50.5, 5: 49.9}) == 4


@pytest.mark.parametrize("duties", [{}, {1: float("nan")}, {1: None}])
def test_widest_refuses_bad_input(duties):
    with pytest.raises(MeasureError):
        bench.widest(duties)


# deck and runs

def test_deck_loads_the_ring_like_the_loop():
    text = bench.deck(ENV, Path("seeded.spice"), 10, 0.38, 22, "run.dat", "2p")
    assert ".include seeded.spice" in text
    assert "Xoutbuf osc vload clk_out vload 0 outbuf" in text and "Xstub clk_out vload 0 clock_stub" in text
    assert "Cosc osc 0 {10*cwire}" in text and "Rctl vctrl_source vctrl {2k*rspread}" in text
    assert "Vctl vctrl_source 0 0.380000" in text
    assert "v(xoutbuf.a)=0" in text and "v(xoutbuf.mb)" not in text
    assert f".tran 2p {22 / 5.0e9:.6e}" in text
    assert " m=" not in text
    held = bench.deck(ENV, Path("seeded.spice"), 10, 0.38, 22, "run.dat", "1p", latch=True)
    assert "v(xoutbuf.mb)=0" in held and ".tran 1p" in held


def scripted(monkeypatch, outcomes):
    """spicerun.run replaced by one outcome a call: an error text to raise, or None to write a clock and pass."""
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if outcome:
            raise spicerun.SimulationError(outcome)
        time = numpy.linspace(0, 2e-9, 2001)
        wave = clock(time, 0.5)
        rows = numpy.column_stack([time, wave, time, wave, time, wave])
        numpy.savetxt(Path(folder) / f"{name}.dat", rows)
        return "log", 1.5

    monkeypatch.setattr(spicerun, "run", run)
    return calls


def test_clean_run_is_read_with_the_latch_free(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [None])
    time, waves, cpu = bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")
    assert len(calls) == 1 and "v(xoutbuf.mb)" not in calls[0] and ".tran 2p" in calls[0]
    assert set(waves) == {"osc", "clk_out", "sink"} and time.size == 2001 and cpu >= 0


def test_singular_matrix_reruns_with_the_latch_held(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix: check node n.xoutbuf.n7#t", None])
    bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")
    assert len(calls) == 2 and "v(xoutbuf.mb)=0" in calls[1]


def test_failed_operating_point_reruns_with_the_latch_held(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: Transient op failed, timestep too small", None])
    bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")
    assert len(calls) == 2 and "v(xoutbuf.mb)=0" in calls[1] and ".tran 2p" in calls[1]


def test_small_time_step_reruns_at_1ps(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Timestep too small", None])
    bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")
    assert len(calls) == 2 and ".tran 1p" in calls[1] and "v(xoutbuf.mb)" not in calls[1]


def test_failed_operating_point_goes_on_to_the_plain_newton_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: Transient op failed, timestep too small", "singular matrix at node a",
                                   None])
    bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")
    assert [("v(xoutbuf.mb)=0" in text, "noopiter" in text) for text in calls] == \
        [(False, True), (True, True), (True, False)]
    assert not any(".nodeset" in text for text in calls)


@pytest.mark.parametrize("outcomes", [["Error: no such model"], ["Timestep too small", "Timestep too small"],
                                      ["singular matrix", "singular matrix", "singular matrix"],
                                      ["singular matrix", "Error: Transient op failed, timestep too small",
                                       "Error: Transient op failed, timestep too small"]])
def test_failed_runs_raise(monkeypatch, tmp_path, outcomes):
    scripted(monkeypatch, outcomes + [None, None])
    with pytest.raises(spicerun.SimulationError):
        bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")


def test_missing_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name, thermal_recovery=False: ("log", 1.0))
    with pytest.raises(MeasureError):
        bench.simulate(ENV, Path("n.spice"), 10, 0.38, 13, tmp_path, "probe")


def test_locked_aims_the_short_runs(monkeypatch, tmp_path):
    runner = bench.Runner(ENV, Path("n.spice"), tmp_path, "seed001")
    aims = []
    monkeypatch.setattr(runner, "frequency", lambda band, vctrl: aims.append(vctrl) or {"freq": linear()(vctrl)})
    monkeypatch.setattr(runner, "duty", lambda band, vctrl: {"freq": linear()(vctrl) / 1.002, "duty": 50.0,
                                                              "sink": 50.0})
    vctrl, figures, _ = runner.locked(10, 0.35, 4e9 / 4.8e9, 0.2, 0.5, aim=5.01e9)
    assert linear()(vctrl) == pytest.approx(5.01e9, rel=1e-4) and len(aims) == 2
    assert figures["freq"] == pytest.approx(5.0e9, rel=3e-4)


def test_locked_fails_when_the_duty_run_drifts(monkeypatch, tmp_path):
    runner = bench.Runner(ENV, Path("n.spice"), tmp_path, "seed001")
    monkeypatch.setattr(runner, "frequency", lambda band, vctrl: {"freq": 5.0e9})
    monkeypatch.setattr(runner, "duty", lambda band, vctrl: {"freq": 5.03e9, "duty": 50.0, "sink": 50.0})
    with pytest.raises(MeasureError, match="duty run"):
        runner.locked(10, 0.38, 0.8, 0.2, 0.5)


# options and environment

def test_seed_options():
    assert bench.seeds_given([]) == list(mismatch.SEEDS)
    assert bench.seeds_given(["--seeds", "100"]) == list(range(1, 101))
    with pytest.raises(SystemExit):
        bench.seeds_given(["--seeds", "0"])
    with pytest.raises(SystemExit):
        bench.seeds_given(["--seeds", "ten"])


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.SimulationError):
        bench.main([])


def test_gain_guess_is_relative():
    assert 0.2 < bench.GAIN_GUESS < 2 and math.isfinite(bench.GAIN_GUESS)


def test_a_failing_seed_fails_the_bench_after_the_others(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt l=20n nfin=2\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))

    def frequency(self, band, vctrl):
        return {"freq": 2.0e9 * 1.11 ** band * (1 + 0.8 * (vctrl - VDD / 2))}

    def duty(self, band, vctrl):
        if self.prefix == "seed002":
            raise MeasureError("no 5.0 GHz run")
        return {"freq": 5.0e9, "duty": 48.0 if self.prefix == "seed003" else 51.0, "sink": 50.0}

    monkeypatch.setattr(bench.Runner, "frequency", frequency)
    monkeypatch.setattr(bench.Runner, "duty", duty)
    with pytest.raises(MeasureError, match=r"1 of 3 seeds"):
        bench.main(["--seeds", "3"])
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed].count("duty_pct") == 2
    assert "duty_pct = 51" in printed and "duty_pct = 48" in printed
    assert (tmp_path / "cells_seed002.spice").is_file()


def test_neighbour_steps_towards_the_target():
    assert bench.neighbour(10, 4.96e9, 5.0e9) == 11
    assert bench.neighbour(10, 5.02e9, 5.0e9) == 9
    with pytest.raises(MeasureError):
        bench.neighbour(15, 4.9e9, 5.0e9)
    with pytest.raises(MeasureError):
        bench.neighbour(0, 5.1e9, 5.0e9)


def test_search_outside_the_band_says_how_far_it_came():
    with pytest.raises(bench.BandMissed) as missed:
        bench.search(lambda v: {"freq": 4.0e9 + 1e9 * v}, 0.3, 0.7, 5.0e9, 0.2, 0.5)
    assert missed.value.freq == pytest.approx(4.5e9)


def missing_until(reach, freqs):
    """locked(band) for a part whose 5.0 GHz lies in band reach; freqs[band] is how near each other band came."""
    calls = []

    def locked(band):
        calls.append(band)
        if band != reach:
            raise bench.BandMissed(f"band {band} misses", freqs[band])
        return band * 0.01, {"duty": 50.0}, []

    return locked, calls


def test_a_seed_steps_up_two_bands():
    locked, calls = missing_until(12, {10: 4.6e9, 11: 4.85e9})
    tried = []
    vctrl, _, _ = bench.step_bands(locked, 10, tried)
    assert calls == [10, 11, 12] and tried == [10, 11, 12] and vctrl == pytest.approx(0.12)


def test_a_seed_steps_down_two_bands():
    locked, _ = missing_until(8, {10: 5.4e9, 9: 5.15e9})
    tried = []
    bench.step_bands(locked, 10, tried)
    assert tried == [10, 9, 8]


def test_a_seed_on_target_takes_no_step():
    locked, _ = missing_until(10, {})
    tried = []
    bench.step_bands(locked, 10, tried)
    assert tried == [10]


def test_a_target_between_two_bands_fails():
    locked, calls = missing_until(99, {10: 4.9e9, 11: 5.1e9})
    with pytest.raises(MeasureError, match="between bands 10 and 11"):
        bench.step_bands(locked, 10, [])
    assert calls == [10, 11]


def test_stepping_beyond_the_top_band_fails():
    locked, calls = missing_until(99, {14: 4.5e9, 15: 4.8e9})
    with pytest.raises(MeasureError, match="no band beyond 15"):
        bench.step_bands(locked, 14, [])
    assert calls == [14, 15]
