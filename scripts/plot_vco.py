"""Tuning curves of every band from a vco_table.csv: plot_vco.py TABLE PNG [TITLE]."""
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_ghz"])))
    if not curves:
        raise SystemExit(f"{path} holds no rows")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_vco.py TABLE PNG [TITLE]")
    curves = read_table(sys.argv[1])
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for band, points in sorted(curves.items()):
        vctrls, freqs = zip(*points)
        axes.plot(vctrls, freqs, color=plt.cm.viridis(band / 15), linewidth=1.2)
        axes.annotate(str(band), (vctrls[-1], freqs[-1]), fontsize=6, xytext=(2, -2), textcoords="offset points")
    for target in (2.5, 5.0):
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_yscale("log")
    axes.set_yticks([1.5, 2, 2.5, 3, 4, 5, 6, 8, 10])
    axes.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_title(sys.argv[3] if len(sys.argv) == 4 else sys.argv[1], fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
