import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("outbuf_bench", ROOT / "benches" / "outbuf.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
PS = 1e-12


def uneven_grid(stop, seed=3):
    steps = numpy.random.default_rng(seed).uniform(0.2 * PS, 1.0 * PS, int(stop / (0.6 * PS)) + 100)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def square(time, edges, rise=10 * PS, fall=10 * PS):
    """Trapezoid that starts low and whose edges (alternately rising and falling) are centred on edges."""
    points_t, points_v = [time[0]], [0.0]
    for index, at in enumerate(edges):
        width = rise if index % 2 == 0 else fall
        low, high = (0.0, VDD) if index % 2 == 0 else (VDD, 0.0)
        points_t += [at - width / 2, at + width / 2]
        points_v += [low, high]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return numpy.interp(time, points_t, points_v)


def clock_edges(first, cycles, duty, period=PERIOD):
    edges = []
    for index in range(cycles):
        edges += [first + index * period, first + (index + duty) * period]
    return edges


# duty cycle

def test_duty_known_value():
    time = uneven_grid(4e-9)
    value = square(time, clock_edges(100 * PS, 18, 0.3), rise=8 * PS, fall=20 * PS)
    assert bench.duty_cycle(time, value, VDD / 2, 0.0, 10) == pytest.approx(30.0, abs=0.05)


def test_duty_starting_inside_a_high_time():
    time = uneven_grid(4e-9)
    value = square(time, clock_edges(100 * PS, 18, 0.62))
    assert bench.duty_cycle(time, value, VDD / 2, 150 * PS, 10) == pytest.approx(62.0, abs=0.05)


def test_duty_too_few_cycles():
    time = uneven_grid(2e-9)
    value = square(time, clock_edges(100 * PS, 5, 0.5))
    with pytest.raises(MeasureError):
        bench.duty_cycle(time, value, VDD / 2, 0.0, 10)


@pytest.mark.parametrize("case", ["flat", "nan", "short", "zero_cycles"])
def test_duty_bad_input(case):
    time = uneven_grid(4e-9)
    value = square(time, clock_edges(100 * PS, 18, 0.5))
    cycles = 10
    if case == "flat":
        value = numpy.full_like(time, 0.3)
    elif case == "nan":
        value[len(value) // 2] = math.nan
    elif case == "short":
        value = value[:-1]
    else:
        cycles = 0
    with pytest.raises(MeasureError):
        bench.duty_cycle(time, value, VDD / 2, 0.0, cycles)


# delay and edges

def test_delay_mean_of_rise_and_fall():
    time = uneven_grid(4e-9)
    source = square(time, clock_edges(100 * PS, 18, 0.5))
    edges = clock_edges(100 * PS, 18, 0.5)
    later = [at + (30 * PS if index % 2 == 0 else 50 * PS) for index, at in enumerate(edges)]
    sink = square(time, later, rise=15 * PS, fall=25 * PS)
    assert bench.propagation_delay(time, source, sink, VDD / 2, 0.0, 10) == pytest.approx(40 * PS, abs=0.1 * PS)


def test_delay_has_no_edge_after():
    time = uneven_grid(3e-9)
    source = square(time, clock_edges(100 * PS, 12, 0.5))
    sink = square(time, [at + 30 * PS for at in clock_edges(100 * PS, 4, 0.5)])
    with pytest.raises(MeasureError):
        bench.propagation_delay(time, source, sink, VDD / 2, 0.0, 10)


@pytest.mark.parametrize("rise, fall", [(10 * PS, 20 * PS), (20 * PS, 10 * PS)])
def test_edge_times_both_orders(rise, fall):
    time = uneven_grid(4e-9)
    value = square(time, clock_edges(100 * PS, 18, 0.5), rise=rise, fall=fall)
    measured = bench.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 0.0, 10)
    assert measured == pytest.approx((0.6 * rise, 0.6 * fall), abs=0.05 * PS)


def test_edge_levels_reversed():
    time = uneven_grid(4e-9)
    value = square(time, clock_edges(100 * PS, 18, 0.5))
    with pytest.raises(MeasureError):
        bench.edge_times(time, value, 0.8 * VDD, 0.2 * VDD, 0.0, 10)


# runt pulses

def test_clean_clock_has_no_runt():
    time = uneven_grid(3e-9)
    value = square(time, clock_edges(100 * PS, 12, 0.5))
    count, shortest = bench.runt_pulses(time, value, VDD / 2, PERIOD, 0.0, time[-1])
    assert count == 0
    assert shortest == pytest.approx(0.5 * PERIOD, abs=0.1 * PS)


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_runts_both_orders(order):
    time = uneven_grid(3e-9)
    edges = clock_edges(100 * PS, 12, 0.5)
    short_high = (edges[4], edges[4] + 0.2 * PERIOD)
    short_low = (edges[15], edges[15] + 0.3 * PERIOD)
    if order == "low_first":
        short_low = (edges[5], edges[5] + 0.3 * PERIOD)
        short_high = (edges[14], edges[14] + 0.2 * PERIOD)
    # cut one high time to 20 % of a period and one low time to 30 %
    edges[edges.index(short_high[0]) + 1] = short_high[1]
    edges[edges.index(short_low[0]) + 1] = short_low[1]
    value = square(time, edges, rise=5 * PS, fall=5 * PS)
    count, shortest = bench.runt_pulses(time, value, VDD / 2, PERIOD, 0.0, time[-1])
    assert count == 2
    assert shortest == pytest.approx(0.2 * PERIOD, abs=0.1 * PS)


def test_runt_threshold():
    time = uneven_grid(3e-9)
    edges = clock_edges(100 * PS, 12, 0.5)
    edges[5] = edges[4] + 0.45 * PERIOD
    edges[9] = edges[8] + 0.35 * PERIOD
    value = square(time, edges, rise=5 * PS, fall=5 * PS)
    count, _ = bench.runt_pulses(time, value, VDD / 2, PERIOD, 0.0, time[-1])
    assert count == 1


@pytest.mark.parametrize("case", ["window", "period", "nan"])
def test_runt_bad_input(case):
    time = uneven_grid(3e-9)
    value = square(time, clock_edges(100 * PS, 12, 0.5))
    period, stop = PERIOD, time[-1]
    if case == "window":
        stop = time[-1] + 1e-9
    elif case == "period":
        period = 0.0
    else:
        value[100] = math.nan
    with pytest.raises(MeasureError):
        bench.runt_pulses(time, value, VDD / 2, period, 0.0, stop)


# gate following oe

def gated_run(keep_running=False):
    points, stop = bench.gate_schedule(PERIOD)
    time = uneven_grid(stop + PERIOD)
    oe = numpy.interp(time, [at for at, _ in points], [level * VDD for _, level in points])
    edges = []
    for index in range(int(stop / PERIOD)):
        rise = index * PERIOD + 20 * PS
        # the gate passes a whole cycle when oe was high 1.5 periods earlier
        if keep_running or numpy.interp(rise - 1.5 * PERIOD, time, oe) > VDD / 2:
            edges += [rise, rise + PERIOD / 2]
    return time, {"oe": oe, "sink": square(time, edges)}


def test_gate_that_follows():
    time, waves = gated_run()
    assert bench.gate_follows(time, waves, VDD / 2, PERIOD) == 0


def test_gate_that_never_stops():
    time, waves = gated_run(keep_running=True)
    assert bench.gate_follows(time, waves, VDD / 2, PERIOD) == bench.GATE_PHASES


def test_gate_with_missing_oe_edges():
    time, waves = gated_run()
    waves["oe"] = numpy.full_like(time, VDD)
    with pytest.raises(MeasureError):
        bench.gate_follows(time, waves, VDD / 2, PERIOD)
