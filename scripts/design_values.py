#!/usr/bin/env python3
"""Adds the design values of vwin, preset and drift to model parameter files, until make blocks measures them."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

SOURCE = "design values written by scripts/design_values.py, not measured"
VWIN_HI, VWIN_LO = 0.6875, 0.3125
DECISION_S = 100e-12
KICKBACK_C = 1e-15
PRESET_R_OHM = 1000.0
TEMPS_C = [-40.0, 25.0, 125.0]
SUPPLIES_V = [0.665, 0.7, 0.735]
VCTRL_RATIO = 0.5

# Band 8 of the landed ring at vctrl 0.35 V, with the loop's own load, in GHz. The temperature row is at 0.7 V,
# the supply row at the temperature named beside it. We apply these ratios to every band.
BAND_8 = {
    "tt": {"temps": [3.844, 3.974, 4.180], "supplies": [3.882, 3.974, 4.045], "supply_temp": 25.0},
    "ss": {"temps": [3.691, 3.802, 3.995], "supplies": [3.541, 3.691, 3.816], "supply_temp": -40.0},
    "ff": {"temps": [3.900, 4.034, 4.240], "supplies": [4.219, 4.240, 4.249], "supply_temp": 125.0},
}


def preset_taps(vdd):
    return [(0.300 + 0.025 * code) * vdd for code in range(model.PRESET_CODES)]


def nearest_index(points, value, what):
    index = min(range(len(points)), key=lambda k: abs(points[k] - value))
    if abs(points[index] - value) > 1e-9:
        raise model.ModelError(f"{what} {value} is none of {points}")
    return index


def drift_ratios(corner, temp, vdd):
    if corner not in BAND_8:
        raise model.ModelError(f"no band 8 drift table for corner {corner!r}")
    row = BAND_8[corner]
    temps = [f / row["temps"][nearest_index(TEMPS_C, temp, "temperature")] for f in row["temps"]]
    supplies = [f / row["supplies"][nearest_index(SUPPLIES_V, vdd, "supply")] for f in row["supplies"]]
    return temps, supplies


def design_values(params):
    """The three sections for this parameter set's corner, vdd and temperature."""
    vdd, corner, temp = params["vdd"], params.get("corner"), params.get("temp")
    temps, supplies = drift_ratios(corner, temp, vdd)
    return {
        "vwin": {"source": SOURCE, "hi_v": VWIN_HI * vdd, "lo_v": VWIN_LO * vdd, "hi_ratio": VWIN_HI,
                 "lo_ratio": VWIN_LO, "decision_s": DECISION_S, "kickback_c": KICKBACK_C},
        "preset": {"source": SOURCE, "tap_v": preset_taps(vdd), "r_ohm": PRESET_R_OHM},
        "drift": {"source": SOURCE + f"; band 8 of the {corner} ring at 0.35 V applied to every band, supply ratios"
                                     f" at {BAND_8[corner]['supply_temp']:g} C",
                  "temps_c": TEMPS_C, "supplies_v": SUPPLIES_V, "vctrl_ratio": VCTRL_RATIO,
                  "temp_ratio": [list(temps) for _ in range(model.BANDS)],
                  "supply_ratio": [list(supplies) for _ in range(model.BANDS)]},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", help="parameter files (default model/params/tt.json, ss.json, ff.json)")
    options = parser.parse_args(argv)
    files = options.files or [ROOT / "model" / "params" / f"{corner}.json" for corner in ("tt", "ss", "ff")]
    for name in files:
        path = Path(name)
        params = json.loads(path.read_text())
        params.update(design_values(params))
        model.check_params(params)
        path.write_text(json.dumps(params, indent=1, allow_nan=False) + "\n")
        print(f"{path}: vwin, preset and drift design values for corner {params['corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
