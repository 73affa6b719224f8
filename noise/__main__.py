"""make noise: the jitter budget at one corner outside sign-off, and its phase noise plot."""
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402
import run_local  # noqa: E402
import spicerun  # noqa: E402
from noise import budget  # noqa: E402
from noise.sources import NoiseError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="python3 -m noise", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/run/noise/CORNER)")
    parser.add_argument("--plot", help="phase noise plot (default doc/phase_noise_CORNER.png)")
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(arguments.folder or ROOT / "build" / "run" / "noise" / corner).resolve()
    plot = Path(arguments.plot or ROOT / "doc" / f"phase_noise_{corner}.png")

    # corner header and cells, as signoff hands them to a command bench
    params = model.load_params(ROOT / "model" / "params" / f"{corner}.json")
    model.check_binary()
    os.environ.update(run_local.prepare(folder, corner, run_local.corner(corner)))
    import blocks
    env = blocks.corner_environment()

    start = model.cold_start(params, budget.N_BUDGET, folder / "cold_start")
    if not start["locked"]:
        raise NoiseError(f"the model's cold start at N = {budget.N_BUDGET} never locked (status {start['status']})")
    result = budget.run(env, params, start, folder)
    loop, side, ring = result["loop"], result["loop_side"], result["ring"]

    print(f"corner {corner}, model parameters {params.get('generated_by', 'without a stamp')}")
    print(f"cold start at N = {loop.n}: band {start['band']}, trim {start['trim']}, lock vctrl"
          f" {start['lock_vctrl']:.4f} V, Icp {loop.icp_a * 1e6:.1f} uA, Kvco {loop.kvco_hz_per_v / 1e9:.3f} GHz/V,"
          f" unity gain at {result['crossover_hz'] / 1e6:.2f} MHz")
    print(f"pump on for {side['pump']['on_share'] * 100:.2f}% of the reference period, its gated noise at 100 MHz"
          f" {side['pump']['white_share'] * 100:.0f}% of the on share times its stationary density; filter resistor"
          f" within {side['filter']['thermal_error'] * 100:.2f}% of 4kTR1 through the filter up to 125 MHz")
    for stage in side["edges"]["stages"]:
        print(f"  {stage['cell']} {stage['held']} -> {stage['output']}: {stage['noise_v'] * 1e3:.2f} mV rms to"
              f" {stage['corner_hz'] / 1e9:.2f} GHz, slew {stage['slew_v_per_s'] / 1e9:.1f} V/ns,"
              f" {stage['jitter_s'] * 1e15:.1f} fs, {stage['cpu_s']:.1f} CPU-s")
    print(f"ring at {ring['f0_hz'] / 1e9:.3f} GHz, {ring['power_w'] * 1e3:.3f} mW, gamma_rms"
          f" {ring['gamma_rms']:.3f}, gamma_dc {ring['gamma_dc']:.3f}, figure of merit {ring['fom_db']:.1f} dB")
    for group, (white, flicker) in ring["sources"].items():
        print(f"  ring {group}: white {white:.3e} rad^2 Hz, flicker {flicker:.3e} rad^2 Hz^2")
    print(f"jitter at the output, model estimate from .noise and the ring's impulse sensitivity ({budget.SCOPE}):")
    for line in budget.summary_lines(result):
        print(line)
    cpu = result["cpu_s"]
    parts = ", ".join(f"{name} {value:.1f} s" for name, value in {**side["cpu_parts_s"], **ring["cpu_runs_s"]}.items())
    print(f"ngspice CPU: {cpu['loop_side']:.1f} s for the loop side, {cpu['ring']:.1f} s for the ring ({parts})")

    budget.plot(result, side, ring, plot)
    print(f"wrote {plot}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, model.ModelError, measure.MeasureError, spicerun.SimulationError, OSError, KeyError,
            ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
