"""Writes the model's plain-number parameter file from a JSON parameter set, and the ring's drift gains for the
bring-up code: params_text.py PARAMS.json OUT.txt [GAINS.txt]."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402

GAINS_POINTS = 3


def gains_text(params, source):
    """The drift section as keyed lines that sw/gains.c reads back in this order."""
    vdd = model._number(params.get("vdd"), "vdd")
    temp = model._number(params.get("temp"), "temp", positive=False)
    drift = model._section(params, "drift")
    temps = model._numbers(model._key(drift, "temps_c", "drift"), "drift.temps_c", GAINS_POINTS, ascending=True)
    supplies = model._numbers(model._key(drift, "supplies_v", "drift"), "drift.supplies_v", GAINS_POINTS,
                              positive=True, ascending=True)
    lines = [f"# the ring's drift gains for sw/bringup, written by sw/params_text.py from {source}",
             f"vdd {vdd:.15g}", f"temp {temp:.15g}",
             "temps_c " + " ".join(f"{value:.15g}" for value in temps),
             "supplies_v " + " ".join(f"{value:.15g}" for value in supplies)]
    for key, points in (("temp_ratio", temps), ("supply_ratio", supplies)):
        rows = model._key(drift, key, "drift")
        if not isinstance(rows, list) or len(rows) != model.BANDS:
            raise model.ModelError(f"drift.{key} must hold {model.BANDS} bands")
        for band, row in enumerate(rows):
            ratios = model._numbers(row, f"drift.{key}[{band}]", len(points), positive=True)
            lines.append(f"{key} {band} " + " ".join(f"{value:.15g}" for value in ratios))
    lines.append("end")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: params_text.py PARAMS.json OUT.txt [GAINS.txt]")
    try:
        params = model.load_params(sys.argv[1])
        text = model.params_text(params)
        gains = gains_text(params, sys.argv[1]) if len(sys.argv) == 4 else None
    except model.ModelError as error:
        sys.exit(f"params_text: {error}")
    Path(sys.argv[2]).write_text(text)
    if gains is not None:
        Path(sys.argv[3]).write_text(gains)


if __name__ == "__main__":
    main()
