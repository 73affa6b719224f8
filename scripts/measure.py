"""Loop figures measured from transient waveforms."""
import math
import numbers

import numpy

EDGES = ("rise", "fall")
SETTLED_CYCLES = 5


class MeasureError(ValueError):
    pass


# input checks

def _series(time, value):
    if time is None or value is None:
        raise MeasureError("missing waveform")
    try:
        time = numpy.asarray(time, dtype=float)
        value = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("a waveform must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but the value has {value.size}")
    if time.size < 2:
        raise MeasureError(f"a waveform needs at least 2 points, got {time.size}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("the waveform contains NaN or infinity")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def _edges(edges, least, what="edges"):
    if edges is None:
        raise MeasureError(f"missing {what}")
    try:
        edges = numpy.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numeric: {error}") from None
    if edges.ndim != 1:
        raise MeasureError(f"{what} must be a flat list of times")
    if edges.size < least:
        raise MeasureError(f"{what}: need at least {least}, got {edges.size}")
    if not numpy.all(numpy.isfinite(edges)):
        raise MeasureError(f"{what} contain NaN or infinity")
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{what} are not strictly increasing")
    return edges


def _number(value, name, positive=True):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be {'positive and ' if positive else ''}finite, got {value}")
    return value


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise MeasureError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


# edges and frequency

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated, as an array (empty when there are none)."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _series(time, value)
    level = _number(level, "level", positive=False)

    # A sample exactly at the level counts as below it, so a waveform that only touches the
    # level from below gives no edge, and rises and falls always alternate.
    above = value > level
    if edge == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency in Hz of a train of edge times."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


# pairing of reference and feedback

def _matched(ref_edges, fb_edges, stop):
    """Feedback edge nearest each reference edge within half a reference period (NaN where none).

    With stop given, reference edges within half a period of it are left out, because their
    feedback edge may fall after the end of the record."""
    ref = _edges(ref_edges, 2, "reference edges")
    fb = _edges(fb_edges, 0, "feedback edges")
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)

    if stop is not None:
        stop = _number(stop, "stop", positive=False)
        ref = ref[ref < stop - half]
        if ref.size == 0:
            raise MeasureError("no reference edge lies half a period before stop")

    matched = numpy.full(ref.size, numpy.nan)
    if fb.size == 0:
        return ref, matched, half

    after = numpy.minimum(numpy.searchsorted(fb, ref), fb.size - 1)
    before = numpy.maximum(after - 1, 0)
    nearest = numpy.where(numpy.abs(fb[before] - ref) <= numpy.abs(fb[after] - ref), before, after)
    inside = numpy.abs(fb[nearest] - ref) < half
    matched[inside] = fb[nearest[inside]]
    return ref, matched, half


def pair_edges(ref_edges, fb_edges, *, stop=None):
    """Returns ([(t_ref, t_fb), ...], [t_ref of every reference edge with no feedback edge])."""
    ref, matched, _ = _matched(ref_edges, fb_edges, stop)
    found = ~numpy.isnan(matched)
    pairs = [(float(r), float(f)) for r, f in zip(ref[found], matched[found])]
    missing = [float(r) for r in ref[~found]]
    return pairs, missing


def static_phase(ref_edges, fb_edges, cycles, *, stop=None):
    """Mean of t_fb - t_ref over the last cycles reference edges, in seconds. Positive when fb lags."""
    cycles = _count(cycles, "cycles")
    ref, matched, _ = _matched(ref_edges, fb_edges, stop)
    if ref.size < cycles:
        raise MeasureError(f"asked for {cycles} cycles, the record has {ref.size} reference edges")

    last = matched[-cycles:]
    missing = int(numpy.count_nonzero(numpy.isnan(last)))
    if missing:
        raise MeasureError(f"{missing} of the last {cycles} reference edges have no feedback edge")
    return float(numpy.mean(last - ref[-cycles:]))


def lock_state(ref_edges, fb_edges, window, phase_tol, freq_tol, *, stop=None):
    """(locked, info) over the last window reference cycles.

    info has worst_offset (signed, seconds, NaN with no pair), freq_error (fb against ref,
    relative, signed, NaN with fewer than 2 fb edges) and missing (reference edges unpaired)."""
    window = _count(window, "window", least=2)
    phase_tol = _number(phase_tol, "phase_tol")
    freq_tol = _number(freq_tol, "freq_tol")
    ref, matched, half = _matched(ref_edges, fb_edges, stop)
    if ref.size < window:
        raise MeasureError(f"window of {window} cycles, the record has {ref.size} reference edges")

    # phase over the window
    ref, matched = ref[-window:], matched[-window:]
    offsets = matched - ref
    found = ~numpy.isnan(offsets)
    missing = int(window - numpy.count_nonzero(found))
    worst = float(offsets[found][numpy.argmax(numpy.abs(offsets[found]))]) if found.any() else math.nan

    # frequency over the same span
    fb = numpy.asarray(fb_edges, dtype=float)
    fb = fb[(fb >= ref[0] - half) & (fb < ref[-1] + half)]
    if fb.size >= 2:
        freq_error = frequency(fb) / frequency(ref) - 1.0
    else:
        freq_error = math.nan

    locked = (missing == 0 and abs(worst) < phase_tol and abs(freq_error) < freq_tol)
    return bool(locked), {"worst_offset": worst, "freq_error": float(freq_error), "missing": missing}


def settling_time(ref_edges, fb_edges, tolerance, start, *, stop=None):
    """Time from start to the last reference edge whose |t_fb - t_ref| is out of tolerance or unpaired.

    Every later edge up to the end of the record is within tolerance, and there must be at least
    5 of them."""
    tolerance = _number(tolerance, "tolerance")
    start = _number(start, "start", positive=False)
    ref, matched, _ = _matched(ref_edges, fb_edges, stop)

    after = ref >= start
    ref, matched = ref[after], matched[after]
    if ref.size == 0:
        raise MeasureError(f"no reference edge after start {start:g} s")

    # NaN (a missing edge) compares False, so it counts as out of tolerance
    last = _last_outside(numpy.abs(matched - ref) < tolerance, "cycles")
    return float(ref[last] - start)


def _last_outside(inside, what):
    """Index of the last entry out of tolerance, with at least SETTLED_CYCLES inside after it."""
    outside = numpy.flatnonzero(~inside)
    if outside.size == 0:
        raise MeasureError("within tolerance from start on, so there is no settling to measure")
    settled = inside.size - 1 - outside[-1]
    if settled < SETTLED_CYCLES:
        raise MeasureError(f"the record ends settled for {settled} {what}, fewer than {SETTLED_CYCLES}")
    return outside[-1]


def frequency_settling_time(edges, period, tolerance, start):
    """Time from start to the last edge that ends a period off period by more than tolerance (relative).

    Every later period up to the end of the record is within tolerance, and there must be at least 5 of them.
    This is relock to a fraction of the target frequency, taken cycle by cycle."""
    period = _number(period, "period")
    tolerance = _number(tolerance, "tolerance")
    start = _number(start, "start", positive=False)
    edges = _edges(edges, 2)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"fewer than two edges after start {start:g} s")

    last = _last_outside(numpy.abs(numpy.diff(edges) / period - 1) < tolerance, "periods")
    return float(edges[last + 1] - start)


# spectrum and power

def _integral(time, value, at):
    """Integral of the piecewise-linear waveform from time[0] to each of the times at."""
    running = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (value[1:] + value[:-1]) * numpy.diff(time))))
    index = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    return running[index] + 0.5 * (value[index] + numpy.interp(at, time, value)) * (at - time[index])


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"stop {stop:g} s is not after start {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the component of value at frequency, over cycles whole periods from start."""
    time, value = _series(time, value)
    frequency = _number(frequency, "frequency")
    start = _number(start, "start", positive=False)
    cycles = _count(cycles, "cycles")
    stop = start + cycles / frequency
    _window(time, start, stop)

    # uniform bins, at least as fine as the simulator stepped
    inside = numpy.count_nonzero((time >= start) & (time <= stop))
    per_cycle = max(64, math.ceil(inside / cycles))
    count = per_cycle * cycles
    bounds = start + numpy.arange(count + 1) * ((stop - start) / count)
    centres = 0.5 * (bounds[1:] + bounds[:-1])

    # Each point is the exact mean of the waveform over its bin, not a point sample, so pump
    # spikes narrower than a bin still count. The bin average scales the tone by sinc(1 / per_cycle),
    # which is divided out.
    shifted = value - value.mean()
    samples = numpy.diff(_integral(time, shifted, bounds)) / numpy.diff(bounds)
    samples -= samples.mean()

    # projection on cosine and sine
    phase = 2 * math.pi * frequency * (centres - start)
    cosine = 2.0 / count * numpy.dot(samples, numpy.cos(phase))
    sine = 2.0 / count * numpy.dot(samples, numpy.sin(phase))
    bin_gain = math.sin(math.pi / per_cycle) / (math.pi / per_cycle)
    return float(math.hypot(cosine, sine) / bin_gain)


def spur_dbc(time, vctrl, fref, kvco_hz_per_v, start, cycles):
    """Reference spur in dBc from the vctrl ripple at fref, by narrow-band FM (sideband = beta/2)."""
    fref = _number(fref, "fref")
    kvco = _number(kvco_hz_per_v, "kvco_hz_per_v")
    amplitude = tone_amplitude(time, vctrl, fref, start, cycles)

    # A pumped filter always ripples, so a perfectly still vctrl means a broken run.
    if amplitude == 0.0:
        raise MeasureError("vctrl has no component at all at fref")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * fref))


def average_power(time, current, vdd, start, stop):
    """Mean supply power in W over [start, stop]. current is the current drawn from the supply."""
    time, current = _series(time, current)
    vdd = _number(vdd, "vdd")
    start = _number(start, "start", positive=False)
    stop = _number(stop, "stop", positive=False)
    _window(time, start, stop)

    charge = numpy.diff(_integral(time, current, numpy.array([start, stop])))[0]
    mean_current = charge / (stop - start)

    # ngspice reports a source's current flowing into its + node, negative while it supplies the chip
    if mean_current <= 0:
        raise MeasureError(f"mean supply current is {mean_current:g} A, pass the current drawn (-i(vdd))")
    return float(vdd * mean_current)


# settling tails

def exponential_fixed(times, values, tau):
    """Least-squares (a, b) of values = a + b exp(-t/tau) for a given tau."""
    times = _edges(times, 3, "fit times")
    values = numpy.asarray(values, dtype=float)
    if values.shape != times.shape or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{times.size} fit times but values of shape {values.shape}, or values not finite")
    tau = _number(tau, "tau")
    basis = numpy.column_stack((numpy.ones_like(times), numpy.exp(-(times - times[0]) / tau)))
    (a, b), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return float(a), float(b * math.exp(times[0] / tau))


def _tail_residual(times, values, tau):
    a, b = exponential_fixed(times, values, tau)
    return float(numpy.sqrt(numpy.mean((values - a - b * numpy.exp(-times / tau)) ** 2))), a, b


def exponential_tail(times, values, tau_low, tau_high, iterations, *, flat):
    """Fit values = a + b exp(-t/tau) with tau in [tau_low, tau_high]; returns a, b, tau and the rms residual.

    tau is found on a log grid and then by golden-section search, both bounded by count. A fit that wants tau
    at the upper bound has not seen the record settle, and fails unless the fitted tail moves by less than flat
    over the record."""
    times = _edges(times, 6, "fit times")
    values = numpy.asarray(values, dtype=float)
    if values.shape != times.shape or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{times.size} fit times but values of shape {values.shape}, or values not finite")
    tau_low, tau_high = _number(tau_low, "tau_low"), _number(tau_high, "tau_high")
    if tau_high <= tau_low:
        raise MeasureError(f"tau range {tau_low:g} to {tau_high:g} is empty")
    iterations = _count(iterations, "iterations")
    flat = _number(flat, "flat")

    # coarse grid, then golden section in log tau around its best point
    grid = numpy.geomspace(tau_low, tau_high, 25)
    errors = [_tail_residual(times, values, tau)[0] for tau in grid]
    best = int(numpy.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _tail_residual(times, values, math.exp(left))[0] <= _tail_residual(times, values, math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    residual, a, b = _tail_residual(times, values, tau)

    span = times[-1] - times[0]
    moved = abs(b) * (math.exp(-times[0] / tau) - math.exp(-times[-1] / tau))
    if tau > tau_high * 0.99 and moved > flat:
        raise MeasureError(f"the record has not settled: the fit wants tau at its bound {tau_high:g} s, and the"
                           f" tail moves {moved:g} over a record of {span:g} s")
    return {"a": a, "b": b, "tau": tau, "residual": residual}
