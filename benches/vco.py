"""Oscillator bench: band edges, adjacent overlaps and local gain of every band, on transistors."""
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402

STEP_V = 0.025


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


def main():
    env = spicerun.corner_environment()
    vctrls = vctrl_grid(env["vdd"])
    bands = list(range(vco_sweep.BANDS))
    results = vco_sweep.sweep(env, bands, vctrls, env["dir"] / "vco")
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


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
