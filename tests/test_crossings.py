import hashlib
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def lines(name):
    return crossings.header(name, pdk_root="/kit").splitlines()


def test_fast_hot_low_supply():
    assert lines("ff_hot_low") == ["* ff_hot_low", ".include /kit/asap7/models/ngspice/7nm_FF.pm", ".option seed=1",
                                   ".temp 125", ".param vdd=0.665", ".param rspread=0.8", ".param cspread=0.8",
                                   ".param cwire=1.5e-16"]


def test_slow_cold():
    header = lines("ss_cold")
    assert header[1] == ".include /kit/asap7/models/ngspice/7nm_SS.pm"
    assert header[3:] == [".temp -40", ".param vdd=0.665", ".param rspread=1.2", ".param cspread=1.2",
                          ".param cwire=1.5e-16"]


def test_passives_against_devices_go_opposite_ways():
    fast, slow = lines("ff_rc_high"), lines("ss_rc_low")
    assert fast[1].endswith("7nm_FF.pm") and slow[1].endswith("7nm_SS.pm")
    assert fast[3:5] == [".temp -40", ".param vdd=0.735"]
    assert slow[3:5] == [".temp 125", ".param vdd=0.665"]
    assert ".param rspread=1.2" in fast and ".param cspread=1.2" in fast
    assert ".param rspread=0.8" in slow and ".param cspread=0.8" in slow


def test_unknown_crossing_fails():
    with pytest.raises(SystemExit, match="no crossing nokit_hot"):
        crossings.header("nokit_hot", pdk_root="/kit")
    with pytest.raises(SystemExit):
        crossings.prepare("pfd", "tt", [])


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        crossings.header("ss_cold")


def test_run_folder_and_environment(tmp_path, monkeypatch):
    netlists = tmp_path / "build/netlist"
    netlists.mkdir(parents=True)
    (netlists / "beta.spice").write_text(".subckt beta a\n.ends\n")
    (netlists / "alpha.spice").write_text(".subckt alpha a\n.ends\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.run_local, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/kit")

    folder, environment = crossings.prepare("pfd", "ss_rc_low", ["--fast"])
    assert folder == tmp_path / "build/run/crossings/pfd/ss_rc_low__fast"
    assert (folder / "header.spice").read_text() == crossings.header("ss_rc_low", pdk_root="/kit")
    assert (folder / "cells.spice").read_text() == ".subckt alpha a\n.ends\n\n.subckt beta a\n.ends\n"
    sums = (folder / "cells.sha256").read_text().splitlines()
    assert sums[0] == hashlib.sha256(b".subckt alpha a\n.ends\n").hexdigest() + "  build/netlist/alpha.spice"
    assert sums[1].endswith("  build/netlist/beta.spice")
    assert environment["SIGNOFF_CORNER"] == "ss_rc_low"
    assert environment["SIGNOFF_PROCESS"] == "ss"
    assert environment["SIGNOFF_VDD"] == "0.665" and environment["SIGNOFF_TEMP"] == "125"
    assert environment["SIGNOFF_RSPREAD"] == "0.8" and environment["SIGNOFF_CSPREAD"] == "0.8"
    assert environment["SIGNOFF_DIR"] == str(folder)


def test_all_runs_every_crossing_and_fails_if_one_does(monkeypatch):
    ran = []

    def fake(bench, name, options):
        ran.append((bench, name, options))
        return 1 if name == "ff_hot_low" else 0

    monkeypatch.setattr(crossings, "run", fake)
    with pytest.raises(SystemExit, match="outbuf failed at ff_hot_low$"):
        crossings.main(["outbuf", "all", "--quick"])
    assert ran == [("outbuf", name, ["--quick"]) for name in crossings.CROSSINGS]

    ran.clear()
    crossings.main(["outbuf", "ss_cold"])
    assert ran == [("outbuf", "ss_cold", [])]


def test_no_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.run_local, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(SystemExit, match="make netlist"):
        crossings.prepare("pfd", "ss_cold", [])


def test_a_deck_gets_the_header_and_cells_after_its_title(tmp_path):
    text = crossings.run_local.deck_text("* title\nVdd vdd 0 {vdd}\n.end\n", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3:] == ["Vdd vdd 0 {vdd}", ".end"]
    with pytest.raises(SystemExit):
        crossings.run_local.deck_text("\nVdd vdd 0 1\n", tmp_path)
