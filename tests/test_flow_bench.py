import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# one corner's OpenSTA log

def test_slow_corner_in_ps():
    slacks = flow.corner_slacks(case("sta_slow.log"))
    assert slacks["setup"] == pytest.approx(0.4005325)
    assert slacks["hold"] == pytest.approx(0.0519234)


def test_fast_corner_in_ps():
    slacks = flow.corner_slacks(case("sta_fast.log"))
    assert slacks["setup"] == pytest.approx(0.8503080)
    assert slacks["hold"] == pytest.approx(0.0176306)


def test_report_in_ns_reads_the_same():
    assert flow.corner_slacks(case("sta_slow_ns.log")) == pytest.approx(flow.corner_slacks(case("sta_slow.log")))


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(case("sta_negative.log"))
    assert slacks["setup"] == pytest.approx(-2.8258247)
    assert slacks["hold"] == pytest.approx(-0.1082993)


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_no_hold.log", "sta_no_units.log", "sta_femtoseconds.log",
                                  "sta_no_spef.log", "sta_twice.log", "sta_unconstrained.log"])
def test_unreadable_corner_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_synthesised_netlist_needs_no_spef():
    slacks = flow.corner_slacks(case("sta_no_spef.log"), annotated=False)
    assert slacks["setup"] == pytest.approx(0.4005325)
    assert slacks["hold"] == pytest.approx(0.0519234)


# the constraints' clocks on the synthesised netlist

def test_clock_periods_in_ps():
    periods = flow.clock_periods(case("clocks.log"))
    assert periods == {"ref_clk": pytest.approx(4.0), "fb": pytest.approx(1.4)}
    flow.check_clocks(periods)


def test_clock_periods_in_ns_read_the_same():
    assert flow.clock_periods(case("clocks_ns_units.log")) == pytest.approx(flow.clock_periods(case("clocks.log")))


def test_reference_written_in_ns_fails():
    periods = flow.clock_periods(case("clocks_ref_in_ns.log"))
    assert periods["ref_clk"] == pytest.approx(0.004)
    with pytest.raises(flow.FlowError, match="ref_clk at 0.004 ns"):
        flow.check_clocks(periods)


def test_reference_off_by_a_factor_fails_both_ways():
    for period in (2.0, 8.0, 3.99):
        with pytest.raises(flow.FlowError, match="ref_clk"):
            flow.check_clocks({"ref_clk": period, "fb": 1.4})


def test_fb_timed_slower_than_it_runs_fails():
    with pytest.raises(flow.FlowError, match="fb at 1.5 ns"):
        flow.check_clocks(flow.clock_periods(case("clocks_fb_slow.log")))
    flow.check_clocks({"ref_clk": 4.0, "fb": 10 / 7.0})
    with pytest.raises(flow.FlowError, match="fb"):
        flow.check_clocks({"ref_clk": 4.0, "fb": 0.0})


def test_missing_clock_fails():
    with pytest.raises(flow.FlowError, match="no clock fb"):
        flow.check_clocks(flow.clock_periods(case("clocks_no_fb.log")))


@pytest.mark.parametrize("name", ["clocks_garbled.log", "clocks_no_units.log", "clocks_no_table.log"])
def test_unreadable_clock_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.clock_periods(case(name))


def test_missing_synthesised_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="1_2_yosys.v"):
        flow.synthesis_clocks([], tmp_path, tmp_path)


# worst of the two corners

def test_worst_of_corners_in_both_orders():
    slow, fast = flow.corner_slacks(case("sta_slow.log")), flow.corner_slacks(case("sta_fast.log"))
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_slacks(by_corner)
        assert worst["setup"] == (pytest.approx(0.4005325), "slow")
        assert worst["hold"] == (pytest.approx(0.0176306), "fast")

    swapped = flow.worst_slacks({"slow": fast, "fast": slow})
    assert swapped["setup"] == (pytest.approx(0.4005325), "fast")
    assert swapped["hold"] == (pytest.approx(0.0176306), "slow")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({"slow": flow.corner_slacks(case("sta_slow.log"))})


def test_missing_routed_design_fails(tmp_path):
    (tmp_path / "6_final.v").write_text("module pll_logic; endmodule\n")
    (tmp_path / "6_final.sdc").write_text("")
    with pytest.raises(flow.FlowError, match="6_final.spef"):
        flow.run_corner("slow", [], tmp_path, tmp_path)


# detailed-route violations

def test_clean_route():
    assert flow.route_violations(case("route_clean.log"), case("route_drc_clean.rpt")) == 0


def test_route_with_violations():
    assert flow.route_violations(case("route_dirty.log"), case("route_drc_dirty.rpt")) == 67


@pytest.mark.parametrize("log, report", [("route_clean.log", "route_drc_dirty.rpt"),
                                         ("route_dirty.log", "route_drc_clean.rpt"),
                                         ("route_unfinished.log", "route_drc_clean.rpt"),
                                         ("route_garbled.log", "route_drc_clean.rpt")])
def test_unreadable_route_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(log), case(report))


def test_missing_route_report_fails(tmp_path):
    logs = tmp_path / "logs" / "asap7" / "pll_logic" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route_clean.log"))
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        flow.read_route(tmp_path)


# time of each step

TIME_LINE = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (120%). Peak memory: 329952KB.\n"


def step_logs(folder, logs):
    base = folder / "logs" / "asap7" / "pll_logic" / "base"
    base.mkdir(parents=True)
    for name, text in logs.items():
        (base / name).write_text(text)


def test_step_times_in_order(tmp_path):
    step_logs(tmp_path, {"5_2_route.log": "detailed_route\n" + TIME_LINE.format("1:02:03.50", "1472.41", "33.22"),
                         "2_1_floorplan.log": TIME_LINE.format("0:18.03", "16.53", "1.67"),
                         "5_2_route.tmp.log": "unfinished\n"})
    times = flow.stage_times(tmp_path)
    assert [name for name, _, _ in times] == ["2_1_floorplan", "5_2_route"]
    assert times[0][1:] == (pytest.approx(18.03), pytest.approx(18.20))
    assert times[1][1:] == (pytest.approx(3723.5), pytest.approx(1505.63))


@pytest.mark.parametrize("text", ["no time line\n", TIME_LINE.format("0:18.03", "16.53", "1.67") * 2,
                                  TIME_LINE.format("0:18.03", "x", "1.67")])
def test_step_without_one_time_line_fails(tmp_path, text):
    step_logs(tmp_path, {"2_1_floorplan.log": text})
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)


def test_no_step_logs_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)


# the setup figure of a design whose clocks failed the check

def test_misconstrained_design_gives_its_negative_slack():
    wrong = flow.FlowError("the constraints time ref_clk at 0.004 ns")
    assert flow.misconstrained_setup(wrong, -0.2113, "slow") == pytest.approx(-0.2113)


@pytest.mark.parametrize("slack", [0.0, 0.3105])
def test_misconstrained_design_meeting_setup_gives_no_figure(slack):
    wrong = flow.FlowError("the constraints time ref_clk at 4000 ns")
    with pytest.raises(flow.FlowError, match="no setup figure"):
        flow.misconstrained_setup(wrong, slack, "fast")
