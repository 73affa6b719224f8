import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from measure import (MeasureError, average_power, crossings, frequency, lock_state, pair_edges,  # noqa: E402
                     settling_time, spur_dbc, static_phase, tone_amplitude)

PERIOD = 4e-9
FREF = 250e6
PS = 1e-12


def uneven_grid(stop, smallest, largest, seed=7):
    steps = numpy.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def clock(time, period, delay, duty, edge, vdd=0.7):
    """Trapezoid clock with linear edges of the given width, rising at delay + k * period."""
    phase = numpy.mod(time - delay + edge / 2, period)
    high = duty * period
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - high) / edge, 0, 1)
    return vdd * (rising - falling)


def reference(count=40, period=PERIOD, start=10e-9):
    return start + period * numpy.arange(count)


# crossings

def test_crossings_by_hand():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([1.5])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])


def test_crossings_of_clock_on_uneven_grid():
    time = uneven_grid(100e-9, 0.5 * PS, 5 * PS)
    value = clock(time, PERIOD, delay=1e-9, duty=0.3, edge=20 * PS)
    rises = crossings(time, value, 0.35, "rise")
    falls = crossings(time, value, 0.35, "fall")

    expected_rises = 1e-9 + PERIOD * numpy.arange(25)
    expected_falls = expected_rises + 0.3 * PERIOD
    expected_falls = expected_falls[expected_falls < time[-1]]
    assert rises == pytest.approx(expected_rises, abs=1e-3 * PS)
    assert falls == pytest.approx(expected_falls, abs=1e-3 * PS)


def test_touching_the_level_is_no_edge():
    time = [0.0, 1.0, 2.0, 3.0]
    assert crossings(time, [0.0, 0.5, 0.0, 0.0], 0.5, "rise").size == 0
    assert crossings(time, [0.0, 0.5, 0.0, 0.0], 0.5, "fall").size == 0
    assert crossings(time, [0.0, 0.0, 0.0, 0.0], 0.5, "rise").size == 0


def test_crossings_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# frequency

def test_frequency():
    assert frequency(reference(11)) == pytest.approx(FREF, rel=1e-12)
    assert frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)
    assert frequency([2e-9, 2.2e-9]) == pytest.approx(5e9)


# pairing

def test_pair_edges_reports_missing():
    ref = reference(10)
    fb = numpy.delete(ref + 30 * PS, 5)
    pairs, missing = pair_edges(ref, fb)
    assert len(pairs) == 9
    assert missing == pytest.approx([ref[5]])
    assert all(f - r == pytest.approx(30 * PS) for r, f in pairs)


def test_pair_edges_picks_nearest_within_half_period():
    ref = reference(4)
    fb = [ref[0] - 50 * PS, ref[0] + 400 * PS, ref[1] + 1.9e-9, ref[2] + 2.1e-9, ref[3] + 10 * PS]
    pairs, missing = pair_edges(ref, fb)
    assert pairs == [(ref[0], pytest.approx(ref[0] - 50 * PS)), (ref[1], pytest.approx(ref[1] + 1.9e-9)),
                     (ref[3], pytest.approx(ref[3] + 10 * PS))]
    assert missing == pytest.approx([ref[2]])


def test_pair_edges_without_feedback():
    ref = reference(5)
    pairs, missing = pair_edges(ref, [])
    assert pairs == []
    assert missing == pytest.approx(list(ref))


# static phase

@pytest.mark.parametrize("offset", [25 * PS, -25 * PS])
def test_static_phase_sign(offset):
    ref = reference(20)
    assert static_phase(ref, ref + offset, 10) == pytest.approx(offset, rel=1e-9)


def test_static_phase_uses_last_cycles():
    ref = reference(20)
    offsets = numpy.full(20, 12 * PS)
    offsets[:12] = 300 * PS
    assert static_phase(ref, ref + offsets, 8) == pytest.approx(12 * PS, rel=1e-9)
    assert static_phase(ref, ref + offsets, 10) == pytest.approx((2 * 300 + 8 * 12) / 10 * PS, rel=1e-9)


def test_static_phase_missing_edge():
    ref = reference(20)
    fb = ref + 20 * PS
    with pytest.raises(MeasureError):
        static_phase(ref, numpy.delete(fb, 15), 8)
    assert static_phase(ref, numpy.delete(fb, 5), 8) == pytest.approx(20 * PS, rel=1e-9)
    with pytest.raises(MeasureError):
        static_phase(ref, fb, 21)


def test_static_phase_record_end():
    # the record stops 10 ps after the last reference edge, before its feedback edge
    ref = reference(20)
    fb = (ref + 20 * PS)[:-1]
    with pytest.raises(MeasureError):
        static_phase(ref, fb, 8)
    assert static_phase(ref, fb, 8, stop=ref[-1] + 10 * PS) == pytest.approx(20 * PS, rel=1e-9)


# lock state

def test_lock_passes():
    ref = reference(40)
    locked, info = lock_state(ref, ref + 10 * PS, 16, 20 * PS, 1e-3)
    assert locked
    assert info["worst_offset"] == pytest.approx(10 * PS)
    assert info["freq_error"] == pytest.approx(0.0, abs=1e-12)
    assert info["missing"] == 0


@pytest.mark.parametrize("first, second, worst", [
    (25 * PS, -30 * PS, -30 * PS),
    (-30 * PS, 25 * PS, -30 * PS),
    (30 * PS, -25 * PS, 30 * PS),
    (-25 * PS, 30 * PS, 30 * PS),
])
def test_lock_fails_on_phase_and_keeps_worst(first, second, worst):
    ref = reference(40)
    offsets = numpy.full(40, 5 * PS)
    offsets[30], offsets[35] = first, second
    locked, info = lock_state(ref, ref + offsets, 16, 20 * PS, 1e-3)
    assert not locked
    assert info["worst_offset"] == pytest.approx(worst)
    assert info["missing"] == 0

    # outside the window it does not count
    locked, info = lock_state(ref, ref + offsets, 4, 20 * PS, 1e-3)
    assert locked
    assert info["worst_offset"] == pytest.approx(5 * PS)


@pytest.mark.parametrize("fb_period, error", [(4.02e-9, 4 / 4.02 - 1), (3.98e-9, 4 / 3.98 - 1)])
def test_lock_fails_on_frequency(fb_period, error):
    # fb centred on the window, so its phase stays within 160 ps while the frequency is 0.5% off
    ref = reference(40)
    middle = ref[-8]
    fb = middle + fb_period * numpy.arange(-35, 8)
    locked, info = lock_state(ref, fb, 16, 200 * PS, 1e-3)
    assert not locked
    assert info["missing"] == 0
    assert abs(info["worst_offset"]) < 170 * PS
    assert info["freq_error"] == pytest.approx(error, rel=1e-6)

    locked, _ = lock_state(ref, fb, 16, 200 * PS, 1e-2)
    assert locked


def test_lock_fails_on_double_frequency():
    # every reference edge still finds a feedback edge exactly on it
    ref = reference(40)
    fb = ref[0] + PERIOD / 2 * numpy.arange(79)
    locked, info = lock_state(ref, fb, 16, 20 * PS, 1e-3)
    assert not locked
    assert info["missing"] == 0
    assert info["worst_offset"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert info["freq_error"] == pytest.approx(1.0, rel=1e-9)


def test_lock_fails_on_missing_edge():
    ref = reference(40)
    fb = ref + 5 * PS
    locked, info = lock_state(ref, numpy.delete(fb, 33), 16, 20 * PS, 0.1)
    assert not locked
    assert info["missing"] == 1

    locked, info = lock_state(ref, numpy.delete(fb, 10), 16, 20 * PS, 0.1)
    assert locked
    assert info["missing"] == 0


def test_lock_without_feedback():
    ref = reference(40)
    locked, info = lock_state(ref, [], 16, 20 * PS, 1e-3)
    assert not locked
    assert info["missing"] == 16
    assert math.isnan(info["worst_offset"])
    assert math.isnan(info["freq_error"])


def test_lock_window_longer_than_record():
    ref = reference(10)
    with pytest.raises(MeasureError):
        lock_state(ref, ref, 16, 20 * PS, 1e-3)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time(sign):
    # 200 ps * exp(-t / 50 ns) drops below 5 ps after 184.4 ns, so the last edge outside is at 184 ns
    ref = reference(101, start=0.0)
    fb = ref + sign * 200 * PS * numpy.exp(-ref / 50e-9)
    assert settling_time(ref, fb, 5 * PS, 0.0) == pytest.approx(184e-9, rel=1e-9)
    assert settling_time(ref, fb, 5 * PS, 20e-9) == pytest.approx(164e-9, rel=1e-9)


def test_settling_time_counts_missing_edge():
    ref = reference(101, start=0.0)
    fb = ref + 200 * PS * numpy.exp(-ref / 50e-9)
    assert settling_time(ref, numpy.delete(fb, 60), 5 * PS, 0.0) == pytest.approx(240e-9, rel=1e-9)


def test_settling_needs_five_settled_cycles():
    ref = reference(30, start=0.0)
    offsets = numpy.full(30, 50 * PS)
    offsets[-5:] = 0.0
    assert settling_time(ref, ref + offsets, 5 * PS, 0.0) == pytest.approx(ref[-6], rel=1e-9)
    offsets[-5] = 50 * PS
    with pytest.raises(MeasureError):
        settling_time(ref, ref + offsets, 5 * PS, 0.0)


def test_settling_record_end():
    ref = reference(30, start=0.0)
    offsets = numpy.full(30, 50 * PS)
    offsets[-10:] = 20 * PS
    fb = (ref + offsets)[:-1]
    with pytest.raises(MeasureError):
        settling_time(ref, fb, 30 * PS, 0.0)
    assert settling_time(ref, fb, 30 * PS, 0.0, stop=ref[-1] + 10 * PS) == pytest.approx(ref[-11], rel=1e-9)


def test_settling_never_settles():
    ref = reference(30, start=0.0)
    with pytest.raises(MeasureError):
        settling_time(ref, ref + 50 * PS, 5 * PS, 0.0)


def test_settling_already_settled():
    ref = reference(30, start=0.0)
    with pytest.raises(MeasureError):
        settling_time(ref, ref + 1 * PS, 5 * PS, 0.0)


# tone and spur

def test_tone_amplitude_on_uneven_grid():
    time = uneven_grid(60e-9, 2 * PS, 40 * PS)
    value = 0.35 + 2e-3 * numpy.sin(2 * math.pi * FREF * time + 0.7) + 5e-3 * numpy.sin(4 * math.pi * FREF * time)
    assert tone_amplitude(time, value, FREF, 5e-9, 12) == pytest.approx(2e-3, rel=2e-3)
    assert tone_amplitude(time, value, 2 * FREF, 5e-9, 24) == pytest.approx(5e-3, rel=2e-3)


def test_tone_amplitude_of_narrow_pulses():
    # triangles 20 ps wide at the base, one a reference cycle, like pump kicks on vctrl
    half_width, height = 10 * PS, 1e-3
    corners = PERIOD * numpy.arange(30)[:, None] + numpy.array([-half_width, 0.0, half_width, PERIOD / 2])
    time = numpy.concatenate(([-PERIOD / 2], corners.ravel()))
    value = numpy.concatenate(([0.0], numpy.tile([0.0, height, 0.0, 0.0], 30)))
    sinc = math.sin(math.pi * FREF * half_width) / (math.pi * FREF * half_width)
    expected = 2 * height * half_width / PERIOD * sinc ** 2
    assert tone_amplitude(time, value, FREF, 0.0, 20) == pytest.approx(expected, rel=2e-3)


def test_tone_amplitude_window_outside_record():
    time = numpy.linspace(0, 20e-9, 2001)
    value = numpy.sin(2 * math.pi * FREF * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, FREF, 1e-9, 5)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, FREF, -1e-9, 2)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, FREF, 0.0, 0)


def test_spur_dbc():
    # 1 mV at fref with 3 GHz/V: beta = 0.012, sideband 0.006, -44.44 dBc
    time = uneven_grid(60e-9, 2 * PS, 40 * PS)
    vctrl = 0.35 + 1e-3 * numpy.sin(2 * math.pi * FREF * time + 0.3)
    assert spur_dbc(time, vctrl, FREF, 3e9, 5e-9, 12) == pytest.approx(-44.437, abs=0.2)
    assert spur_dbc(time, vctrl, FREF, 6e9, 5e-9, 12) == pytest.approx(-38.416, abs=0.2)


def test_spur_dbc_ignores_second_harmonic():
    time = uneven_grid(60e-9, 2 * PS, 40 * PS)
    vctrl = 0.35 + 1e-3 * numpy.sin(4 * math.pi * FREF * time + 0.3)
    assert spur_dbc(time, vctrl, FREF, 3e9, 5e-9, 12) < -100


def test_spur_dbc_bad_arguments():
    time = numpy.linspace(0, 20e-9, 2001)
    vctrl = 0.35 + 1e-3 * numpy.sin(2 * math.pi * FREF * time)
    for kvco in (0.0, -3e9, math.nan):
        with pytest.raises(MeasureError):
            spur_dbc(time, vctrl, FREF, kvco, 0.0, 4)
    with pytest.raises(MeasureError):
        spur_dbc(time, numpy.full(time.size, 0.35), FREF, 3e9, 0.0, 4)


# power

def test_average_power_by_hand():
    time = numpy.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    current = numpy.array([1.0, 3.0, 3.0, 1.0]) * 1e-3
    assert average_power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7 * 2.5e-3)
    assert average_power(time, current, 0.7, 0.5e-9, 3.5e-9) == pytest.approx(0.7 * 8.5e-3 / 3)


def test_average_power_uneven_grid():
    # dense where the current is low, so a plain mean of the samples would read about 1 mA
    time = numpy.concatenate((numpy.linspace(0, 2e-9, 1001), numpy.linspace(2.01e-9, 4e-9, 10)))
    current = numpy.where(time < 2e-9, 1e-3, 3e-3)
    assert average_power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7 * 2e-3, rel=2e-3)


def test_average_power_bad_window_or_sign():
    time = numpy.linspace(0, 4e-9, 11)
    current = numpy.full(11, 2e-3)
    for start, stop in [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9), (3e-9, 1e-9)]:
        with pytest.raises(MeasureError):
            average_power(time, current, 0.7, start, stop)
    with pytest.raises(MeasureError):
        average_power(time, -current, 0.7, 0.0, 4e-9)
    with pytest.raises(MeasureError):
        average_power(time, current, 0.0, 0.0, 4e-9)


# garbled input

GOOD_TIME = numpy.linspace(0, 20e-9, 2001)
GOOD_VALUE = 0.35 + 0.3 * numpy.sin(2 * math.pi * FREF * GOOD_TIME)


def garbled_waveforms():
    nan_value = GOOD_VALUE.copy()
    nan_value[100] = math.nan
    nan_time = GOOD_TIME.copy()
    nan_time[100] = math.nan
    backward = GOOD_TIME.copy()
    backward[[100, 101]] = backward[[101, 100]]
    repeated = GOOD_TIME.copy()
    repeated[101] = repeated[100]
    return {
        "missing": (None, GOOD_VALUE),
        "empty": ([], []),
        "one point": ([0.0], [1.0]),
        "nan value": (GOOD_TIME, nan_value),
        "nan time": (nan_time, GOOD_VALUE),
        "backward time": (backward, GOOD_VALUE),
        "repeated time": (repeated, GOOD_VALUE),
        "length mismatch": (GOOD_TIME, GOOD_VALUE[:-1]),
        "text": (GOOD_TIME, ["x"] * GOOD_TIME.size),
    }


WAVEFORM_USES = {
    "crossings": lambda t, v: crossings(t, v, 0.35),
    "tone_amplitude": lambda t, v: tone_amplitude(t, v, FREF, 0.0, 4),
    "spur_dbc": lambda t, v: spur_dbc(t, v, FREF, 3e9, 0.0, 4),
    "average_power": lambda t, v: average_power(t, v, 0.7, 0.0, 10e-9),
}


@pytest.mark.parametrize("use", WAVEFORM_USES)
@pytest.mark.parametrize("case", garbled_waveforms())
def test_garbled_waveform_raises(use, case):
    time, value = garbled_waveforms()[case]
    with pytest.raises(MeasureError):
        WAVEFORM_USES[use](time, value)


GOOD_REF = reference(40)


def garbled_edges():
    nan = GOOD_REF.copy()
    nan[20] = math.nan
    backward = GOOD_REF.copy()
    backward[[20, 21]] = backward[[21, 20]]
    return {"missing": None, "empty": [], "one edge": [GOOD_REF[0]], "nan": nan, "backward": backward}


EDGE_USES = {
    "frequency": lambda ref, fb: frequency(ref),
    "pair_edges": pair_edges,
    "static_phase": lambda ref, fb: static_phase(ref, fb, 8),
    "lock_state": lambda ref, fb: lock_state(ref, fb, 8, 20 * PS, 1e-3),
    "settling_time": lambda ref, fb: settling_time(ref, fb, 5 * PS, 0.0),
}


@pytest.mark.parametrize("use", EDGE_USES)
@pytest.mark.parametrize("case", garbled_edges())
def test_garbled_reference_raises(use, case):
    with pytest.raises(MeasureError):
        EDGE_USES[use](garbled_edges()[case], GOOD_REF + 5 * PS)


@pytest.mark.parametrize("use", [name for name in EDGE_USES if name != "frequency"])
@pytest.mark.parametrize("case", ["missing", "nan", "backward"])
def test_garbled_feedback_raises(use, case):
    with pytest.raises(MeasureError):
        EDGE_USES[use](GOOD_REF, garbled_edges()[case])


# frequency settling

def relock_edges(start, period, error, decay, count):
    """Edges whose period error starts at error (relative) and halves every decay periods."""
    edges = [start]
    for index in range(count):
        edges.append(edges[-1] + period * (1 + error * 0.5 ** (index / decay)))
    return edges


@pytest.mark.parametrize("error", [0.06, -0.06])
def test_frequency_settling_time_known_answer(error):
    period = 4e-9
    edges = relock_edges(100e-9, period, error, 4, 80)
    # 0.06 halves to below 1e-3 after log2(60) * 4 = 23.6 periods, so the 24th period is the last one out
    settle = measure.frequency_settling_time(edges, period, 1e-3, 100e-9)
    assert settle == pytest.approx(edges[24] - 100e-9, rel=1e-9)
    assert 90e-9 < settle < 100e-9


def test_frequency_settling_time_slower_decay_takes_longer():
    period = 4e-9
    fast = measure.frequency_settling_time(relock_edges(0.0, period, 0.06, 4, 80), period, 1e-3, 0.0)
    slow = measure.frequency_settling_time(relock_edges(0.0, period, 0.06, 8, 120), period, 1e-3, 0.0)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_frequency_settling_time_unsettled_record_fails():
    period = 4e-9
    with pytest.raises(measure.MeasureError):
        measure.frequency_settling_time(relock_edges(0.0, period, 0.06, 40, 30), period, 1e-3, 0.0)


def test_frequency_settling_time_nothing_to_settle_fails():
    period = 4e-9
    with pytest.raises(measure.MeasureError):
        measure.frequency_settling_time([index * period for index in range(20)], period, 1e-3, 0.0)


@pytest.mark.parametrize("edges", [None, [], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, float("nan"), 3e-9]])
def test_frequency_settling_time_garbled_input_fails(edges):
    with pytest.raises(measure.MeasureError):
        measure.frequency_settling_time(edges, 4e-9, 1e-3, 0.0)


# exponential tail

TAIL_TIMES = numpy.arange(0, 224e-9, 4e-9)


@pytest.mark.parametrize("static, tail, tau", [(8e-12, 100e-12, 115e-9), (-3e-12, -60e-12, 40e-9),
                                               (20e-12, -20e-12, 15e-9)])
def test_exponential_tail_known_answer(static, tail, tau):
    values = static + tail * numpy.exp(-TAIL_TIMES / tau)
    fit = measure.exponential_tail(TAIL_TIMES, values, 4e-9, TAIL_TIMES[-1], 60, flat=1e-12)
    assert fit["a"] == pytest.approx(static, abs=1e-15)
    assert fit["b"] == pytest.approx(tail, rel=1e-4)
    assert fit["tau"] == pytest.approx(tau, rel=1e-4)
    assert fit["residual"] < 1e-16


def test_exponential_tail_with_noise_and_a_later_origin():
    noise = numpy.random.default_rng(3).normal(0, 0.5e-12, TAIL_TIMES.size)
    times = TAIL_TIMES + 40e-9
    values = 8e-12 + 100e-12 * numpy.exp(-times / 115e-9) + noise
    fit = measure.exponential_tail(times, values, 4e-9, 300e-9, 60, flat=1e-12)
    assert fit["a"] == pytest.approx(8e-12, abs=1e-12)
    assert fit["tau"] == pytest.approx(115e-9, rel=0.05)
    assert fit["residual"] == pytest.approx(0.5e-12, rel=0.3)


def test_exponential_tail_settled_record():
    fit = measure.exponential_tail(TAIL_TIMES, numpy.full(TAIL_TIMES.size, 5e-12), 4e-9, 224e-9, 60, flat=1e-12)
    assert fit["a"] == pytest.approx(5e-12, abs=1e-18)
    assert fit["residual"] < 1e-18


@pytest.mark.parametrize("values", [
    50e-12 - TAIL_TIMES * 0.2e-3,
    8e-12 + 100e-12 * numpy.exp(-TAIL_TIMES / 2e-6),
])
def test_exponential_tail_that_never_settles_fails(values):
    with pytest.raises(MeasureError, match="not settled"):
        measure.exponential_tail(TAIL_TIMES, values, 4e-9, TAIL_TIMES[-1], 60, flat=1e-12)


@pytest.mark.parametrize("times, values, low, high, iterations", [
    (TAIL_TIMES[:4], TAIL_TIMES[:4], 4e-9, 1e-7, 60),
    (TAIL_TIMES, TAIL_TIMES[:-1], 4e-9, 1e-7, 60),
    (TAIL_TIMES[::-1], TAIL_TIMES, 4e-9, 1e-7, 60),
    (TAIL_TIMES, numpy.where(TAIL_TIMES > 1e-7, numpy.nan, 0.0), 4e-9, 1e-7, 60),
    (TAIL_TIMES, TAIL_TIMES, 1e-7, 4e-9, 60),
    (TAIL_TIMES, TAIL_TIMES, 4e-9, 1e-7, 0),
    (None, TAIL_TIMES, 4e-9, 1e-7, 60),
])
def test_exponential_tail_garbled_input_fails(times, values, low, high, iterations):
    with pytest.raises(MeasureError):
        measure.exponential_tail(times, values, low, high, iterations, flat=1e-12)


def test_exponential_fixed_known_answer():
    times = TAIL_TIMES + 100e-9
    level, drift = measure.exponential_fixed(times, 0.3 + 0.01 * numpy.exp(-times / 50e-9), 50e-9)
    assert level == pytest.approx(0.3, abs=1e-12)
    assert drift == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.exponential_fixed(times, times, 0.0)
