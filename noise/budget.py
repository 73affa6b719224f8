"""Closed-loop jitter budget at 5.0 GHz: every source through its own transfer, integrated from 1 to 125 MHz."""
import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import control
import numpy
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import netlists  # noqa: E402
from noise import sources  # noqa: E402
from noise.sources import NoiseError  # noqa: E402

N_BUDGET = 20
BAND_HZ = (1e6, 125e6)
PLOT_HZ = (1e5, 125e6)
POINTS = 400
# the ring runs at the lock voltage, so its frequency lands close to N x 250 MHz
RING_TOLERANCE = 0.05

# what the estimate holds: the ring runs on an ideal supply, so supply noise is not in it
SCOPE = "device noise, ideal supply"

# source names in the order they are reported
RING, PUMP, RESISTOR = "ring", "pump and bias", "filter resistor"
EDGE_NAMES = {"refbuf": "reference buffer", "pfd": "detector", "mcounter": "divider output"}


@dataclass
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    n: int
    delay_s: float = model.PERIOD / 2
    fref_hz: float = model.FREF

    @property
    def output_hz(self):
        return self.n * self.fref_hz


def loop_at(params, band, code, vctrl, n=N_BUDGET):
    """The loop at one band, trim code and lock voltage, with Icp and Kvco taken as model.open_loop takes them."""
    icp = model.pump_current(params, code, vctrl)
    kvco = model.local_slope(params, band, vctrl)
    if not (icp > 0 and kvco > 0):
        raise NoiseError(f"no loop gain: Icp {icp} A, Kvco {kvco} Hz/V")
    lpf = params["filter"]
    return Loop(icp, kvco, lpf["r1_ohm"], lpf["c1_f"], lpf["c2_f"], n)


# transfers

def impedance(loop):
    """Z(s) of the filter: R1 in series with C1, C2 across both."""
    total = loop.c1_f + loop.c2_f
    return control.tf([loop.r1_ohm * loop.c1_f, 1],
                      [total * loop.r1_ohm * loop.c1_f * loop.c2_f / total, total, 0])


def open_loop(loop):
    """The rational part of L(s) = Icp Kvco Z(s) / (N s), Kvco in Hz/V, without the detector's delay."""
    return control.tf([loop.icp_a * loop.kvco_hz_per_v], [loop.n, 0]) * impedance(loop)


def loop_gain(loop, frequency):
    """L(j 2 pi f) with the delay of half a reference period."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return numpy.asarray(open_loop(loop)(s), dtype=complex) * numpy.exp(-s * loop.delay_s)


def crossover_hz(loop):
    """Frequency where |L| falls through 1, by bisection in log frequency."""
    low, high = 1e3, 1e11
    if not abs(loop_gain(loop, low)) > 1 > abs(loop_gain(loop, high)):
        raise NoiseError("the loop gain does not cross unity between 1 kHz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(loop, middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def transfers(loop, frequency):
    """Power transfers to the output phase: reference side N L/(1+L), oscillator side 1/(1+L)."""
    gain = loop_gain(loop, frequency)
    return {"reference": numpy.abs(loop.n * gain / (1 + gain)) ** 2, "oscillator": numpy.abs(1 / (1 + gain)) ** 2}


# spectra

def density_at(points_hz, values, frequency):
    """A simulated density, log-log interpolated onto frequency, which must lie inside its sweep."""
    points_hz = numpy.asarray(points_hz, dtype=float)
    values = numpy.asarray(values, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if points_hz.size < 2 or points_hz.shape != values.shape or numpy.any(numpy.diff(points_hz) <= 0):
        raise NoiseError("a density needs two or more rising frequency points and one value each")
    if numpy.any(values <= 0):
        raise NoiseError("a density holds a zero or negative value")
    if frequency.min() < points_hz[0] * (1 - 1e-9) or frequency.max() > points_hz[-1] * (1 + 1e-9):
        raise NoiseError(f"{frequency.min():g} to {frequency.max():g} Hz lies outside the sweep"
                         f" {points_hz[0]:g} to {points_hz[-1]:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(points_hz), numpy.log(values)))


def ring_density(ring, frequency, output_hz, tolerance=RING_TOLERANCE):
    """{group: S_phi in rad^2/Hz} of the free-running ring at output_hz, from white / f^2 + flicker / f^3 at the
    ring's own frequency, scaled by the square of the frequency ratio."""
    for key in ("f0_hz", "sources"):
        if key not in ring:
            raise NoiseError(f"the ring's result has no {key}")
    f0 = ring["f0_hz"]
    if not (isinstance(f0, (int, float)) and math.isfinite(f0) and abs(f0 / output_hz - 1) <= tolerance):
        raise NoiseError(f"the ring ran at {f0} Hz, not within {tolerance:.0%} of {output_hz:g} Hz")
    groups = ring["sources"]
    if not isinstance(groups, dict) or not groups:
        raise NoiseError("the ring's result names no noise source")
    frequency = numpy.asarray(frequency, dtype=float)
    result = {}
    for group, pair in groups.items():
        try:
            white, flicker = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise NoiseError(f"ring source {group} is {pair!r}, not (white, flicker)") from None
        if not (math.isfinite(white) and math.isfinite(flicker) and white >= 0 and flicker >= 0):
            raise NoiseError(f"ring source {group} has white {white} and flicker {flicker}")
        result[group] = (white / frequency ** 2 + flicker / frequency ** 3) * (output_hz / f0) ** 2
    return result


def output_spectra(loop, frequency, loop_side, ring):
    """{source: closed-loop output phase noise in rad^2/Hz, one-sided} on frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    shape = transfers(loop, frequency)
    pump, lpf, edges = loop_side["pump"], loop_side["filter"], loop_side["edges"]
    spectra = {RING: sum(ring_density(ring, frequency, loop.output_hz).values()) * shape["oscillator"]}

    current = density_at(pump["frequency_hz"], pump["current_a2"], frequency)
    spectra[PUMP] = current * (2 * math.pi / loop.icp_a) ** 2 * shape["reference"]

    voltage = density_at(lpf["frequency_hz"], lpf["voltage_v2"], frequency)
    spectra[RESISTOR] = voltage * (loop.kvco_hz_per_v / frequency) ** 2 * shape["oscillator"]

    for cell, name in EDGE_NAMES.items():
        if cell not in edges["jitter_s"]:
            raise NoiseError(f"no edge jitter of {cell}")
        level = sources.sampled_phase_noise(edges["jitter_s"][cell], loop.fref_hz)
        spectra[name] = level * shape["reference"]
    return spectra


def jitter_ps(frequency, phase_noise, output_hz, band=BAND_HZ):
    """rms jitter in ps of a one-sided phase noise in rad^2/Hz, integrated over band at output_hz. The frequency
    points must span the band."""
    frequency = numpy.asarray(frequency, dtype=float)
    phase_noise = numpy.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("phase noise needs two or more rising frequency points and one value each")
    if not (math.isclose(frequency[0], band[0], rel_tol=1e-9) and math.isclose(frequency[-1], band[-1],
                                                                               rel_tol=1e-9)):
        raise NoiseError(f"the points span {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {band}")
    if not numpy.all(numpy.isfinite(phase_noise)) or numpy.any(phase_noise < 0):
        raise NoiseError("phase noise holds a negative or non-finite value")
    if not output_hz > 0:
        raise NoiseError(f"bad output frequency {output_hz}")
    radians = math.sqrt(float(integrate.trapezoid(phase_noise, frequency)))
    return radians / (2 * math.pi * output_hz) * 1e12


def grid(span, points=POINTS):
    return numpy.logspace(math.log10(span[0]), math.log10(span[1]), points)


def budget(loop, loop_side, ring, band=BAND_HZ):
    """{"jitter_ps": {source: ps}, "total_ps": root sum of squares, ...} at the loop's output frequency."""
    frequency = grid(band)
    spectra = output_spectra(loop, frequency, loop_side, ring)
    shares = {name: jitter_ps(frequency, values, loop.output_hz, band) for name, values in spectra.items()}
    total = jitter_ps(frequency, sum(spectra.values()), loop.output_hz, band)
    return {"jitter_ps": shares, "total_ps": total, "output_hz": loop.output_hz, "loop": loop}


# the ring

def ring_available():
    return importlib.util.find_spec("noise.ring") is not None


def ring_noise(env, band, vctrl, folder):
    """The free-running ring's phase noise from its impulse sensitivity (noise/ring.py)."""
    if not ring_available():
        raise NoiseError("noise/ring.py is not in the tree, so the ring's phase noise and the jitter cannot be"
                         " estimated")
    from noise import ring
    return ring.ring_noise(env, band, vctrl, str(folder))


# one corner

def run(env, params, start, folder):
    """The budget at the band, trim and lock vctrl of a cold start at N = 20 (a scripts/model.py cold_start)."""
    if start.get("n") != N_BUDGET or not start.get("locked"):
        raise NoiseError(f"the budget needs a locked cold start at N = {N_BUDGET}, got {start}")
    if not ring_available():
        ring_noise(env, start["band"], start["lock_vctrl"], folder)
    folder = Path(folder)
    env = netlists.nominal(env, folder)
    loop = loop_at(params, start["band"], start["trim"], start["lock_vctrl"])
    loop_side = sources.loop_sources(env, params, start["trim"], start["lock_vctrl"], folder)
    ring = ring_noise(env, start["band"], start["lock_vctrl"], folder / "ring")
    result = budget(loop, loop_side, ring)
    result.update(loop_side=loop_side, ring=ring, start=start, crossover_hz=crossover_hz(loop),
                  cpu_s={"loop_side": loop_side["cpu_s"], "ring": float(ring.get("cpu_s", math.nan))})
    return result


def summary_lines(result):
    """One line a source with its share of the total power, then the total."""
    total = result["total_ps"]
    lines = [f"  {name}: {value:.3f} ps ({(value / total) ** 2 * 100:.1f}% of the power)"
             for name, value in result["jitter_ps"].items()]
    return lines + [f"  total: {total:.3f} ps rms from 1 to 125 MHz at {result['output_hz'] / 1e9:.2f} GHz,"
                    f" {SCOPE}"]


def plot(result, loop_side, ring, path, span=PLOT_HZ):
    """Closed-loop output phase noise by source and in total, in dBc/Hz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    loop = result["loop"]
    frequency = grid(span)
    spectra = output_spectra(loop, frequency, loop_side, ring)
    figure, axes = pyplot.subplots(figsize=(5.6, 3.4), dpi=100)
    for name, values in spectra.items():
        axes.semilogx(frequency, 10 * numpy.log10(values / 2), linewidth=1, label=name)
    axes.semilogx(frequency, 10 * numpy.log10(sum(spectra.values()) / 2), color="black", linewidth=1.2,
                  linestyle="--", label=f"total, {result['total_ps']:.2f} ps")
    axes.axvspan(*BAND_HZ, color="0.92", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"closed loop at {loop.output_hz / 1e9:.1f} GHz, model estimate, {SCOPE}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
