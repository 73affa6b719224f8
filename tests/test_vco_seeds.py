import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402
import vco_seeds  # noqa: E402

ENV = {"vdd": 0.7, "corner": "tt", "header": Path("h.spice")}
LOW, HIGH = 0.2, 0.5
EDGES = [(band, vctrl) for vctrl in (LOW, HIGH) for band in range(16)]
CELL = "\n".join([".subckt vco vctrl osc vdd vss"]
                  + [f"Ccb{line} ring{line % 3} bk{line} {{10f*cspread}} m=1" for line in range(15)]
                  + [f"Nsw{line} bk{line} band[{line}] vss vss nmos_lvt l=20n nfin=20" for line in range(15)]
                  + [".ends", ".subckt outbuf in oe out vdd vss", "Cx ring0 bk0 1f", ".ends", ""])
LAYOUT = {line: (f"bk{line}", f"ring{line % 3}") for line in range(15)}


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    return path


def two_bands(lower_top, upper_bottom):
    return {"low": {0: 1.0, 1: upper_bottom}, "high": {0: lower_top, 1: 3.0}}


def ladder(band, vctrl):
    """GHz of a made-up ring: 1.35 GHz in band 0 at the bottom, 11% a band, 25% over 0.2 to 0.5 V."""
    return 1.35 * 1.11 ** band * (1 + 0.25 * (vctrl - LOW) / (HIGH - LOW))


def log_for(plan, ghz, duty=0.5, span_scale=1.0):
    """A log as the deck prints it, every point at ghz(band, vctrl) and settled by its own cycles."""
    lines = ["Circuit: vco"]
    for band, vctrl, settle, window in plan:
        period = 1 / (ghz(band, vctrl) * 1e9)
        lines.append(f"edge {band} {vctrl:.6f} {settle} {window:.6e} {settle * period:.6e} "
                     f"{span_scale * vco_seeds.AVERAGE_CYCLES * period:.6e} {duty * period:.6e}")
    return "\n".join(lines) + "\n"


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


# points, order and plan
def test_points_are_checked_and_kept_once():
    assert vco_seeds.checked([(3, 0.2000001), (3, 0.2), (1, 0.5)]) == [(3, 0.2), (1, 0.5)]
    for bad in ([], [(16, 0.2)], [(-1, 0.2)], [(2.0, 0.2)], [(2, math.nan)], [(2, "0.2")], [(2,)], [None]):
        with pytest.raises(ValueError):
            vco_seeds.checked(bad)


def test_order_steps_the_bands_down_and_the_vctrl_levels_up_and_down_in_turn():
    points = [(band, vctrl) for band in (2, 0, 1) for vctrl in (0.35, 0.2, 0.5)]
    assert vco_seeds.order(points) == [(2, 0.2), (2, 0.35), (2, 0.5), (1, 0.5), (1, 0.35), (1, 0.2),
                                       (0, 0.2), (0, 0.35), (0, 0.5)]
    assert vco_seeds.order([(5, 0.4), (5, 0.1), (5, 0.3)]) == [(5, 0.1), (5, 0.3), (5, 0.4)]


def fast(band, vctrl, known=None):
    return vco_seeds.bounds([(band, vctrl)], 0.7, "tt", known)[(band, vctrl)][1]


def test_schedule_never_steps_a_band_up_and_settles_vctrl_steps_by_time():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    bands = [band for band, _, _, _ in plan]
    assert bands == sorted(bands, reverse=True) and len(plan) == 32
    assert [(band, vctrl) for band, vctrl, _, _ in plan[:4]] == [(15, LOW), (15, HIGH), (14, HIGH), (14, LOW)]
    settles = {(band, vctrl): settle for band, vctrl, settle, _ in plan}
    assert settles[(15, LOW)] == vco_seeds.START_SETTLE
    assert settles[(14, HIGH)] == settles[(13, LOW)] == vco_seeds.FALLING_SETTLE
    assert settles[(15, HIGH)] == max(vco_seeds.FALLING_SETTLE, math.ceil(vco_seeds.VCTRL_SETTLE_S * fast(15, HIGH)))
    assert settles[(15, HIGH)] / fast(15, HIGH) >= vco_seeds.VCTRL_SETTLE_S
    fit = vco_seeds.schedule([(9, 0.15), (9, 0.2), (9, 0.25)], 0.7, "tt")
    assert [settle for _, _, settle, _ in fit][1:] == [
        max(vco_seeds.FALLING_SETTLE, math.ceil(vco_seeds.VCTRL_SETTLE_S * fast(9, vctrl))) for vctrl in (0.2, 0.25)]


def test_known_frequencies_size_the_windows_and_the_step():
    known = {point: 2.0 * vco_seeds.expected_hz(*point, 0.7, "tt") for point in EDGES}
    plan = vco_seeds.schedule(EDGES, 0.7, "tt", known=known)
    for band, vctrl, settle, window in plan:
        cycles = settle + vco_seeds.AVERAGE_CYCLES + vco_seeds.SPARE_CYCLES
        assert window == pytest.approx(cycles / (vco_seeds.KNOWN_MARGIN * known[(band, vctrl)]))
    assert fast(15, HIGH, known) == pytest.approx(known[(15, HIGH)] / vco_seeds.KNOWN_MARGIN)
    # a point the nominal part did not run falls back to the corner's estimate
    assert fast(15, 0.3, known) == pytest.approx(vco_seeds.FASTEST_OVER_EXPECTED
                                                 * vco_seeds.expected_hz(15, 0.3, 0.7, "tt"))
    assert vco_seeds.max_step_ps(EDGES, 0.7, "tt", known) <= vco_seeds.max_step_ps(EDGES, 0.7, "tt")


def test_windows_cover_a_slower_part_and_stretch():
    plan = vco_seeds.schedule(EDGES, 0.665, "ss")
    for band, vctrl, settle, window in plan:
        cycles = settle + vco_seeds.AVERAGE_CYCLES
        assert window > cycles / (vco_seeds.MARGIN * vco_seeds.expected_hz(band, vctrl, 0.665, "ss"))
    doubled = vco_seeds.schedule(EDGES, 0.665, "ss", 2.0)
    assert [point[3] for point in doubled] == pytest.approx([2 * point[3] for point in plan])


def test_expected_frequency_rises_with_band_and_vctrl_and_falls_faster_below_the_range():
    low, high = vco_seeds.range_of(0.7)
    assert vco_seeds.expected_hz(0, low, 0.7, "tt") == pytest.approx(1.30e9)
    assert vco_seeds.expected_hz(1, low, 0.7, "tt") == pytest.approx(1.30e9 * 1.11)
    assert vco_seeds.expected_hz(0, high, 0.7, "tt") == pytest.approx(1.30e9 * vco_seeds.BAND_SPAN)
    below = vco_seeds.expected_hz(0, low - 0.1, 0.7, "tt")
    above = vco_seeds.expected_hz(0, low + 0.1, 0.7, "tt")
    assert below / 1.30e9 == pytest.approx((1.30e9 / above) ** 3)
    # a corner the table does not name takes its slowest entries
    assert vco_seeds.expected_hz(0, low, 0.7, "ss_cold") == pytest.approx(0.95e9)


def test_groups_split_by_band_and_drop_empty_ones():
    split = vco_seeds.groups(EDGES)
    assert [sorted({band for band, _ in group}) for group in split] == [list(range(first, last + 1))
                                                                       for first, last in vco_seeds.BAND_GROUPS]
    assert vco_seeds.groups([(9, 0.2), (9, 0.3)]) == [[(9, 0.2), (9, 0.3)]]


def test_max_step_follows_the_fastest_point_within_its_limits():
    slow_run = vco_seeds.max_step_ps([(0, LOW)], 0.7, "tt")
    fast_run = vco_seeds.max_step_ps([(0, LOW), (15, HIGH)], 0.7, "tt")
    assert vco_seeds.MIN_STEP_PS <= fast_run <= slow_run <= vco_seeds.MAX_STEP_PS
    period = 1e12 / fast(15, HIGH)
    assert fast_run == pytest.approx(min(max(period / vco_seeds.STEPS_PER_CYCLE, vco_seeds.MIN_STEP_PS),
                                         vco_seeds.MAX_STEP_PS), abs=0.1)


def test_pwl_holds_each_level_from_its_start():
    text = vco_seeds.pwl([0.2, 0.2, 0.5], [0.0, 1e-9, 3e-9])
    assert text == "pwl(0.000000e+00 0.200000 3.000000e-09 0.200000 3.010000e-09 0.500000)"


def test_deck_steps_one_band_line_at_each_band_step():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    text = vco_seeds.deck(ENV, Path("cells.spice"), plan, "2p", layout=LAYOUT)
    line14 = next(line for line in text.splitlines() if line.startswith("Vband14 "))
    assert line14.startswith("Vband14 band14 0 pwl(0.000000e+00 0.000000 ") and line14.count(" 0.700000") == 1
    line0 = next(line for line in text.splitlines() if line.startswith("Vband0 "))
    assert line0.count(" 0.000000") == 2 and line0.endswith(" 0.700000)")
    assert "tran 2p" in text and text.count("meas tran tf") == 32 and ".include cells.spice" in text
    assert 'echo "edge 15 0.500000 ' in text


def test_elements_are_read_from_the_vco_cell_only():
    assert vco_seeds.elements(CELL) == LAYOUT
    for broken in (CELL.replace("Nsw7 ", "* Nsw7 "), CELL.replace("Ccb3 ", "* Ccb3 "), ""):
        with pytest.raises(spicerun.SimulationError):
            vco_seeds.elements(broken)


def test_off_plates_start_at_their_settled_levels():
    plan = vco_seeds.schedule([(3, LOW), (2, LOW)], 0.7, "tt")
    text = vco_seeds.deck(ENV, Path("cells.spice"), plan, "2p", layout=LAYOUT)
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    low = vco_seeds.PLATE_OFFSET_V
    high = vco_seeds.PLATE_GAIN * 0.7 + low
    assert f"v(xvco.bk0)={low:.4f} v(xvco.bk1)={high:.4f} v(xvco.bk2)={low:.4f}" in ic
    assert "bk3" not in ic and "v(xvco.ring2)=0" in ic
    with pytest.raises(ValueError):
        vco_seeds.deck(ENV, Path("cells.spice"), plan, "2p")
    band0 = vco_seeds.deck(ENV, Path("cells.spice"), vco_seeds.schedule([(0, LOW)], 0.7, "tt"), "2p")
    assert "bk" not in next(line for line in band0.splitlines() if line.startswith(".ic "))


# reading the log
def test_points_known_answer():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    result = vco_seeds.read_points(vco_seeds.parse(log_for(plan, ladder, duty=0.45), plan))
    assert result["freq_hz"][(0, LOW)] == pytest.approx(1.35e9, rel=1e-5)
    assert result["freq_hz"][(15, HIGH)] == pytest.approx(1.35e9 * 1.11 ** 15 * 1.25, rel=1e-5)
    assert result["duty_pct"][(7, LOW)] == pytest.approx(45.0, rel=1e-4)


def test_a_point_past_its_window_is_not_read():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    slow = vco_seeds.parse(log_for(plan, lambda band, vctrl: 0.4 * ladder(band, vctrl)), plan)
    assert vco_seeds.read_points(slow) is None


def test_a_fall_outside_the_cycle_is_not_read():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    assert vco_seeds.read_points(vco_seeds.parse(log_for(plan, ladder, duty=2.5), plan)) is None


def test_a_point_that_did_not_settle_is_not_read():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    found = vco_seeds.parse(log_for(plan, ladder), plan)
    settle, window, wait, span, high = found[(4, LOW)]
    found[(4, LOW)] = (settle, window, 0.5 * (settle - 1) * span / vco_seeds.AVERAGE_CYCLES, span, high)
    assert vco_seeds.read_points(found) is None


def test_missing_repeated_extra_or_garbled_points_fail():
    plan = vco_seeds.schedule(EDGES, 0.7, "tt")
    text = log_for(plan, ladder)
    lines = text.splitlines()
    with pytest.raises(spicerun.SimulationError, match="no result"):
        vco_seeds.parse("\n".join(line for line in lines if not line.startswith("edge 4 0.500000")), plan)
    with pytest.raises(spicerun.SimulationError, match="twice"):
        vco_seeds.parse(text + lines[3] + "\n", plan)
    with pytest.raises(spicerun.SimulationError, match="not run"):
        vco_seeds.parse(text, [point for point in plan if point[:2] != (4, HIGH)])
    garbled = [line.replace("edge 9 0.200000", "edge 9 0.200000 x") if line.startswith("edge 9 0.200000")
               else line for line in lines]
    with pytest.raises(spicerun.SimulationError, match="no result"):
        vco_seeds.parse("\n".join(garbled), plan)
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.parse("", plan)
    # ngspice prints a failed let as text where the number belongs
    failed = [line.rsplit(" ", 1)[0] + " failed" if line.startswith("edge 2 0.200000") else line for line in lines]
    with pytest.raises(spicerun.SimulationError, match="unreadable"):
        vco_seeds.parse("\n".join(failed), plan)
    nan_line = [line.rsplit(" ", 1)[0] + " nan" if line.startswith("edge 2 0.200000") else line for line in lines]
    assert vco_seeds.read_points(vco_seeds.parse("\n".join(nan_line), plan)) is None


# the runs and their fall-backs
def scripted(monkeypatch, outcomes, ghz=ladder):
    """spicerun.run replaced by one outcome a call: an error text to raise, or a frequency scale for the log of
    the deck's own points (read back from its echo lines)."""
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            raise spicerun.SimulationError(outcome)
        plan = []
        for line in text.splitlines():
            if line.startswith('echo "edge '):
                fields = line.split()
                plan.append((int(fields[2]), float(fields[3]), int(fields[4]), float(fields[5])))
        return log_for(plan, lambda band, vctrl: outcome * ghz(band, vctrl)), 10.0

    monkeypatch.setattr(spicerun, "run", run)
    return calls


def test_measure_points_runs_each_group_once_and_sums_its_cpu(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [1.0] * 3)
    result = vco_seeds.measure_points(ENV, cells, EDGES, tmp_path, "edges")
    assert len(calls) == len(vco_seeds.BAND_GROUPS) and result["cpu_s"] == 30.0
    assert sorted(result["freq_hz"]) == sorted(EDGES)
    assert result["freq_hz"][(12, HIGH)] == pytest.approx(ladder(12, HIGH) * 1e9, rel=1e-5)
    assert result["duty_pct"][(12, HIGH)] == pytest.approx(50.0, rel=1e-4)
    steps = [float(text.split("\ntran ")[1].split("p")[0]) for text in calls]
    assert steps == sorted(steps, reverse=True)


def test_measure_points_of_one_band_is_one_run(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [1.0])
    points = [(9, 0.15 + 0.05 * index) for index in range(9)]
    result = vco_seeds.measure_points(ENV, cells, points, tmp_path, "fit")
    assert len(calls) == 1 and sorted(result["freq_hz"]) == [(9, round(v, 6)) for _, v in points]


def test_a_slow_group_reruns_once_with_doubled_windows(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [1.0, 1.0, 0.6, 0.6])
    result = vco_seeds.measure_points(ENV, cells, EDGES, tmp_path, "edges")
    assert len(calls) == 4 and result["cpu_s"] == 40.0
    assert result["freq_hz"][(1, LOW)] == pytest.approx(ladder(1, LOW) * 1e9, rel=1e-5)
    assert result["freq_hz"][(12, LOW)] == pytest.approx(0.6 * ladder(12, LOW) * 1e9, rel=1e-5)
    windows = [[float(line.split()[5]) for line in text.splitlines() if line.startswith('echo "edge')]
               for text in calls]
    assert windows[3] == pytest.approx([2 * value for value in windows[2]])


def test_a_part_too_slow_for_doubled_windows_fails(monkeypatch, tmp_path, cells):
    scripted(monkeypatch, [0.2, 0.2])
    with pytest.raises(spicerun.SimulationError, match="doubled"):
        vco_seeds.measure_points(ENV, cells, EDGES, tmp_path, "edges")


def test_band_edges_returns_every_band_and_its_cpu(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [1.0] * 3)
    edges = vco_seeds.band_edges(ENV, cells, tmp_path)
    assert sorted(edges["low"]) == list(range(16)) and sorted(edges["high"]) == list(range(16))
    assert edges["low"][0] == pytest.approx(1.35, rel=1e-5)
    assert edges["high"][15] == pytest.approx(1.35 * 1.11 ** 15 * 1.25, rel=1e-5)
    assert edges["duty"]["high"][3] == pytest.approx(50.0, rel=1e-4)
    assert edges["cpu_s"] == 30.0 and len(calls) == 3


def max_step_of(text):
    return text.split("\ntran ")[1].split()[0]


def test_singular_matrix_holds_the_latch_and_a_time_step_too_small_falls_back(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, ["singular matrix: check node x", "timestep too small", "timestep too small", 1.0])
    vco_seeds.measure_points(ENV, cells, [(0, LOW), (1, LOW)], tmp_path, "low")
    first = vco_seeds.step_text(vco_seeds.max_step_ps([(0, LOW), (1, LOW)], 0.7, "tt"))
    assert [("v(xoutbuf.mb)=0" in text, max_step_of(text)) for text in calls] == \
        [(False, first), (True, first), (True, "2p"), (True, "1p")]
    scripted(monkeypatch, ["timestep too small"] * 3)
    with pytest.raises(spicerun.SimulationError, match="timestep"):
        vco_seeds.measure_points(ENV, cells, [(0, LOW), (1, LOW)], tmp_path, "low")


def test_steps_fall_back_below_the_group_step_and_large_steps_tighten_trtol():
    assert vco_seeds.steps_for(6.2) == ("6.2p", "2p", "1p")
    assert vco_seeds.steps_for(2.0) == ("2p", "1p")
    assert vco_seeds.steps_for(1.0) == ("1p",)
    assert vco_seeds.step_options("6.2p") == f".option trtol={vco_seeds.TIGHT_TRTOL}"
    assert vco_seeds.step_options("2p") == ""
    plan = vco_seeds.schedule([(0, LOW)], 0.7, "tt")
    assert ".option trtol=" in vco_seeds.deck(ENV, Path("c.spice"), plan, "6.2p")
    assert ".option trtol=" not in vco_seeds.deck(ENV, Path("c.spice"), plan, "2p")


def test_a_group_begins_at_the_start_that_served_the_group_before(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, ["singular matrix: check node x", 1.0, 1.0, 1.0])
    vco_seeds.measure_points(ENV, cells, EDGES, tmp_path, "edges")
    assert ["v(xoutbuf.mb)=0" in text for text in calls] == [False, True, True, True]


def test_other_failures_are_not_retried(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, ["Error: unknown subckt", 1.0])
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.measure_points(ENV, cells, EDGES, tmp_path, "edges")
    assert len(calls) == 1


GUESS = {"xvco.vpv": 0.54, "xvco.sv": 0.057, "xvco.vn": 0.31}
OP_FAILED = "Error: Transient op failed, timestep too small"


def starts_of(calls):
    return [(".nodeset" in text, "v(xoutbuf.mb)=0" in text, "noopiter" not in text) for text in calls]


def test_failed_operating_point_restarts_from_the_guess(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [OP_FAILED, 1.0])
    vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one", GUESS)
    assert [".nodeset v(xvco.vpv)=0.540000" in text for text in calls] == [False, True]


def test_failed_operating_point_without_a_guess_holds_the_latch(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [OP_FAILED, 1.0])
    vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one")
    assert starts_of(calls) == [(False, False, False), (False, True, False)]


def test_failed_operating_point_goes_through_every_start(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [OP_FAILED, OP_FAILED, OP_FAILED, 1.0])
    vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one", GUESS)
    assert starts_of(calls) == [(False, False, False), (True, False, False), (True, True, False), (True, True, True)]


def test_failing_every_start_raises(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, [OP_FAILED] * 4 + [1.0])
    with pytest.raises(spicerun.SimulationError, match="op failed"):
        vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one", GUESS)
    assert len(calls) == 4
    calls = scripted(monkeypatch, [OP_FAILED] * 3 + [1.0])
    with pytest.raises(spicerun.SimulationError):
        vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one")
    assert len(calls) == 3


def test_singular_matrix_twice_takes_the_plain_newton_start(monkeypatch, tmp_path, cells):
    calls = scripted(monkeypatch, ["singular matrix at node a", "singular matrix at node b", 1.0])
    vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one")
    assert [("v(xoutbuf.mb)=0" in text, "noopiter" in text) for text in calls] == \
        [(False, True), (True, True), (True, False)]
    scripted(monkeypatch, ["singular matrix at node a", "singular matrix at node b", "singular matrix at node c"])
    with pytest.raises(spicerun.SimulationError, match="node c"):
        vco_seeds.measure_points(ENV, cells, [(0, LOW)], tmp_path, "one")


def test_operating_point_probe_follows_the_starts(monkeypatch, tmp_path, cells):
    log = "node xvco.vpv 0.54\nnode xvco.sv 0.06\nnode xvco.vn 0.31\n"
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        if len(calls) < 3:
            raise spicerun.SimulationError(OP_FAILED)
        return log, 1.0

    monkeypatch.setattr(spicerun, "run", run)
    assert vco_seeds.operating_point(ENV, cells, tmp_path)["xvco.vn"] == pytest.approx(0.31)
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
