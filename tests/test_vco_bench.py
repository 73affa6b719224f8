import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)


def two_bands(lower_top, upper_bottom):
    return {(0, 0.2): 1.0, (0, 0.5): lower_top, (1, 0.2): upper_bottom, (1, 0.5): 3.0}


# overlap
def test_overlap_known_answer():
    (lower, upper, value), = vco.overlaps(two_bands(2.2, 2.0), [0, 1], 0.2, 0.5)
    assert (lower, upper) == (0, 1)
    assert value == pytest.approx(10.0, abs=1e-9)


def test_overlap_gap_is_negative():
    (_, _, value), = vco.overlaps(two_bands(2.0, 2.5), [0, 1], 0.2, 0.5)
    assert value == pytest.approx(-20.0, abs=1e-9)


def test_overlap_pairs_follow_band_order_whatever_the_input_order():
    table = two_bands(2.2, 2.0)
    table.update({(2, 0.2): 2.5, (2, 0.5): 4.0})
    forward = vco.overlaps(table, [0, 1, 2], 0.2, 0.5)
    backward = vco.overlaps(table, [2, 1, 0], 0.2, 0.5)
    assert forward == backward
    assert [round(value, 6) for _, _, value in forward] == [10.0, 20.0]


def test_overlap_missing_point_fails():
    table = two_bands(2.2, 2.0)
    del table[(1, 0.2)]
    with pytest.raises(ValueError):
        vco.overlaps(table, [0, 1], 0.2, 0.5)


def test_overlap_garbled_frequency_fails():
    for bad in (float("nan"), 0.0, -2.0, "2.0"):
        with pytest.raises(ValueError):
            vco.overlaps(two_bands(2.2, bad), [0, 1], 0.2, 0.5)


# local gain
def test_local_gain_of_a_straight_line():
    vctrls = [0.19, 0.215, 0.24, 0.465, 0.475]
    slopes = vco.local_gain(vctrls, [1.0 + 2.5 * v for v in vctrls])
    assert slopes == pytest.approx([2.5] * 5, rel=1e-9)


def test_local_gain_of_a_parabola_inside_and_at_the_uneven_end():
    vctrls = [0.2, 0.225, 0.25, 0.275, 0.285]
    slopes = vco.local_gain(vctrls, [3 * v * v for v in vctrls])
    assert slopes[1:-1] == pytest.approx([6 * v for v in vctrls[1:-1]], rel=1e-9)
    assert slopes[0] == pytest.approx(3 * (0.225 + 0.2), rel=1e-9)
    assert slopes[-1] == pytest.approx(3 * (0.285 + 0.275), rel=1e-9)


def test_local_gain_sign_follows_the_curve():
    vctrls = [0.2, 0.3, 0.4]
    assert all(slope < 0 for slope in vco.local_gain(vctrls, [3.0, 2.0, 1.0]))


def test_local_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        vco.local_gain([0.2, 0.3, 0.4], [1.0, 2.0])
    with pytest.raises(ValueError):
        vco.local_gain([0.2, 0.3, 0.4], [1.0, math.nan, 2.0])
    with pytest.raises(ValueError):
        vco.local_gain([0.2, 0.4, 0.3], [1.0, 2.0, 3.0])


# vctrl grid
def test_grid_ends_exactly_at_two_and_five_sevenths():
    grid = vco.vctrl_grid(0.665)
    assert grid[0] == pytest.approx(0.19) and grid[-1] == pytest.approx(0.475)
    assert all(later - earlier <= 0.025 + 1e-9 for earlier, later in zip(grid, grid[1:]))
    assert len(vco.vctrl_grid(0.7)) == 13


# the thermometer lines
sweep_spec = importlib.util.spec_from_file_location("vco_sweep", ROOT / "scripts" / "vco_sweep.py")
vco_sweep = importlib.util.module_from_spec(sweep_spec)
sweep_spec.loader.exec_module(vco_sweep)


def test_band_code_zero_switches_every_element_on():
    assert vco_sweep.band_levels(0, 0.7) == [0.7] * 15
    assert vco_sweep.band_levels(15, 0.7) == [0.0] * 15
    levels = vco_sweep.band_levels(4, 0.7)
    assert levels[:4] == [0.0] * 4 and levels[4:] == [0.7] * 11
    with pytest.raises(ValueError):
        vco_sweep.band_levels(16, 0.7)


# seeded band edges
class Done:
    def __init__(self, value=None, error=None):
        self.value, self.error = value, error

    def result(self):
        if self.error:
            raise self.error
        return self.value


def edges(low0, high1, low1, high0):
    return {"low": {0: low0, 1: low1}, "high": {0: high0, 1: high1}, "cpu_s": 5.0}


def printed(text):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in text.splitlines()]


def test_seed_figures_print_each_seed_in_seed_order(capsys):
    # seed 1: overlap (2.2 - 2.0) / 2.0 = +10%; seed 2: (1.8 - 2.0) / 2.0 = -10%
    vco.seed_figures([(1, Done(edges(1.0, 3.0, 2.0, 2.2))), (2, Done(edges(1.1, 3.1, 2.0, 1.8)))])
    lines = printed(capsys.readouterr().out)
    assert [name for name, _ in lines] == ["band_low_ghz", "band_high_ghz", "overlap_pct"] * 2
    assert [value for _, value in lines] == pytest.approx([1.0, 3.0, 10.0, 1.1, 3.1, -10.0])


def test_seed_figures_take_band_ends_not_swapped():
    # the lowest band's low end and the highest band's high end, not the other way round
    import io
    import contextlib
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        vco.seed_figures([(3, Done(edges(1.5, 9.0, 2.0, 2.4)))])
    lines = dict(printed(out.getvalue()))
    assert lines["band_low_ghz"] == pytest.approx(1.5)
    assert lines["band_high_ghz"] == pytest.approx(9.0)


def test_seed_figures_stop_on_a_failed_seed(capsys):
    failed = vco.spicerun.SimulationError("singular matrix")
    with pytest.raises(vco.spicerun.SimulationError):
        vco.seed_figures([(1, Done(edges(1.0, 3.0, 2.0, 2.2))), (2, Done(error=failed))])
    assert len(printed(capsys.readouterr().out)) == 3


def test_seed_figures_garbled_edges_fail():
    with pytest.raises(ValueError):
        vco.seed_figures([(1, Done({"low": {0: 1.0}, "high": {0: 2.0, 1: 3.0}, "cpu_s": 1.0}))])


def test_seeds_are_the_sign_off_seeds_unless_nominal():
    assert vco.seeds_given([]) == list(vco.mismatch.SEEDS)
    assert len(vco.seeds_given([])) >= 10
    assert vco.seeds_given(["--nominal"]) == []
    with pytest.raises(ValueError):
        vco.seeds_given(["--seeds", "3"])


# local gain over the secant, and the tuning-curve run
def test_gain_over_secant_of_a_straight_line_and_a_bend():
    vctrls = [0.2, 0.3, 0.4, 0.5]
    assert vco.gain_over_secant(vctrls, [1.0 + 2.0 * v for v in vctrls]) == pytest.approx([1.0] * 4)
    # f = v^2: secant 0.7 GHz/V, local gain 2v, so 0.4/0.7 at the bottom and 1.0/0.7 at the top
    ratios = vco.gain_over_secant(vctrls, [v * v for v in vctrls])
    assert ratios[1] == pytest.approx(0.6 / 0.7) and ratios[2] == pytest.approx(0.8 / 0.7)
    assert ratios[0] == pytest.approx(0.5 / 0.7) and ratios[-1] == pytest.approx(0.9 / 0.7)


def test_gain_over_secant_of_a_falling_band_fails():
    with pytest.raises(ValueError):
        vco.gain_over_secant([0.2, 0.3, 0.4], [3.0, 2.0, 1.0])


def test_tuning_curves_print_edges_gain_and_table(monkeypatch, tmp_path, capsys):
    def measure_points(env, netlist, points, folder, name, guess=None):
        freq = {(band, round(vctrl, 6)): 1e9 * 1.5 * 1.12 ** band * (1 + 0.8 * (vctrl - 0.2))
                for band, vctrl in points}
        return {"freq_hz": freq, "duty_pct": {key: 50.0 for key in freq}, "cpu_s": 3.0}

    monkeypatch.setattr(vco.vco_seeds, "measure_points", measure_points)
    vco.tuning_curves({"vdd": 0.7, "netlist": tmp_path / "n.spice", "dir": tmp_path})
    lines = printed(capsys.readouterr().out)
    figures = dict(lines)
    assert figures["band_low_ghz"] == pytest.approx(1.5)
    assert figures["band_high_ghz"] == pytest.approx(1.5 * 1.12 ** 15 * 1.24, rel=1e-5)
    assert [name for name, _ in lines].count("overlap_pct") == 15
    assert figures["overlap_pct"] == pytest.approx((1.24 / 1.12 - 1) * 100, rel=1e-5)
    assert figures["gain_over_secant_min"] == pytest.approx(1.0, rel=1e-5)
    assert figures["gain_over_secant_max"] == pytest.approx(1.0, rel=1e-5)
    rows = (tmp_path / "vco_table.csv").read_text().splitlines()
    assert rows[0] == "band,vctrl_v,freq_ghz,duty_pct" and len(rows) == 1 + 16 * 13


def test_bench_cpu_counts_the_bench_and_its_simulators():
    assert vco.bench_cpu() > 0


def test_sign_off_prints_the_nominal_part_first_and_sizes_the_seeds_from_it(monkeypatch, tmp_path, capsys):
    calls = []

    def band_edges(env, netlist, folder, guess=None, known=None):
        seed = int(Path(folder).name[4:]) if Path(folder).name.startswith("seed") else 0
        calls.append((seed, guess, known))
        result = edges(1.0 + seed / 100, 3.0, 2.0, 2.2)
        result["freq_hz"] = {(0, 0.2): 1e9 + seed}
        return result

    monkeypatch.setattr(vco.vco_seeds, "band_edges", band_edges)
    monkeypatch.setattr(vco.vco_seeds, "operating_point", lambda env, netlist, folder: {"xvco.vpv": 0.5})
    monkeypatch.setattr(vco.netlists, "seed_netlist", lambda env, seed, folder: Path(folder) / "cells.spice")
    vco.sign_off({"vdd": 0.7, "netlist": tmp_path / "n.spice", "dir": tmp_path}, [1, 2])
    lows = [value for name, value in printed(capsys.readouterr().out) if name == "band_low_ghz"]
    assert lows == pytest.approx([1.0, 1.01, 1.02])
    assert calls[0] == (0, None, None)
    assert sorted(calls[1:]) == [(1, {"xvco.vpv": 0.5}, {(0, 0.2): 1e9}), (2, {"xvco.vpv": 0.5}, {(0, 0.2): 1e9})]
