import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402
import vco_seeds  # noqa: E402

ENV = {"vdd": 0.7, "corner": "tt", "header": Path("h.spice")}


def two_bands(lower_top, upper_bottom):
    return {"low": {0: 1.0, 1: upper_bottom}, "high": {0: lower_top, 1: 3.0}}


def log_for(plan, ghz, duty=0.5, stretch_span=1.0):
    """A log as the deck prints it, every point at ghz(band, end) and settled by its own cycles."""
    lines = ["Circuit: vco band edges"]
    for band, end, _, settle, window in plan:
        period = 1 / (ghz(band, end) * 1e9)
        lines.append(f"edge {band} {end} {settle} {window:.6e} {settle * period:.6e} "
                     f"{stretch_span * vco_seeds.AVERAGE_CYCLES * period:.6e} {duty * period:.6e}")
    return "\n".join(lines) + "\n"


def ladder(band, end):
    return 1.5 * 1.11 ** band * (1.25 if end == "high" else 1.0)


# overlaps and the worst pair
def test_overlap_known_answer():
    assert vco_seeds.overlaps(two_bands(2.2, 2.0)) == [(0, 1, pytest.approx(10.0, abs=1e-9))]


def test_overlap_gap_is_negative():
    (_, _, value), = vco_seeds.overlaps(two_bands(2.0, 2.5))
    assert value == pytest.approx(-20.0, abs=1e-9)


def test_overlap_pairs_follow_band_order_whatever_the_input_order():
    forward = {"low": {0: 1.0, 1: 2.0, 2: 2.5}, "high": {0: 2.2, 1: 3.0, 2: 4.0}}
    backward = {end: dict(reversed(list(table.items()))) for end, table in forward.items()}
    assert vco_seeds.overlaps(forward) == vco_seeds.overlaps(backward)
    assert [round(value, 6) for _, _, value in vco_seeds.overlaps(forward)] == [10.0, 20.0]


def test_worst_pair_in_both_orders():
    pairs = [(0, 1, 12.0), (1, 2, 8.5), (2, 3, 9.0)]
    assert vco_seeds.worst(pairs) == (1, 2, 8.5)
    assert vco_seeds.worst(pairs[::-1]) == (1, 2, 8.5)
    assert vco_seeds.worst([(3, 4, 8.5), (1, 2, 8.5)]) == (1, 2, 8.5)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        vco_seeds.worst([])


def test_overlap_missing_band_fails():
    edges = two_bands(2.2, 2.0)
    del edges["high"][1]
    with pytest.raises(ValueError):
        vco_seeds.overlaps(edges)
    with pytest.raises(ValueError):
        vco_seeds.overlaps({"low": {0: 1.0, 1: 2.0}})


def test_overlap_garbled_frequency_fails():
    for bad in (float("nan"), 0.0, -2.0, "2.0", None):
        with pytest.raises(ValueError):
            vco_seeds.overlaps(two_bands(2.2, bad))


# the run's plan and sources
def test_schedule_runs_up_at_the_low_end_and_down_at_the_high_end():
    plan = vco_seeds.schedule(0.7, "tt")
    assert [(band, end) for band, end, *_ in plan] == \
        [(band, "low") for band in range(16)] + [(band, "high") for band in range(15, -1, -1)]
    assert {round(vctrl, 9) for _, end, vctrl, *_ in plan if end == "low"} == {0.2}
    assert {round(vctrl, 9) for _, end, vctrl, *_ in plan if end == "high"} == {0.5}
    settles = {(band, end): settle for band, end, _, settle, _ in plan}
    assert settles[(3, "low")] == vco_seeds.RISING_SETTLE and settles[(3, "high")] == vco_seeds.FALLING_SETTLE
    assert settles[(15, "high")] / (vco_seeds.SLOWEST_GHZ["tt"] * 1e9 * 1.11 ** 15) >= 1.0e-9


def test_windows_cover_a_slower_part_and_stretch():
    plan = vco_seeds.schedule(0.665, "ss")
    for band, end, _, settle, window in plan:
        cycles = settle + vco_seeds.AVERAGE_CYCLES
        assert window > cycles / (vco_seeds.SLOWEST_GHZ["ss"] * 1e9 * 1.11 ** band)
    doubled = vco_seeds.schedule(0.665, "ss", 2.0)
    assert [point[4] for point in doubled] == pytest.approx([2 * point[4] for point in plan])


def test_pwl_holds_each_level_from_its_start():
    text = vco_seeds.pwl([0.2, 0.2, 0.5], [0.0, 1e-9, 3e-9])
    assert text == "pwl(0.000000e+00 0.200000 3.000000e-09 0.200000 3.010000e-09 0.500000)"


def test_deck_steps_one_band_line_at_each_band_step():
    plan = vco_seeds.schedule(0.7, "tt")
    text = vco_seeds.deck(ENV, Path("cells.spice"), plan, "2p")
    line14 = next(line for line in text.splitlines() if line.startswith("Vband14 "))
    assert line14.count(" 0.000000") == 2
    assert "tran 2p" in text and text.count("meas tran tf") == 32 and ".include cells.spice" in text


# reading the log
def test_edges_known_answer():
    plan = vco_seeds.schedule(0.7, "tt")
    result = vco_seeds.edges_from(vco_seeds.parse(log_for(plan, ladder, duty=0.45)))
    assert result["low"][0] == pytest.approx(1.5, rel=1e-5)
    assert result["high"][15] == pytest.approx(1.5 * 1.11 ** 15 * 1.25, rel=1e-5)
    assert result["duty"]["low"][7] == pytest.approx(45.0, rel=1e-4)


def test_a_point_past_its_window_is_not_read():
    plan = vco_seeds.schedule(0.7, "tt")
    assert vco_seeds.edges_from(vco_seeds.parse(log_for(plan, lambda band, end: 0.4 * ladder(band, end)))) is None


def test_a_fall_outside_the_cycle_is_not_read():
    plan = vco_seeds.schedule(0.7, "tt")
    assert vco_seeds.edges_from(vco_seeds.parse(log_for(plan, ladder, duty=2.5))) is None


def test_missing_or_repeated_or_garbled_points_fail():
    plan = vco_seeds.schedule(0.7, "tt")
    text = log_for(plan, ladder)
    lines = text.splitlines()
    with pytest.raises(spicerun.SimulationError, match="no result"):
        vco_seeds.parse("\n".join(line for line in lines if not line.startswith("edge 4 high")))
    with pytest.raises(spicerun.SimulationError, match="twice"):
        vco_seeds.parse(text + lines[3] + "\n")
    garbled = [line.replace("edge 9 low", "edge 9 low x") if line.startswith("edge 9 low") else line
               for line in lines]
    with pytest.raises(spicerun.SimulationError, match="no result"):
        vco_seeds.parse("\n".join(garbled))
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.parse("")


# the run and its fall-backs
def scripted(monkeypatch, outcomes):
    """spicerun.run replaced by one outcome a call: an error text to raise, or a frequency function to log."""
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            raise spicerun.SimulationError(outcome)
        stretch = 2.0 if len(calls) > 1 and "stretch" in outcome.__name__ else 1.0
        return log_for(vco_seeds.schedule(0.7, "tt", stretch), outcome), 10.0

    monkeypatch.setattr(spicerun, "run", run)
    return calls


def test_band_edges_returns_every_band_and_its_cpu(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [ladder])
    edges = vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert sorted(edges["low"]) == list(range(16)) and sorted(edges["high"]) == list(range(16))
    assert edges["cpu_s"] == 10.0 and len(calls) == 1 and "tran 2p" in calls[0]


def test_a_slow_part_reruns_once_with_doubled_windows(monkeypatch, tmp_path):
    def slow_stretch(band, end):
        return 0.6 * ladder(band, end)

    calls = scripted(monkeypatch, [slow_stretch, slow_stretch])
    edges = vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert edges["cpu_s"] == 20.0 and len(calls) == 2
    assert edges["low"][0] == pytest.approx(0.9, rel=1e-5)


def test_a_part_too_slow_for_doubled_windows_fails(monkeypatch, tmp_path):
    def crawl(band, end):
        return 0.2 * ladder(band, end)

    scripted(monkeypatch, [crawl, crawl])
    with pytest.raises(spicerun.SimulationError, match="doubled"):
        vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)


def test_singular_matrix_holds_the_latch_and_time_step_drops_to_1p(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix: check node x", "timestep too small", ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert [("v(xoutbuf.mb)=0" in text, "tran 1p" in text) for text in calls] == \
        [(False, False), (True, False), (True, True)]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: unknown subckt", ladder])
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert len(calls) == 1


GUESS = {"xvco.vpv": 0.54, "xvco.sv": 0.057, "xvco.vn": 0.31}
OP_FAILED = "Error: Transient op failed, timestep too small"


def test_failed_operating_point_restarts_once_from_the_guess(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [OP_FAILED, ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path, GUESS)
    assert [".nodeset v(xvco.vpv)=0.540000" in text for text in calls] == [False, True]
    assert ["tran 2p" in text for text in calls] == [True, True]


def starts_of(calls):
    return [(".nodeset" in text, "v(xoutbuf.mb)=0" in text, "noopiter" not in text) for text in calls]


def test_failed_operating_point_without_a_guess_holds_the_latch(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [OP_FAILED, ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert starts_of(calls) == [(False, False, False), (False, True, False)]


def test_failed_operating_point_goes_through_every_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [OP_FAILED, OP_FAILED, OP_FAILED, ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path, GUESS)
    assert starts_of(calls) == [(False, False, False), (True, False, False), (True, True, False), (True, True, True)]
    assert all("tran 2p" in text for text in calls)


def test_failing_every_start_raises(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [OP_FAILED] * 4 + [ladder])
    with pytest.raises(spicerun.SimulationError, match="op failed"):
        vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path, GUESS)
    assert len(calls) == 4
    calls = scripted(monkeypatch, [OP_FAILED] * 3 + [ladder])
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert len(calls) == 3


def test_singular_matrix_and_failed_point_share_one_order(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix at node x", OP_FAILED, ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path, GUESS)
    assert starts_of(calls) == [(False, False, False), (True, False, False), (True, True, False)]


def test_time_step_drops_to_1p_within_the_guess_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [OP_FAILED, "timestep too small", ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path, GUESS)
    assert [(".nodeset" in text, "tran 1p" in text) for text in calls] == [(False, False), (True, False), (True, True)]


def test_operating_point_probe_follows_the_starts(monkeypatch, tmp_path):
    log = "node xvco.vpv 0.54\nnode xvco.sv 0.06\nnode xvco.vn 0.31\n"
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        if len(calls) < 3:
            raise spicerun.SimulationError(OP_FAILED)
        return log, 1.0

    monkeypatch.setattr(spicerun, "run", run)
    assert vco_seeds.operating_point(ENV, tmp_path / "cells.spice", tmp_path)["xvco.vn"] == pytest.approx(0.31)
    assert starts_of(calls) == [(False, False, False), (False, True, False), (False, True, True)]
    assert all("tran 1p 2p" in text for text in calls)


def test_operating_point_nodes_are_read_in_full():
    log = "node xvco.vpv 5.408340e-01\nnode xvco.sv 5.686640e-02\nnode xvco.vn 3.100000e-01\n"
    assert vco_seeds.parse_nodes(log) == pytest.approx({"xvco.vpv": 0.540834, "xvco.sv": 0.0568664,
                                                        "xvco.vn": 0.31})
    with pytest.raises(spicerun.SimulationError, match="no operating point"):
        vco_seeds.parse_nodes("node xvco.vpv 0.54\nnode xvco.sv 0.05\n")
    with pytest.raises(spicerun.SimulationError, match="unreadable"):
        vco_seeds.parse_nodes(log.replace("3.100000e-01", "nan"))


def test_singular_matrix_twice_takes_the_plain_newton_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix at node a", "singular matrix at node b", ladder])
    vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
    assert [("v(xoutbuf.mb)=0" in text, "noopiter" in text) for text in calls] == \
        [(False, True), (True, True), (True, False)]
    scripted(monkeypatch, ["singular matrix at node a", "singular matrix at node b", "singular matrix at node c"])
    with pytest.raises(spicerun.SimulationError, match="node c"):
        vco_seeds.band_edges(ENV, tmp_path / "cells.spice", tmp_path)
