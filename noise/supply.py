"""Supply sensitivity of the output at 5.0 GHz: peak edge-time deviation per mV of sinusoidal supply ripple."""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import drift  # noqa: E402
import model  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402
from noise import budget  # noqa: E402
from noise.sources import NoiseError  # noqa: E402

RIPPLE_HZ = (1e6, 10e6, 100e6)
N_SUPPLY = budget.N_BUDGET
# Supply points either side of the corner's own for the gain at the lock point. The gain bends with the supply,
# so a narrow central difference stands for the small ripple: at 35 mV either side it came out 1.3% (tt) and 2%
# (ff) lower than at 10 mV.
SUPPLY_STEP_V = 0.01
# The gain is a 20 mV difference and needs each frequency to about 0.01%, so the band settles for three cycles
# here against two in the drift runs. Two moved the gain by 1 to 5%.
START_SETTLE = 3

SCOPE = "ring and its load on the rippled supply; pump, filter, divider and reference on an ideal one"


# transfer

def error_transfer(loop, ripple_hz):
    """|1 / (1 + L)| at each ripple frequency: the share of the ring's own phase that the loop leaves at the
    output."""
    ripple_hz = _frequencies(ripple_hz)
    return numpy.abs(1 / (1 + budget.loop_gain(loop, ripple_hz)))


def open_loop_s_per_v(gain_hz_per_v, ripple_hz, output_hz):
    """Peak edge-time deviation in s per V of ripple on a free-running ring: a frequency swing K V sin(2 pi fm t)
    integrates to a phase of K V / fm rad, or K V / (2 pi fm f0) s at f0."""
    gain = _number(gain_hz_per_v, "supply gain")
    output_hz = _number(output_hz, "output frequency", positive=True)
    return abs(gain) / (2 * math.pi * _frequencies(ripple_hz) * output_hz)


def deviation_ps_per_mv(loop, gain_hz_per_v, ripple_hz=RIPPLE_HZ):
    """Peak edge-time deviation in ps per mV of ripple at each ripple frequency, through the closed loop."""
    open_loop = open_loop_s_per_v(gain_hz_per_v, ripple_hz, loop.output_hz)
    return open_loop * error_transfer(loop, ripple_hz) * 1e12 * 1e-3


# supply gain at the lock point

def gain_from_runs(frequencies):
    """df/dV in Hz/V from {supply V: Hz} at three supplies: the slope across the outer two."""
    if not isinstance(frequencies, dict) or len(frequencies) != 3:
        raise MeasureError(f"the supply gain needs three supplies, not {frequencies!r}")
    points = sorted((_number(supply, "supply", positive=True), _number(value, "frequency", positive=True))
                    for supply, value in frequencies.items())
    if not points[0][0] < points[1][0] < points[2][0]:
        raise MeasureError(f"the supplies must differ: {[point[0] for point in points]}")
    return (points[2][1] - points[0][1]) / (points[2][0] - points[0][0])


def measured_gain(env, band, vctrl, folder, jobs=drift.JOBS):
    """(df/dV in Hz/V, {supply V: Hz}, CPU s) of one band at vctrl (in volts) at the corner's temperature, at its
    VDD and SUPPLY_STEP_V either side, each a stepped run of the one band as in the drift measurement."""
    import concurrent.futures

    folder = Path(folder)
    env = netlists.nominal(env, folder)
    layout = vco_seeds.elements(Path(env["netlist"]).read_text())
    supplies = [round(env["vdd"] + step, 6) for step in (-SUPPLY_STEP_V, 0.0, SUPPLY_STEP_V)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {supply: pool.submit(drift.run_point, env, env["temp"], supply, vctrl,
                                    folder / f"band{band}_v{supply:g}", layout, ((band, band),), None, START_SETTLE)
                for supply in supplies}
        frequencies, cpu = {}, 0.0
        for supply, job in runs.items():
            by_band, seconds = job.result()
            frequencies[supply] = by_band[band]
            cpu += seconds
    return gain_from_runs(frequencies), frequencies, cpu


def drift_gain(params, drift_params, band, vctrl):
    """The same gain from the drift ratios, interpolated to vctrl between the two control voltages and scaled to
    the band's table frequency there, as the model applies them."""
    return drift.supply_gain(drift_params, model.vco_frequency(params, band, vctrl), band, params["vdd"], vctrl)


# one corner

def run(env, params, start, folder, drift_params=None):
    """Supply gain at the band and lock vctrl of a cold start at N = 20, and the deviation at each ripple
    frequency."""
    if start.get("n") != N_SUPPLY or not start.get("locked"):
        raise NoiseError(f"the supply sensitivity needs a locked cold start at N = {N_SUPPLY}, got {start}")
    band, vctrl = start["band"], round(start["lock_vctrl"], 6)
    loop = budget.loop_at(params, band, start["trim"], vctrl, N_SUPPLY)
    gain, frequencies, cpu = measured_gain(env, band, vctrl, folder)
    result = {"band": band, "trim": start["trim"], "lock_vctrl": vctrl, "gain_hz_per_v": gain,
              "frequencies": frequencies, "cpu_s": cpu, "loop": loop, "ripple_hz": list(RIPPLE_HZ),
              "error_transfer": [float(value) for value in error_transfer(loop, RIPPLE_HZ)],
              "ps_per_mv": [float(value) for value in deviation_ps_per_mv(loop, gain)],
              "open_loop_ps_per_mv": [float(value) * 1e9 for value in
                                      open_loop_s_per_v(gain, RIPPLE_HZ, loop.output_hz)]}
    if drift_params is not None:
        result["drift_gain_hz_per_v"] = drift_gain(params, drift_params, band, vctrl)
    return result


def _frequencies(values):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"ripple frequencies {values!r} are not numbers") from None
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)) or numpy.any(array <= 0):
        raise NoiseError(f"ripple frequencies must be a list of positive numbers, not {values!r}")
    return array


def _number(value, what, positive=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NoiseError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise NoiseError(f"{what} is {value}")
    return value


def main():
    parser = argparse.ArgumentParser(prog="python3 -m noise.supply", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--drift", help="drift.json of scripts/drift.py, for the cross-check from the drift ratios"
                                        " (default build/run/drift/CORNER/drift.json when it is there)")
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = (ROOT / "build" / "run" / "supply" / corner).resolve()

    import run_local
    params = model.load_params(ROOT / "model" / "params" / f"{corner}.json")
    model.check_binary()
    os.environ.update(run_local.prepare(folder, corner, run_local.corner(corner)))
    import blocks
    env = blocks.corner_environment()

    drift_path = Path(arguments.drift or ROOT / "build" / "run" / "drift" / corner / "drift.json")
    drift_params = params.get("drift")
    if drift_params is None and (arguments.drift or drift_path.is_file()):
        drift_params = json.loads(drift_path.read_text())["drift"]

    start = model.cold_start(params, N_SUPPLY, folder / "cold_start")
    result = run(env, params, start, folder, drift_params)
    loop = result["loop"]
    print(f"corner {corner}, model parameters {params.get('generated_by', 'without a stamp')}")
    print(f"cold start at N = {loop.n}: band {result['band']}, trim {result['trim']}, lock vctrl"
          f" {result['lock_vctrl']:.4f} V, Kvco {loop.kvco_hz_per_v / 1e9:.3f} GHz/V, unity gain at"
          f" {budget.crossover_hz(loop) / 1e6:.2f} MHz")
    print("ring at " + ", ".join(f"{value / 1e9:.4f} GHz at {supply:g} V"
                                 for supply, value in sorted(result["frequencies"].items())))
    line = f"supply gain {result['gain_hz_per_v'] / 1e9:.3f} GHz/V at the lock point"
    if "drift_gain_hz_per_v" in result:
        line += f" ({result['drift_gain_hz_per_v'] / 1e9:.3f} GHz/V from the drift ratios)"
    print(line)
    print(f"peak edge-time deviation per mV of supply ripple at {loop.output_hz / 1e9:.1f} GHz ({SCOPE}):")
    for ripple, closed, open_loop, transfer in zip(result["ripple_hz"], result["ps_per_mv"],
                                                    result["open_loop_ps_per_mv"], result["error_transfer"]):
        print(f"  {ripple / 1e6:g} MHz: {closed:.4f} ps/mV closed loop, {open_loop:.4f} free running,"
              f" |1/(1+L)| {transfer:.4f}")
    print(f"ngspice CPU: {result['cpu_s']:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, MeasureError, model.ModelError, spicerun.SimulationError, OSError, KeyError,
            ValueError) as error:
        print(f"supply sensitivity failed: {error}", file=sys.stderr)
        sys.exit(1)
