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
LAYOUT = {line: (f"bk{line}", f"ring{line % 3}") for line in range(15)}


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


# coupling capacitor

def test_window_mean_of_known_waveforms():
    time = uneven_grid(3e-9)
    assert bench.window_mean(time, numpy.full(time.size, 0.31), 0.4e-9, 2.1e-9) == pytest.approx(0.31, abs=1e-12)
    assert bench.window_mean(time, 2e8 * time, 0.5e-9, 1.5e-9) == pytest.approx(0.2, abs=1e-6)
    square = clock(time, 0.3)
    assert bench.window_mean(time, square, 50 * PS, 50 * PS + 10 * PERIOD) == pytest.approx(0.3 * VDD, abs=2e-4)


@pytest.mark.parametrize("start, stop", [(1e-9, 0.5e-9), (0.5e-9, 0.5e-9), (-1e-9, 1e-9), (1e-9, 4e-9),
                                         (float("nan"), 1e-9)])
def test_window_mean_refuses_a_bad_window(start, stop):
    time = uneven_grid(3e-9)
    with pytest.raises(MeasureError):
        bench.window_mean(time, numpy.zeros(time.size), start, stop)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], ["0", "x", "1"]),
])
def test_window_mean_of_a_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        bench.window_mean(time, value, 0.2e-9, 1.8e-9)


def test_gap_sign_both_ways():
    time = uneven_grid(3e-9)
    osc = clock(time, 0.5)
    node_a = 0.33 + 0.05 * clock(time, 0.4) / VDD
    higher = node_a + 0.005
    assert bench.charge_gap(time, osc, node_a, higher, VDD / 2, 0.4e-9, 5) == pytest.approx(0.005, abs=1e-9)
    assert bench.charge_gap(time, osc, higher, node_a, VDD / 2, 0.4e-9, 5) == pytest.approx(-0.005, abs=1e-9)


def test_gap_over_whole_cycles_ignores_the_phase():
    # b is a square wave, a its mean: whole cycles give no gap wherever the window begins
    time = uneven_grid(3e-9)
    osc = clock(time, 0.5, first=80 * PS)
    node_b = clock(time, 0.5, first=130 * PS)
    node_a = numpy.full(time.size, 0.5 * VDD)
    assert abs(bench.charge_gap(time, osc, node_a, node_b, VDD / 2, 0.3e-9, 6)) < 2e-4


def test_gap_needs_the_cycles():
    time = uneven_grid(2e-9)
    osc = clock(time, 0.5)
    with pytest.raises(MeasureError):
        bench.charge_gap(time, osc, osc, osc, VDD / 2, 0.6e-9, 8)


def test_next_charge_moves_a_towards_b():
    assert bench.next_charge(0.0, 0.0035) == pytest.approx(0.0035 / bench.CHARGE_GAIN)
    assert bench.next_charge(-0.010, -0.007) == pytest.approx(-0.010 - 0.007 / bench.CHARGE_GAIN)
    assert bench.next_charge(0.0, 0.004, gain=0.5) == pytest.approx(0.008)
    assert bench.next_charge(0.1, 0.2) == bench.CHARGE_LIMIT_V
    assert bench.next_charge(-0.1, -0.2) == -bench.CHARGE_LIMIT_V


def test_charge_gain_from_two_runs_at_one_point():
    runs = [(10, 0.3753, 0.0, -0.00744), (10, 0.3753, -0.0106, -0.00120)]
    assert bench.charge_gain(runs) == pytest.approx(0.589, abs=1e-3)
    assert bench.charge_gain(list(reversed(runs))) == pytest.approx(0.589, abs=1e-3)


def test_charge_gain_takes_the_latest_pair_and_skips_other_points():
    runs = [(10, 0.35, 0.0, -0.010), (10, 0.35, -0.010, -0.004), (10, 0.38, -0.013, -0.002),
            (10, 0.38, -0.020, 0.002)]
    assert bench.charge_gain(runs) == pytest.approx(0.571, abs=1e-3)
    assert bench.charge_gain(runs[:3]) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("runs", [[], [(10, 0.35, 0.0, -0.01)], [(10, 0.35, 0.0, -0.01), (10, 0.36, -0.01, 0.0)],
                                  [(10, 0.35, 0.0, -0.01), (11, 0.35, -0.01, 0.0)],
                                  [(10, 0.35, 0.0, -0.01), (10, 0.35, -0.001, -0.009)],
                                  [(10, 0.35, 0.0, -0.01), (10, 0.35, -0.01, -0.02)],
                                  [(10, 0.35, 0.0, -0.02), (10, 0.35, -0.01, 0.0)]])
def test_charge_gain_falls_back_to_the_default(runs):
    assert bench.charge_gain(runs) == bench.CHARGE_GAIN


@pytest.mark.parametrize("start, gap, gain", [(float("nan"), 0.0, 0.7), (0.0, float("inf"), 0.7), (0.0, None, 0.7),
                                              (0.0, 0.001, 0.0), (0.0, 0.001, -0.7)])
def test_next_charge_refuses_bad_input(start, gap, gain):
    with pytest.raises(MeasureError):
        bench.next_charge(start, gap, gain=gain)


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
        return {"freq": f(vctrl), "tag": len(calls), "settled": True}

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


def test_an_unsettled_run_on_target_is_repeated_in_place():
    calls, settled = [], iter([False, False, True])

    def run(vctrl):
        calls.append(vctrl)
        return {"freq": linear()(vctrl), "settled": next(settled) if len(calls) > 1 else False}

    vctrl, _, points = bench.search(run, 0.35, 4e9 / 4.8e9, 5.0e9, 0.2, 0.5)
    assert len(calls) == 4 and calls[1] == calls[2] == calls[3] == pytest.approx(0.4, abs=1e-6)
    assert vctrl == calls[-1] and len(points) == 4


def test_a_run_that_never_settles_fails():
    def run(vctrl):
        return {"freq": 5.0e9, "settled": False}

    with pytest.raises(MeasureError, match="no settled run"):
        bench.search(run, 0.38, 0.8, 5.0e9, 0.2, 0.5, runs=4)


def test_a_settled_run_off_target_is_not_taken():
    calls = []

    def run(vctrl):
        calls.append(vctrl)
        return {"freq": linear()(vctrl), "settled": True}

    vctrl, _, _ = bench.search(run, 0.30, 4e9 / 4.6e9, 5.0e9, 0.2, 0.5)
    assert len(calls) == 2 and abs(linear()(vctrl) / 5.0e9 - 1) <= bench.TOLERANCE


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
    text = bench.deck(ENV, Path("seeded.spice"), 10, 0.38, 10, "run.dat", "2p", LAYOUT)
    assert ".include seeded.spice" in text
    assert "Xoutbuf osc vload clk_out vload 0 outbuf" in text and "Xstub clk_out vload 0 clock_stub" in text
    assert "Cosc osc 0 {10*cwire}" in text and "Rctl vctrl_source vctrl {2k*rspread}" in text
    assert "Vctl vctrl_source 0 0.380000" in text
    assert "v(xoutbuf.a)=0.000000" in text and "v(xoutbuf.mb)" not in text
    assert f".tran 2p {10 / 5.0e9:.6e}" in text and ".option trtol=3" in text
    assert "v(xoutbuf.a) v(xoutbuf.b)" in text.split("wrdata")[1]
    assert " m=" not in text
    held = bench.deck(ENV, Path("seeded.spice"), 10, 0.38, 10, "run.dat", "1p", LAYOUT, latch=True)
    assert "v(xoutbuf.mb)=0" in held and ".tran 1p" in held


def test_deck_starts_a_and_the_off_plates():
    text = bench.deck(ENV, Path("n.spice"), 10, 0.38, 10, "run.dat", "2p", LAYOUT, charge=-0.0123)
    start = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xoutbuf.a)=-0.012300" in start
    # lines 0 to 9 are off in band 10; a plate on ring1 starts high, the others below ground
    assert f"v(xvco.bk1)={0.98 * VDD - 0.088:.4f}" in start and "v(xvco.bk0)=-0.0880" in start
    assert "v(xvco.bk9)=" in start and "v(xvco.bk10)=" not in start and "v(xvco.bk14)=" not in start
    assert "v(xvco.bk" not in bench.deck(ENV, Path("n.spice"), 0, 0.38, 10, "run.dat", "2p", LAYOUT)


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
        rows = numpy.column_stack([time, wave] * 5)
        numpy.savetxt(Path(folder) / f"{name}.dat", rows)
        return "log", 1.5

    monkeypatch.setattr(spicerun, "run", run)
    return calls


def simulate(tmp_path, memo=None):
    return bench.simulate(ENV, Path("n.spice"), 10, 0.38, 10, tmp_path, "probe", LAYOUT, memo=memo)


def test_clean_run_is_read_with_the_latch_free(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [None])
    time, waves, cpu = simulate(tmp_path)
    assert len(calls) == 1 and "v(xoutbuf.mb)" not in calls[0] and ".tran 2p" in calls[0]
    assert set(waves) == {"osc", "clk_out", "sink", "a", "b"} and time.size == 2001 and cpu >= 0


def test_singular_matrix_reruns_with_the_latch_held(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix: check node n.xoutbuf.n7#t", None])
    simulate(tmp_path)
    assert len(calls) == 2 and "v(xoutbuf.mb)=0" in calls[1]


def test_a_part_keeps_the_start_that_served_it(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix: check node n.xoutbuf.n7#t", None, None])
    memo = {"start": 0}
    simulate(tmp_path, memo)
    simulate(tmp_path, memo)
    assert len(calls) == 3 and "v(xoutbuf.mb)=0" in calls[2] and memo["start"] == 1


def test_failed_operating_point_reruns_with_the_latch_held(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: Transient op failed, timestep too small", None])
    simulate(tmp_path)
    assert len(calls) == 2 and "v(xoutbuf.mb)=0" in calls[1] and ".tran 2p" in calls[1]


def test_small_time_step_reruns_at_1ps(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Timestep too small", None])
    simulate(tmp_path)
    assert len(calls) == 2 and ".tran 1p" in calls[1] and "v(xoutbuf.mb)" not in calls[1]


def test_failed_operating_point_goes_on_to_the_plain_newton_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: Transient op failed, timestep too small", "singular matrix at node a",
                                   None])
    simulate(tmp_path)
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
        simulate(tmp_path)


def test_missing_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name, thermal_recovery=False: ("log", 1.0))
    with pytest.raises(MeasureError):
        simulate(tmp_path)


def waves_of(osc_period=PERIOD, clk_duty=0.48, sink_duty=0.47, node_a=0.35, node_b=0.352):
    time = uneven_grid(2e-9)
    return time, {"osc": clock(time, 0.5, period=osc_period), "clk_out": clock(time, clk_duty, first=70 * PS),
                  "sink": clock(time, sink_duty, first=90 * PS), "a": numpy.full(time.size, node_a),
                  "b": numpy.full(time.size, node_b)}


def runner_on(monkeypatch, tmp_path, waves, charge=0.0):
    """A runner whose runs return waves, or each of a list of waves in turn."""
    runner = bench.Runner(ENV, Path("n.spice"), tmp_path, "seed001", LAYOUT, charge=charge)
    starts = []
    sequence = waves if isinstance(waves, list) else None

    def simulate(env, netlist, band, vctrl, cycles, folder, name, layout, charge, memo):
        starts.append(charge)
        time, value = sequence[len(starts) - 1] if sequence else waves
        return time, value, 0.0

    monkeypatch.setattr(bench, "simulate", simulate)
    return runner, starts


def test_duty_run_measures_and_moves_the_start_of_a(monkeypatch, tmp_path):
    runner, starts = runner_on(monkeypatch, tmp_path, waves_of(), charge=-0.004)
    figures = runner.duty(10, 0.38)
    assert figures["duty"] == pytest.approx(48.0, abs=0.05) and figures["sink"] == pytest.approx(47.0, abs=0.05)
    assert figures["freq"] == pytest.approx(5.0e9, rel=1e-4)
    assert figures["gap"] == pytest.approx(0.002, abs=1e-9) and not figures["settled"]
    assert figures["charge"] == -0.004 and runner.charge == pytest.approx(-0.004 + 0.002 / bench.CHARGE_GAIN)
    runner.duty(10, 0.38)
    assert starts == [-0.004, pytest.approx(-0.004 + 0.002 / bench.CHARGE_GAIN)]


def test_duty_run_uses_the_part_gain_and_keeps_its_runs(monkeypatch, tmp_path):
    runner, _ = runner_on(monkeypatch, tmp_path, waves_of(), charge=-0.004)
    runner.gain = 0.5
    runner.duty(10, 0.38)
    assert runner.charge == pytest.approx(0.0) and runner.charges == [(10, 0.38, -0.004, pytest.approx(0.002))]


def test_a_part_measures_its_own_gain(monkeypatch, tmp_path):
    # the gap falls from 10 mV to 4 mV when a starts 10 mV higher: a gain of 0.6, so a goes on by 4 / 0.6 mV
    runner, starts = runner_on(monkeypatch, tmp_path, [waves_of(node_b=0.36), waves_of(node_b=0.354)])
    runner.gain = 1.0
    runner.duty(10, 0.38)
    assert runner.gain == 1.0 and runner.charge == pytest.approx(0.010)
    runner.duty(10, 0.38)
    assert runner.gain == pytest.approx(0.6) and runner.charge == pytest.approx(0.010 + 0.004 / 0.6)


def test_a_gain_out_of_bounds_is_not_taken(monkeypatch, tmp_path):
    runner, _ = runner_on(monkeypatch, tmp_path, waves_of(), charge=-0.004)
    runner.duty(10, 0.38)
    runner.duty(10, 0.38)
    assert runner.gain == bench.CHARGE_GAIN


def test_duty_run_with_a_small_gap_is_settled(monkeypatch, tmp_path):
    runner, _ = runner_on(monkeypatch, tmp_path, waves_of(node_b=0.3505))
    assert runner.duty(10, 0.38)["settled"]


def test_a_slow_run_gives_its_frequency_alone(monkeypatch, tmp_path):
    runner, _ = runner_on(monkeypatch, tmp_path, waves_of(osc_period=260 * PS), charge=0.003)
    figures = runner.duty(10, 0.38)
    assert figures == {"freq": pytest.approx(1 / (260 * PS), rel=1e-4), "settled": False}
    assert runner.charge == 0.003


def test_locked_returns_the_settled_run_on_target(monkeypatch, tmp_path):
    runner = bench.Runner(ENV, Path("n.spice"), tmp_path, "seed001", LAYOUT)
    monkeypatch.setattr(runner, "duty", lambda band, vctrl: {"freq": linear()(vctrl), "duty": 50.5, "sink": 50.3,
                                                              "settled": True})
    vctrl, figures, points = runner.locked(10, 0.35, 4e9 / 4.8e9, 0.2, 0.5)
    assert vctrl == pytest.approx(0.4, abs=1e-6) and figures["duty"] == 50.5 and len(points) == 2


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


def small_vco():
    """A vco cell with one switch and one capacitor for every band line, as vco_seeds.elements reads it."""
    lines = [".subckt vco vctrl " + " ".join(f"band[{k}]" for k in range(14, -1, -1)) + " osc vdd vss"]
    for line in range(15):
        lines += [f"Ccb{line} ring{line % 3} bk{line} {{10f*cspread}} m=1",
                  f"Nsw{line} bk{line} band[{line}] vss vss nmos_lvt l=20n nfin=4"]
    lines += ["Nb1p osc ring2 vdd vdd pmos_lvt l=20n nfin=4", "Nb1q osc ring2 vdd vdd pmos_lvt l=20n nfin=4", ".ends"]
    return "\n".join(lines) + "\n"


def test_a_failing_seed_fails_the_bench_after_the_others(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(small_vco())
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    netlists_run = []

    def frequency(self, band, vctrl):
        netlists_run.append(self.netlist)
        return 2.0e9 * 1.11 ** band * (1 + 0.8 * (vctrl - VDD / 2))

    def duty(self, band, vctrl):
        netlists_run.append(self.netlist)
        if self.prefix == "seed002":
            raise MeasureError("no 5.0 GHz run")
        return {"freq": 5.0e9, "duty": 48.0 if self.prefix == "seed003" else 51.0, "sink": 50.0, "settled": True,
                "charge": 0.0}

    monkeypatch.setattr(bench.Runner, "frequency", frequency)
    monkeypatch.setattr(bench.Runner, "duty", duty)
    with pytest.raises(MeasureError, match=r"1 of 3 seeds"):
        bench.main(["--seeds", "3"])
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed].count("duty_pct") == 2
    assert "duty_pct = 51" in printed and "duty_pct = 48" in printed
    assert any(line.startswith("bench_cpu_s = ") for line in printed)

    # the nominal part on the merged copy, every seed on a seeded copy of the full netlist
    assert netlists_run[0] == tmp_path / "cells_merged.spice"
    seeded = (tmp_path / "seed002" / "cells.spice").read_text()
    assert "delvtrand=" in seeded and seeded.count("Nb1") == 2
    assert tmp_path / "seed003" / "cells.spice" in netlists_run


def test_a_netlist_without_the_band_elements_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt l=20n nfin=2\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(spicerun.SimulationError):
        bench.main([])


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
