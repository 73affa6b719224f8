"""Oscillator bench: band edges, adjacent overlaps and local gain of every band, on transistors; then the band edges
and overlaps again on each fixed mismatch seed."""
import concurrent.futures
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402
import vco_sweep  # noqa: E402

STEP_V = 0.025
SEED_JOBS = 3  # seeded runs beside the nominal sweep, one ngspice thread each


def vctrl_grid(vdd):
    """2/7 to 5/7 of VDD every 25 mV, with both ends exactly."""
    low, high = 2 / 7 * vdd, 5 / 7 * vdd
    count = int(math.floor((high - low) / STEP_V + 1e-9))
    points = [round(low + index * STEP_V, 6) for index in range(count + 1)]
    if high - points[-1] > 1e-6:
        points.append(round(high, 6))
    return points


def frequency(table, band, vctrl):
    value = table.get((band, round(vctrl, 6)))
    if value is None:
        raise ValueError(f"no frequency for band {band} at vctrl {vctrl}")
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise ValueError(f"bad frequency {value!r} for band {band} at vctrl {vctrl}")
    return value


def overlaps(table, bands, low, high):
    """Overlap of each adjacent pair in %, lower band first: (top of lower - bottom of upper) / bottom of upper."""
    ordered = sorted(bands)
    result = []
    for lower, upper in zip(ordered, ordered[1:]):
        bottom = frequency(table, upper, low)
        result.append((lower, upper, (frequency(table, lower, high) - bottom) / bottom * 100))
    return result


def local_gain(vctrls, freqs):
    """Slope df/dv at each point: second-order differences inside, first-order at both ends."""
    if len(vctrls) != len(freqs) or len(vctrls) < 3:
        raise ValueError("local gain needs three or more points, one frequency each")
    for value in list(vctrls) + list(freqs):
        if not math.isfinite(value):
            raise ValueError(f"bad value {value!r}")
    if any(later <= earlier for earlier, later in zip(vctrls, vctrls[1:])):
        raise ValueError("vctrl must rise")
    slopes = [(freqs[1] - freqs[0]) / (vctrls[1] - vctrls[0])]
    for index in range(1, len(vctrls) - 1):
        before, after = vctrls[index] - vctrls[index - 1], vctrls[index + 1] - vctrls[index]
        slopes.append((freqs[index + 1] * before ** 2 - freqs[index - 1] * after ** 2
                       + freqs[index] * (after ** 2 - before ** 2)) / (before * after * (before + after)))
    slopes.append((freqs[-1] - freqs[-2]) / (vctrls[-1] - vctrls[-2]))
    return slopes


def seed_edges(env, seed, folder, guess):
    """Band edges of one mismatch seed's ring, from vco_seeds' stepped transient on a seeded copy of every cell."""
    seed_folder = Path(folder) / f"seed{seed:02d}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    netlist = seed_folder / "cells.spice"
    mismatch.write(env["netlist"], seed, netlist)
    return vco_seeds.band_edges(env, netlist, seed_folder, guess)


def seed_figures(seeded):
    """Print each seed's band_low_ghz, band_high_ghz and overlap_pct under the rows' own names. A seed whose run
    failed has raised in its job, which stops the bench here after the seeds before it have printed."""
    if not seeded:
        print("no mismatch seeds in this run (--nominal)", file=sys.stderr)
        return
    print(f"band edges and overlaps again for each fixed mismatch seed ({mismatch.SIGMA_V * 1000:.0f} mV sigma"
          " threshold offset on every device), from one stepped transient a seed at 2/7 and 5/7 of VDD",
          file=sys.stderr)
    for seed, job in seeded:
        edges = job.result()
        pairs = vco_seeds.overlaps(edges)
        bands = sorted(edges["low"])
        spicerun.figure("band_low_ghz", edges["low"][bands[0]])
        spicerun.figure("band_high_ghz", edges["high"][bands[-1]])
        for _, _, value in pairs:
            spicerun.figure("overlap_pct", value)
        lower, upper, least = vco_seeds.worst(pairs)
        print(f"  seed {seed}: {edges['low'][bands[0]]:.3f} to {edges['high'][bands[-1]]:.3f} GHz, least overlap"
              f" {least:.2f}% (bands {lower}-{upper}), CPU {edges['cpu_s']:.0f} s", file=sys.stderr)


def seeds_given(argv):
    """The fixed sign-off seeds, or none with --nominal (the crossings' short run of the nominal part only)."""
    if argv == ["--nominal"]:
        return []
    if argv:
        raise ValueError(f"unknown options {argv}: only --nominal")
    return list(mismatch.SEEDS)


def main(argv=None):
    seeds = seeds_given(sys.argv[1:] if argv is None else argv)
    env = spicerun.corner_environment()
    vctrls = vctrl_grid(env["vdd"])
    bands = list(range(vco_sweep.BANDS))
    guess = vco_seeds.operating_point(env, env["netlist"], env["dir"] / "seeds" / "nominal") if seeds else None
    with concurrent.futures.ThreadPoolExecutor(SEED_JOBS) as pool:
        seeded = [(seed, pool.submit(seed_edges, env, seed, env["dir"] / "seeds", guess)) for seed in seeds]
        try:
            results = vco_sweep.sweep(env, bands, vctrls, env["dir"] / "vco")
        except BaseException:
            for _, job in seeded:
                job.cancel()
            raise
    table = {key: value[0] for key, value in results.items()}

    spicerun.figure("band_low_ghz", frequency(table, bands[0], vctrls[0]))
    spicerun.figure("band_high_ghz", frequency(table, bands[-1], vctrls[-1]))
    for _, _, value in overlaps(table, bands, vctrls[0], vctrls[-1]):
        spicerun.figure("overlap_pct", value)
    for band in bands:
        freqs = [frequency(table, band, vctrl) for vctrl in vctrls]
        for vctrl, slope in zip(vctrls, local_gain(vctrls, freqs)):
            spicerun.figure(f"kvco_b{band:02d}_v{round(vctrl * 1000):d}_ghz_per_v", slope)

    with open(env["dir"] / "vco_table.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl_v", "freq_ghz", "supply_ma"])
        for (band, vctrl), (freq, current) in sorted(results.items()):
            writer.writerow([band, f"{vctrl:.6f}", f"{freq:.6f}", f"{current:.6f}"])
    print(f"vco sweep: {vco_sweep.sweep.cpu_seconds:.0f} CPU seconds", file=sys.stderr)
    seed_figures(seeded)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
