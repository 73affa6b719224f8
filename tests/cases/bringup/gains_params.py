"""Writes gains.json: a drift section with a known ratio in every band, for the bring-up code's arithmetic."""
import json
from pathlib import Path


def gains_params():
    bands = range(16)
    return {
        "generated_by": "tests/cases/bringup/gains_params.py, made-up ratios that differ from band to band",
        "vdd": 0.7,
        "temp": 25.0,
        "drift": {
            "temps_c": [-40, 25, 125],
            "supplies_v": [0.665, 0.7, 0.735],
            "vctrl_ratio": 0.5,
            "temp_ratio": [[round(1 - 0.005 * band, 6), 1.0, round(1 + 0.00625 * band, 6)] for band in bands],
            "supply_ratio": [[round(0.986 - 0.002 * band, 6), 1.0, round(1 + 0.0025 * band, 6)] for band in bands],
        },
    }


def main():
    out = Path(__file__).with_name("gains.json")
    out.write_text(json.dumps(gains_params(), indent=1) + "\n")


if __name__ == "__main__":
    main()
