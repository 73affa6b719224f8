import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(hi, lo):
    return {"hi_mv": hi, "lo_mv": lo, "worst_mv": max(abs(hi), abs(lo)), "cpu_s": 4.0}


# seeded window offsets

def test_every_seed_measured_once_in_order(tmp_path):
    asked = []

    def fake(env, seed, folder):
        asked.append((seed, folder))
        return row(0.25 * seed, -0.5 * seed)

    rows = bench().seeded_windows({"corner": "tt"}, tmp_path, fake)
    assert asked == [(seed, tmp_path) for seed in mismatch.SEEDS]
    assert rows[3] == row(0.75, -1.5)


def test_a_failed_seed_stops_the_measurement(tmp_path):
    def fake(env, seed, folder):
        if seed == 4:
            raise SimulationError("search.sp: timestep too small")
        return row(1.0, 1.0)

    with pytest.raises(SimulationError, match="timestep too small"):
        bench().seeded_windows({"corner": "tt"}, tmp_path, fake)


def test_worst_offset_over_seeds_and_sides():
    worst = bench().worst_window_offset
    assert worst({1: row(2.0, -7.5), 2: row(-3.0, 1.0)}) == pytest.approx(7.5)
    assert worst({1: row(-3.0, 1.0), 2: row(2.0, -7.5)}) == pytest.approx(7.5)
    assert worst({1: row(-9.25, 4.0), 2: row(1.0, 6.0)}) == pytest.approx(9.25)
    assert worst({1: row(4.0, -9.25), 2: row(6.0, 1.0)}) == pytest.approx(9.25)


def test_missing_or_garbled_offset_fails():
    worst = bench().worst_window_offset
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError, match="seed 2"):
        worst({1: row(1.0, 2.0), 2: row(math.nan, 2.0)})
    with pytest.raises(MeasureError, match="lo_mv"):
        worst({1: {"hi_mv": 1.0, "cpu_s": 1.0}})
    with pytest.raises(MeasureError):
        worst({1: dict(row(1.0, 2.0), lo_mv="2.0")})
    with pytest.raises(MeasureError):
        worst({1: None})


def test_figure_line_and_seed_lines(capsys):
    bench().window_figures({1: row(2.0, -7.5), 2: row(-3.0, 1.0)})
    captured = capsys.readouterr()
    assert captured.out == "vwin_offset_mv = 7.500\n"
    assert "seed 1: hi +2.00 mV, lo -7.50 mV" in captured.err
