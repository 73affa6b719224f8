import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402

CELL = """** sch_path: cell.sch
.subckt alpha a b vdd vss
N1[1] a b vss vss nmos_lvt l=20n nfin=2
N1[0] a b vss vss nmos_lvt l=20n nfin=2
N2 a b vss vss nmos_lvt l=40n nfin=2
N3 b a vss vss nmos_lvt l=20n nfin=2
R1 a b {1k*rspread} m=1
N4_0 a b vdd vdd pmos_lvt l=20n
+ nfin=3
N4_1 a b vdd vdd pmos_lvt l=20n nfin=5
N4_2 a b vdd vdd pmos_lvt l=20n nfin=1
.ends
.subckt beta y vdd vss
N1 y y vss vss nmos_slvt l=40n nfin=8
N2 y y vss vss nmos_slvt l=40n nfin=8
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == "N"]


def test_parallel_copies_join_with_their_fins_summed():
    text, counts = netlists.merge(CELL)
    found = {fields[0]: fields for fields in devices(text)}
    assert counts == {"alpha": (7, 4), "beta": (2, 1)}
    assert found["N1[1]"][-1] == "nfin=4" and "N1[0]" not in found
    assert found["N4_0"][1:5] == ["a", "b", "vdd", "vdd"] and found["N4_0"][-1] == "nfin=9"
    assert found["N1"][-1] == "nfin=16"
    assert "R1 a b {1k*rspread} m=1" in text.splitlines()


def test_other_length_or_swapped_nodes_stay_apart():
    text, _ = netlists.merge(CELL)
    found = {fields[0]: fields for fields in devices(text)}
    assert found["N2"][-1] == "nfin=2" and found["N3"][-1] == "nfin=2"
    assert found["N3"][1:3] == ["b", "a"]


def test_cells_keep_their_own_groups_and_order():
    text, _ = netlists.merge(CELL)
    lines = text.splitlines()
    assert lines[0] == netlists.MERGED_MARK
    assert [fields[0] for fields in devices(text)] == ["N1[1]", "N2", "N3", "N4_0", "N1"]
    assert lines.index(".subckt beta y vdd vss") > lines.index("R1 a b {1k*rspread} m=1")


def test_unreadable_devices_are_kept_as_they_are():
    odd = ".subckt odd a vss\nN1 a a vss vss nmos_lvt l=20n nfin={2*k}\nN2 a a vss vss nmos_lvt l=20n nfin={2*k}\n.ends\n"
    text, counts = netlists.merge(odd)
    assert counts == {"odd": (2, 2)}
    assert text.count("nfin={2*k}") == 2


def test_bad_netlists_fail():
    with pytest.raises(ValueError):
        netlists.merge(CELL.replace("l=40n nfin=2", "l=40n nfin=2 delvtrand=1e-3"))
    with pytest.raises(ValueError):
        netlists.merge(".subckt open a\nN1 a a a a nmos_lvt nfin=1\n")
    with pytest.raises(ValueError):
        netlists.merge(".ends\n")


def test_a_merged_netlist_is_never_seeded(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELL)
    merged = tmp_path / "merged.spice"
    netlists.merged_copy(source, merged)
    with pytest.raises(ValueError):
        netlists.seeded_copy(merged, 1, tmp_path / "seeded.spice")
    with pytest.raises(ValueError):
        netlists.merged_copy(merged, tmp_path / "twice.spice")
    offsets = netlists.seeded_copy(source, 1, tmp_path / "seeded.spice")
    assert len(offsets) == 9


def test_nominal_runs_merged_and_seeds_take_every_copy(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELL)
    env = netlists.nominal({"dir": tmp_path, "netlist": source})
    assert netlists.is_merged(Path(env["netlist"]).read_text())
    assert env["cells"] == source
    assert netlists.nominal(env) is env
    seeded = netlists.seed_netlist(env, 3, tmp_path / "seed03")
    assert Path(seeded).read_text().count("delvtrand=") == 9


def test_core_slots_hold_one_process_a_slot(tmp_path):
    inside, most = [0], [0]
    lock = threading.Lock()

    def hold():
        with spicerun.core_slot(2, tmp_path):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
