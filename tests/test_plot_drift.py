import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_drift  # noqa: E402


def drift_file(folder, corner="tt", bands=16):
    data = {"corner": corner, "temp": 25, "vdd": 0.7,
            "drift": {"temps_c": [-40, 25, 125], "supplies_v": [0.665, 0.7, 0.735], "vctrl_ratios": [0.275, 0.725],
                      "temp_ratio": [[[0.96, 1.0, 1.05], [0.97, 1.0, 1.03]]] * bands,
                      "supply_ratio": [[[0.98, 1.0, 1.02], [0.985, 1.0, 1.015]]] * bands}}
    path = Path(folder) / f"{corner}.json"
    path.write_text(json.dumps(data))
    return path, data


def test_read_and_plot(tmp_path):
    path, data = drift_file(tmp_path)
    corner, read, _ = plot_drift.read(path)
    assert corner == "tt" and read["drift"] == data["drift"]
    output = tmp_path / "drift.png"
    plot_drift.plot([(corner, read)], output)
    assert output.stat().st_size > 1000


def test_short_or_garbled_tables_fail(tmp_path):
    path, _ = drift_file(tmp_path, bands=15)
    with pytest.raises(ValueError, match="16 bands"):
        plot_drift.read(path)
    path, data = drift_file(tmp_path)
    data["drift"]["supply_ratio"][3] = [[0.98, None, 1.02], [0.985, 1.0, 1.015]]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="supply_ratio"):
        plot_drift.read(path)
    data["drift"]["supply_ratio"][3] = [0.98, 1.0, 1.02]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="vctrl_ratios"):
        plot_drift.read(path)
    data["drift"]["supply_ratio"][3] = [[0.98, 1.0, 1.02], [0.985, 1.0, 1.015]]
    del data["drift"]["vctrl_ratios"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no vctrl_ratios"):
        plot_drift.read(path)
    del data["corner"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no corner"):
        plot_drift.read(path)
    with pytest.raises(ValueError, match="cannot read"):
        plot_drift.read(tmp_path / "missing.json")
