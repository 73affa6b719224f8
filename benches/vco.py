"""Oscillator bench: band edges and adjacent overlaps of the nominal ring and of each fixed mismatch seed, on
transistors; with --nominal, the nominal ring's whole tuning curves instead."""
import concurrent.futures
import csv
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402
import vco_sweep  # noqa: E402

STEP_V = 0.025
SEED_JOBS = 3  # seeded runs beside the nominal run, one ngspice thread each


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


def gain_over_secant(vctrls, freqs):
    """Local gain at each point over the secant from the first point to the last."""
    secant = (freqs[-1] - freqs[0]) / (vctrls[-1] - vctrls[0])
    if not secant > 0:
        raise ValueError(f"the band does not rise over vctrl: secant {secant!r}")
    return [slope / secant for slope in local_gain(vctrls, freqs)]


def edge_figures(edges):
    """Print band_low_ghz, band_high_ghz and every overlap_pct of one part's band edges. Returns the least pair."""
    pairs = vco_seeds.overlaps(edges)
    bands = sorted(edges["low"])
    spicerun.figure("band_low_ghz", edges["low"][bands[0]])
    spicerun.figure("band_high_ghz", edges["high"][bands[-1]])
    for _, _, value in pairs:
        spicerun.figure("overlap_pct", value)
    return vco_seeds.worst(pairs)


def seed_edges(env, seed, folder, guess, known):
    """Band edges of one mismatch seed's ring, from vco_seeds' stepped runs on a seeded copy of every cell, with
    windows sized from the nominal part's frequencies (known)."""
    seed_folder = Path(folder) / f"seed{seed:02d}"
    netlist = netlists.seed_netlist(env, seed, seed_folder)
    return vco_seeds.band_edges(env, netlist, seed_folder, guess, known)


def seed_figures(seeded):
    """Print each seed's band_low_ghz, band_high_ghz and overlap_pct under the rows' own names. A seed whose run
    failed has raised in its job, which stops the bench here after the seeds before it have printed."""
    if not seeded:
        return
    print(f"band edges and overlaps again for each fixed mismatch seed ({mismatch.SIGMA_V * 1000:.0f} mV sigma"
          " threshold offset on every device), from stepped transients a seed at 2/7 and 5/7 of VDD",
          file=sys.stderr)
    for seed, job in seeded:
        edges = job.result()
        bands = sorted(edges["low"])
        lower, upper, least = edge_figures(edges)
        print(f"  seed {seed}: {edges['low'][bands[0]]:.3f} to {edges['high'][bands[-1]]:.3f} GHz, least overlap"
              f" {least:.2f}% (bands {lower}-{upper}), CPU {edges['cpu_s']:.0f} s", file=sys.stderr)


def seeds_given(argv):
    """The fixed sign-off seeds, or none with --nominal (the crossings' and the tuning plot's run of the nominal
    part's whole tuning curves)."""
    if argv == ["--nominal"]:
        return []
    if argv:
        raise ValueError(f"unknown options {argv}: only --nominal")
    return list(mismatch.SEEDS)


def sign_off(env, seeds):
    """Nominal band edges (and the V-to-I's operating point for the seeds' second start beside them), then the
    seeds' runs, and every figure, nominal first."""
    with concurrent.futures.ThreadPoolExecutor(SEED_JOBS) as pool:
        probing = pool.submit(vco_seeds.operating_point, env, env["netlist"], env["dir"] / "seeds" / "nominal")
        nominal = vco_seeds.band_edges(env, env["netlist"], env["dir"] / "vco")
        print("nominal band edges (merged parallel copies) from stepped transients at 2/7 and 5/7 of VDD",
              file=sys.stderr)
        lower, upper, least = edge_figures(nominal)
        bands = sorted(nominal["low"])
        print(f"  nominal: {nominal['low'][bands[0]]:.3f} to {nominal['high'][bands[-1]]:.3f} GHz, least overlap"
              f" {least:.2f}% (bands {lower}-{upper}), CPU {nominal['cpu_s']:.0f} s", file=sys.stderr)
        guess = probing.result()
        seeded = [(seed, pool.submit(seed_edges, env, seed, env["dir"] / "seeds", guess, nominal["freq_hz"]))
                  for seed in seeds]
        try:
            seed_figures(seeded)
        except BaseException:
            for _, job in seeded:
                job.cancel()
            raise


def tuning_curves(env):
    """Every band on the 25 mV grid: band edges and overlaps as figures, the local gain over each band's secant
    on stderr, and the table in vco_table.csv."""
    vctrls = vctrl_grid(env["vdd"])
    bands = list(range(vco_sweep.BANDS))
    measured = vco_seeds.measure_points(env, env["netlist"], [(band, vctrl) for band in bands for vctrl in vctrls],
                                        env["dir"] / "vco", "vco_curves")
    table = {key: value / 1e9 for key, value in measured["freq_hz"].items()}

    spicerun.figure("band_low_ghz", frequency(table, bands[0], vctrls[0]))
    spicerun.figure("band_high_ghz", frequency(table, bands[-1], vctrls[-1]))
    for _, _, value in overlaps(table, bands, vctrls[0], vctrls[-1]):
        spicerun.figure("overlap_pct", value)

    print("band, GHz at the lowest vctrl, local gain at the three lowest points (GHz/V), secant (GHz/V), local gain"
          " over the secant from least to most", file=sys.stderr)
    ratios = []
    for band in bands:
        freqs = [frequency(table, band, vctrl) for vctrl in vctrls]
        slopes = local_gain(vctrls, freqs)
        ratio = gain_over_secant(vctrls, freqs)
        ratios += ratio
        secant = (freqs[-1] - freqs[0]) / (vctrls[-1] - vctrls[0])
        print(f"  {band:2d} {freqs[0]:.3f} " + ", ".join(f"{slope:.2f}" for slope in slopes[:3])
              + f" {secant:.2f} {min(ratio):.3f} to {max(ratio):.3f}", file=sys.stderr)
    spicerun.figure("gain_over_secant_min", min(ratios))
    spicerun.figure("gain_over_secant_max", max(ratios))

    with open(env["dir"] / "vco_table.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl_v", "freq_ghz", "duty_pct"])
        for key in sorted(table):
            writer.writerow([key[0], f"{key[1]:.6f}", f"{table[key]:.6f}", f"{measured['duty_pct'][key]:.3f}"])
    print(f"tuning curves: {measured['cpu_s']:.0f} CPU seconds", file=sys.stderr)


def bench_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    seeds = seeds_given(sys.argv[1:] if argv is None else argv)
    env = netlists.nominal(spicerun.corner_environment())
    if seeds:
        sign_off(env, seeds)
    else:
        tuning_curves(env)
    spicerun.figure("bench_cpu_s", bench_cpu())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
