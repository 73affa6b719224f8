"""Generates doc/vco_drift.png: the ring's relative frequency change over temperature and supply, every band.

Usage: plot_drift.py [FILE ...] [--output PNG]. Each FILE is a corner's model parameters (model/params/CORNER.json)
or a drift.json of scripts/drift.py, and must hold "corner" and "drift". Without files, the model's parameter files
that hold "drift" are taken, or else build/run/drift/*/drift.json."""
import argparse
import io
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "vco_drift.png"
CORNER_ORDER = ("tt", "ss", "ff", "ss_wire2")


def read(path):
    """(corner, {"temp": C, "vdd": V, "drift": {...}}, source) of one file. A file without a corner, its point or
    a whole drift table fails."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    for key in ("corner", "temp", "vdd", "drift"):
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    table = data["drift"]
    for key, across in (("temp_ratio", "temps_c"), ("supply_ratio", "supplies_v")):
        rows, points = table.get(key), table.get(across)
        if not isinstance(rows, list) or len(rows) != 16 or not isinstance(points, list):
            raise ValueError(f"{path}: {key} must hold 16 bands")
        for row in rows:
            if len(row) != len(points) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                  and value > 0 for value in row):
                raise ValueError(f"{path}: a {key} row does not match {across}")
    return data["corner"], data, data.get("generated_by", str(path))


def default_files():
    params = [path for path in sorted((ROOT / "model" / "params").glob("*.json"))
              if "drift" in json.loads(path.read_text())]
    return params or sorted((ROOT / "build" / "run" / "drift").glob("*/drift.json"))


def plot(corners, output):
    rows = len(corners)
    figure, axes = plt.subplots(rows, 2, figsize=(6.0, 1.9 * rows + 0.5), dpi=80, sharey="row", squeeze=False,
                               layout="constrained")
    for row, (corner, data) in enumerate(corners):
        table = data["drift"]
        for band in range(16):
            color = plt.cm.viridis(band / 15)
            axes[row][0].plot(table["temps_c"], [(value - 1) * 100 for value in table["temp_ratio"][band]],
                              color=color, linewidth=0.9, marker=".", markersize=3)
            axes[row][1].plot(table["supplies_v"], [(value - 1) * 100 for value in table["supply_ratio"][band]],
                              color=color, linewidth=0.9, marker=".", markersize=3)
        axes[row][0].set_ylabel(f"{corner}: change (%)", fontsize=8)
        axes[row][0].set_title(f"{corner}, {data['vdd']:g} V, vctrl {table['vctrl_ratio']:g} VDD", fontsize=8)
        axes[row][1].set_title(f"{corner}, {data['temp']:g} °C", fontsize=8)
        for axis in axes[row]:
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=7)
    axes[-1][0].set_xlabel("temperature (°C)", fontsize=8)
    axes[-1][1].set_xlabel("supply (V)", fontsize=8)
    colors = plt.cm.ScalarMappable(cmap="viridis", norm=matplotlib.colors.Normalize(0, 15))
    bar = figure.colorbar(colors, ax=axes, shrink=0.6, ticks=[0, 5, 10, 15])
    bar.set_label("band", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.suptitle("ring frequency against its own corner point (schematic), by scripts/plot_drift.py",
                    fontsize=8)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    # a palette image keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plot_drift.py")
    image.save(output, pnginfo=info, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="*")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    files = arguments.files or default_files()
    if not files:
        raise ValueError("no drift parameters: run scripts/drift.py CORNER or scripts/blocks.py first")
    found = {}
    for path in files:
        corner, data, source = read(path)
        if corner in found:
            raise ValueError(f"corner {corner} given twice")
        found[corner] = data
        print(f"{corner}: {source}", file=sys.stderr)
    order = [corner for corner in CORNER_ORDER if corner in found] + sorted(set(found) - set(CORNER_ORDER))
    plot([(corner, found[corner]) for corner in order], arguments.output)
    print(f"wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"plot_drift failed: {error}", file=sys.stderr)
        sys.exit(1)
