import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402
import vco_sweep  # noqa: E402

ENV = {"vdd": 0.7, "header": Path("h.spice"), "netlist": Path("n.spice")}


def run_band(folder, memo=None):
    """One band's deck through the ladder of starts, as the noise bench and the duty bench run theirs."""
    return vco_sweep.run_starts(lambda max_step, latch, guess, direct: vco_sweep.deck(ENV, 3, [0.2, 0.5], 1e-9,
                                                                                      max_step, latch, direct),
                                folder, "vco_band03", memo=memo)


def scripted(monkeypatch, outcomes):
    """spicerun.run replaced by a list of outcomes, one a call: an error text to raise, or None to pass."""
    calls = []

    def run(text, folder, name, thermal_recovery=False):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if outcome:
            raise spicerun.SimulationError(outcome)
        return "log", 1.0

    monkeypatch.setattr(spicerun, "run", run)
    return calls


def held(text):
    return "v(xoutbuf.mb)=0" in text


def test_clean_run_holds_nothing(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, [None])
    assert run_band(tmp_path) == ("log", 1.0)
    assert len(calls) == 1 and not held(calls[0]) and "tran 2p" in calls[0]


def test_singular_matrix_reruns_once_with_the_latch_held(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Warning: singular matrix: check node n.xoutbuf.n18#di", None])
    run_band(tmp_path)
    assert [held(text) for text in calls] == [False, True]


def test_singular_matrix_twice_takes_the_plain_newton_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix: check node a", "singular matrix: check node b", None])
    run_band(tmp_path)
    assert [(held(text), "noopiter" in text) for text in calls] == [(False, True), (True, True), (True, False)]


def test_singular_matrix_three_times_fails(monkeypatch, tmp_path):
    scripted(monkeypatch, ["singular matrix: check node a", "singular matrix: check node b",
                           "singular matrix: check node c"])
    with pytest.raises(spicerun.SimulationError, match="node c"):
        run_band(tmp_path)


def test_time_step_falls_back_within_each_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix", "timestep too small", None])
    run_band(tmp_path)
    assert [(held(text), "tran 1p" in text) for text in calls] == [(False, False), (True, False), (True, True)]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: unknown subckt", None])
    with pytest.raises(spicerun.SimulationError):
        run_band(tmp_path)
    assert len(calls) == 1


def test_failed_operating_point_takes_the_next_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Error: Transient op failed, timestep too small",
                                   "doAnalyses: TRAN:  Timestep too small; operating point could not be simulated",
                                   None])
    run_band(tmp_path)
    assert [(held(text), "noopiter" in text, "tran 2p" in text) for text in calls] == \
        [(False, True, True), (True, True, True), (True, False, True)]


def test_failed_operating_point_at_every_start_fails(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["Transient op failed"] * 3 + [None])
    with pytest.raises(spicerun.SimulationError, match="op failed"):
        run_band(tmp_path)
    assert len(calls) == 3


def test_ladder_of_starts():
    guess = {"xvco.vpv": 0.54}
    assert vco_sweep.starts() == [(None, False, False), (None, True, False), (None, True, True)]
    assert vco_sweep.starts({}) == vco_sweep.starts()
    assert vco_sweep.starts(guess) == [(None, False, False), (guess, False, False), (guess, True, False),
                                       (guess, True, True)]


def test_failed_start_reads_the_error():
    assert vco_sweep.failed_start("x.sp: Warning: singular matrix:  check node n.xvco.nsp0_1#t (see x.log)")
    assert vco_sweep.failed_start("x.sp: Error: Transient op failed, timestep too small (see x.log)")
    assert not vco_sweep.failed_start("x.sp: Error: timestep too small; time = 1.2e-9 (see x.log)")
    assert not vco_sweep.failed_start("x.sp: exit code 1")


def test_only_the_last_start_accepts_a_recovered_thermal_node(monkeypatch, tmp_path):
    flags = []

    def run(text, folder, name, thermal_recovery=False):
        flags.append(thermal_recovery)
        if len(flags) < 3:
            raise spicerun.SimulationError("Warning: singular matrix: check node n.xvco.nsp0_2#t")
        return "log", 1.0

    monkeypatch.setattr(spicerun, "run", run)
    run_band(tmp_path)
    assert flags == [False, False, True]


def test_a_sweep_begins_each_band_at_the_start_that_served_the_band_before(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix at node x", None, None])
    memo = {"start": 0}
    run_band(tmp_path, memo)
    assert memo == {"start": 1}
    run_band(tmp_path, memo)
    assert [held(text) for text in calls] == [False, True, True]
    assert memo == {"start": 1}


def test_without_a_memo_every_run_begins_at_the_first_start(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, ["singular matrix at node x", None, None])
    run_band(tmp_path)
    run_band(tmp_path)
    assert [held(text) for text in calls] == [False, True, False]


def test_sweep_measures_every_point_on_the_merged_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt vco vctrl osc vdd vss", "N1 a a vss vss nmos_lvt l=20n nfin=2",
                                   "N2 a a vss vss nmos_lvt l=20n nfin=2"]
                                  + [f"Ccb{line} ring{line % 3} bk{line} 10f" for line in range(15)]
                                  + [f"Nsw{line} bk{line} band[{line}] vss vss nmos_lvt l=20n nfin=20"
                                     for line in range(15)] + [".ends", ""]))
    env = {"vdd": 0.7, "corner": "tt", "header": tmp_path / "h.spice", "netlist": netlist, "dir": tmp_path}
    decks = []

    def run(text, folder, name, thermal_recovery=False):
        decks.append(text)
        lines = []
        for line in text.splitlines():
            if line.startswith('echo "edge '):
                fields = line.split()
                band, vctrl, settle = int(fields[2]), float(fields[3]), int(fields[4])
                period = 1 / (1e9 * (1 + band + vctrl))
                lines.append(f"edge {band} {vctrl:.6f} {settle} {fields[5]} {settle * period:.6e} {cycles * period:.6e}"
                             f" {0.4 * period:.6e}")
        return "\n".join(lines) + "\n", 2.0

    import vco_seeds
    cycles = vco_seeds.AVERAGE_CYCLES
    monkeypatch.setattr(spicerun, "run", run)
    table = vco_sweep.sweep(env, [0, 1], [0.2, 0.35, 0.5], tmp_path / "bands")
    assert sorted(table) == [(band, vctrl) for band in (0, 1) for vctrl in (0.2, 0.35, 0.5)]
    assert table[(1, 0.35)] == pytest.approx((2.35, 40.0), rel=1e-5)
    merged = tmp_path / "bands" / "cells_merged.spice"
    assert all(f".include {merged}" in text for text in decks)
    assert "nfin=4" in merged.read_text()
