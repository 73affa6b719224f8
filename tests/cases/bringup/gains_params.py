"""Writes gains.json: a drift section with a known ratio in every band, for the bring-up code's arithmetic."""
import json
from pathlib import Path


def tilted(row):
    """Rows at the two vctrl points, 0.01 either side of row away from the corner's own point, so row is their mean."""
    return [[value if value == 1.0 else round(value + shift, 6) for value in row] for shift in (-0.01, 0.01)]


def gains_params():
    bands = range(16)
    return {
        "generated_by": "tests/cases/bringup/gains_params.py, made-up ratios that differ from band to band"
                        " and tilt across the window",
        "vdd": 0.7,
        "temp": 25.0,
        "drift": {
            "vctrl_ratios": [0.275, 0.725],
            "temps_c": [-40, 25, 125],
            "supplies_v": [0.665, 0.7, 0.735],
            "temp_ratio": [tilted([round(1 - 0.005 * band, 6), 1.0, round(1 + 0.00625 * band, 6)]) for band in bands],
            "supply_ratio": [tilted([round(0.986 - 0.002 * band, 6), 1.0, round(1 + 0.0025 * band, 6)])
                             for band in bands],
        },
    }


def main():
    out = Path(__file__).with_name("gains.json")
    out.write_text(json.dumps(gains_params(), indent=1) + "\n")


if __name__ == "__main__":
    main()
