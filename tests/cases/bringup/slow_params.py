"""Writes tt_slow.json: model/params/tt.json with every VCO frequency halved, so that no band reaches 5.0 GHz."""
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SCALE = 0.5


def slow_params(params):
    slow = dict(params)
    slow["generated_by"] = (f"tests/cases/bringup/slow_params.py, every vco.freq_hz entry of model/params/tt.json"
                            f" times {SCALE}, that file made by {params['generated_by']}")
    slow["vco"] = dict(params["vco"], freq_hz=[[f * SCALE for f in row] for row in params["vco"]["freq_hz"]])
    return slow


def main():
    params = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    out = Path(__file__).with_name("tt_slow.json")
    out.write_text(json.dumps(slow_params(params), indent=1) + "\n")


if __name__ == "__main__":
    main()
