"""Generates doc/vco_drift.png: the ring's relative frequency change over temperature and supply, every band, at
both control voltages.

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
    controls = table.get("vctrl_ratios")
    if not isinstance(controls, list) or not controls:
        raise ValueError(f"{path} has no vctrl_ratios")
    for key, across in (("temp_ratio", "temps_c"), ("supply_ratio", "supplies_v")):
        rows, points = table.get(key), table.get(across)
        if not isinstance(rows, list) or len(rows) != 16 or not isinstance(points, list):
            raise ValueError(f"{path}: {key} must hold 16 bands")
        for by_control in rows:
            if not isinstance(by_control, list) or len(by_control) != len(controls):
                raise ValueError(f"{path}: a {key} band does not match vctrl_ratios")
            for row in by_control:
                if not isinstance(row, list) or len(row) != len(points) or not all(
                        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                        and value > 0 for value in row):
                    raise ValueError(f"{path}: a {key} row does not match {across}")
    return data["corner"], data, data.get("generated_by", str(path))


def default_files():
    params = [path for path in sorted((ROOT / "model" / "params").glob("*.json"))
              if "drift" in json.loads(path.read_text())]
    return params or sorted((ROOT / "build" / "run" / "drift").glob("*/drift.json"))


def plot(corners, output):
    rows = len(corners)
    controls = len(corners[0][1]["drift"]["vctrl_ratios"])
    figure, axes = plt.subplots(rows, 2 * controls, figsize=(8.0, 1.7 * rows + 0.5), dpi=72, sharey="row",
                                squeeze=False, layout="constrained")
    for row, (corner, data) in enumerate(corners):
        table = data["drift"]
        for control, ratio in enumerate(table["vctrl_ratios"]):
            left, right = axes[row][control], axes[row][controls + control]
            for band in range(16):
                color = plt.cm.viridis(band / 15)
                left.plot(table["temps_c"], [(value - 1) * 100 for value in table["temp_ratio"][band][control]],
                          color=color, linewidth=0.8, marker=".", markersize=2)
                right.plot(table["supplies_v"],
                           [(value - 1) * 100 for value in table["supply_ratio"][band][control]],
                           color=color, linewidth=0.8, marker=".", markersize=2)
            left.set_title(f"{corner}, {data['vdd']:g} V, vctrl {ratio:g} VDD", fontsize=7)
            right.set_title(f"{corner}, {data['temp']:g} °C, vctrl {ratio:g} VDD", fontsize=7)
        axes[row][0].set_ylabel(f"{corner}: change (%)", fontsize=7)
        for axis in axes[row]:
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=6)
    for control in range(controls):
        axes[-1][control].set_xlabel("temperature (°C)", fontsize=7)
        axes[-1][controls + control].set_xlabel("supply (V)", fontsize=7)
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
