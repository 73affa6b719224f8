"""Calibration bench: band 0 at the bottom of the vctrl range and the logic's cold calibration at N = 10, on the
nominal ring and on each fixed mismatch seed."""
import concurrent.futures
import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blocks  # noqa: E402
import mismatch  # noqa: E402
import model  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402

N_LOWEST = 10
MEASURED_BANDS = (0, 1, 2)
SEED_JOBS = 3
FREQ_TOLERANCE = 1e-3

# Bands above the measured ones get band 2's row stepped by this ratio, only so that the table is whole. At
# N = 10 the search never counts them while band 2 reaches 2.5 GHz at mid-supply, and a run that reaches one
# stops the bench.
FILL_RATIO = 1.1


def band_points(vdd):
    """The model table's control voltages for each measured band, and 2/7 VDD for band 0."""
    vctrls = blocks.vco_points(vdd)
    bottom = round(2 / 7 * vdd, 6)
    return vctrls, [(band, vctrl) for band in MEASURED_BANDS for vctrl in vctrls] + [(0, bottom)], bottom


def table(freq_hz, vctrls):
    """vco.freq_hz of the model: the measured bands from freq_hz ({(band, vctrl): Hz}) on vctrls, the rest filled
    upward from the highest measured band by FILL_RATIO."""
    rows = []
    for band in MEASURED_BANDS:
        row = []
        for vctrl in vctrls:
            value = freq_hz.get((band, round(vctrl, 6)))
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise ValueError(f"no frequency for band {band} at vctrl {vctrl}: {value!r}")
            row.append(value)
        if rows and any(upper <= lower for lower, upper in zip(rows[-1], row)):
            raise ValueError(f"band {band} is not faster than band {band - 1} at every vctrl")
        rows.append(row)
    while len(rows) < model.BANDS:
        rows.append([value * FILL_RATIO for value in rows[-1]])
    return rows


def part_params(base, freq_hz, vctrls, temp_c):
    """The corner's committed parameters with the vco table of one part measured at temp_c."""
    params = json.loads(json.dumps(base))
    params["generated_by"] = (f"benches/calibration.py: {base.get('generated_by', 'committed parameters')}, with"
                              f" bands {MEASURED_BANDS[0]} to {MEASURED_BANDS[-1]} of the vco table measured at"
                              f" {temp_c:g} C")
    params["vco"] = dict(base["vco"], vctrl_v=list(vctrls), freq_hz=table(freq_hz, vctrls))
    return model.check_params(params)


def verdict(start, n=N_LOWEST):
    """(1 or 0, reason) for a cold start at n: locked on target within FREQ_TOLERANCE, no error bit, no lock
    off target. A start that visited a band above the measured ones raises, since its figure would rest on the
    filled rows."""
    highest = start.get("highest_band")
    if not isinstance(highest, int):
        raise ValueError(f"the cold start at N = {n} gives no highest band")
    if highest > MEASURED_BANDS[-1]:
        raise ValueError(f"the cold start at N = {n} reached band {highest}, above the measured bands")
    status = start.get("status")
    if not isinstance(status, int):
        return 0, "no status read"
    if status & model.ERR_RANGE:
        return 0, f"err_range (status {status:#06x})"
    if not start.get("locked"):
        return 0, f"no lock (status {status:#06x})"
    if start.get("off_target_locks") != 0:
        return 0, f"locked off target {start.get('off_target_locks')} times"
    error = start.get("freq_error")
    if not (isinstance(error, float) and math.isfinite(error)) or abs(error) > FREQ_TOLERANCE:
        return 0, f"frequency error {error!r}"
    return 1, f"locked in band {start['band']}"


def measure_part(env, netlist, folder, known=None, guess=None):
    _, points, _ = band_points(env["vdd"])
    return vco_seeds.measure_points(env, netlist, points, folder, "bands", guess, known)


def calibrate(base, measured, vctrls, temp_c, folder):
    params = part_params(base, measured["freq_hz"], vctrls, temp_c)
    return model.cold_start(params, N_LOWEST, folder)


def report(label, measured, start, bottom):
    """Print one part's figures, and a line on stderr."""
    low = measured["freq_hz"][(0, bottom)] / 1e9
    ok, reason = verdict(start)
    position = model.lock_position(start.get("count_lo"), start.get("count_hi"), N_LOWEST) \
        if isinstance(start.get("count_lo"), int) and isinstance(start.get("count_hi"), int) else None
    spicerun.figure("band0_low_ghz", low)
    spicerun.figure("n10_calibrated", ok)
    if position is not None:
        spicerun.figure("n10_position", float(position))
    print(f"  {label}: band 0 at 2/7 VDD {low:.3f} GHz, counts {start.get('count_lo')} and {start.get('count_hi')},"
          f" p = {'none' if position is None else f'{float(position):.2f}'}, {reason}", file=sys.stderr)


def committed_params(corner, vdd):
    path = ROOT / "model" / "params" / f"{corner}.json"
    if not path.is_file():
        raise ValueError(f"no committed block parameters {path.relative_to(ROOT)} for corner {corner}")
    base = model.load_params(path)
    if abs(base["vdd"] - vdd) > 1e-9:
        raise ValueError(f"{path.relative_to(ROOT)} is at {base['vdd']} V, the run at {vdd} V")
    return base


def bench_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    env = netlists.nominal(spicerun.corner_environment())
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        raise ValueError("SIGNOFF_TEMP is not set")
    base = committed_params(env["corner"], env["vdd"])
    vctrls, _, bottom = band_points(env["vdd"])
    folder = env["dir"]

    # nominal part, then the seeds beside each other with windows from the nominal frequencies
    nominal = measure_part(env, env["netlist"], folder / "nominal")
    guess = vco_seeds.operating_point(env, env["netlist"], folder / "nominal_op")
    with concurrent.futures.ThreadPoolExecutor(SEED_JOBS) as pool:
        seeded = [(seed, pool.submit(lambda seed=seed: measure_part(
            env, netlists.seed_netlist(env, seed, folder / f"seed{seed:02d}"), folder / f"seed{seed:02d}",
            nominal["freq_hz"], guess))) for seed in mismatch.SEEDS]
        parts = [("nominal", nominal)] + [(f"seed {seed}", job.result()) for seed, job in seeded]

    print(f"band 0 at 2/7 VDD and the cold calibration at N = {N_LOWEST} in the model with the real logic, at"
          f" {env['corner']} devices, {env['vdd']} V, {temp_c:g} C; bands {MEASURED_BANDS[0]} to"
          f" {MEASURED_BANDS[-1]} on transistors, every other block from model/params/{env['corner']}.json,"
          f" nominal first, then seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}", file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(SEED_JOBS) as pool:
        starts = [pool.submit(calibrate, base, measured, vctrls, temp_c, folder / "model" / label.replace(" ", ""))
                  for label, measured in parts]
        for (label, measured), job in zip(parts, starts):
            report(label, measured, job.result(), bottom)
    spicerun.figure("bench_cpu_s", bench_cpu())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, model.ModelError, ValueError, OSError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
