#!/usr/bin/env python3
"""Block measurements for the model at one corner, as a command bench."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blocks  # noqa: E402
import spicerun  # noqa: E402


def main():
    env = blocks.corner_environment()
    params = blocks.measure_all(env, env["dir"])
    divider = params["divider"]
    for divide, frequency, count in blocks.miscounts(divider["tested_hz"], divider["counts"]):
        print(f"N={divide} at {frequency / 1e9:g} GHz counted {count}", file=sys.stderr)
    change = params["code_change"]
    for old, new in blocks.CHANGES:
        case = change[f"{old}_to_{new}"]
        print(f"code change {old} to {new}: before {case['counts_before']}, after {case['counts_after']}, "
              f"{case['errors']} wrong", file=sys.stderr)
    vco = params["vco"]["freq_hz"]
    spicerun.figure("divide_errors", len(blocks.miscounts(divider["tested_hz"], divider["counts"])))
    spicerun.figure("fmax_ghz", divider["fmax_hz"] / 1e9)
    spicerun.figure("code_change_errors", change["errors"])
    spicerun.figure("icp_ua_code17", params["pump"]["code_up_a"][17] * 1e6)
    spicerun.figure("idn_ua_code17", params["pump"]["code_dn_a"][17] * 1e6)
    spicerun.figure("reset_ps", params["pump"]["reset_s"] * 1e12)
    spicerun.figure("vforce_r_kohm", params["vforce"]["r_ohm"] / 1e3)
    spicerun.figure("band0_low_ghz", vco[0][0] / 1e9)
    spicerun.figure("band15_high_ghz", vco[-1][-1] / 1e9)
    print(f"wrote {env['dir'] / 'params.json'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, blocks.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
