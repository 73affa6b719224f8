import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch  # noqa: E402

CELL_A = """.subckt alpha a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
R1 a b 1k
N2 b a vdd vdd pmos_lvt l=20n
+ nfin=4
.ends
"""
CELL_B = """.subckt beta y vdd vss
Nx y y vss vss nmos_slvt l=40n nfin=8
.ends
"""


def test_every_device_gets_one_offset_and_nothing_else_moves():
    text, offsets = mismatch.apply(CELL_A, 1)
    lines = text.splitlines()
    assert set(offsets) == {("alpha", "N1"), ("alpha", "N2")}
    assert lines[1].endswith(f"delvtrand={offsets[('alpha', 'N1')]:.6e}")
    assert lines[2] == "R1 a b 1k"
    assert "delvtrand" not in lines[3] and lines[4].startswith("+ nfin=4 delvtrand=")


def test_same_seed_same_part_whatever_else_is_in_the_netlist():
    alone = mismatch.apply(CELL_A, 5)[1]
    together = mismatch.apply(CELL_B + CELL_A, 5)[1]
    assert {key: together[key] for key in alone} == alone
    assert mismatch.apply(CELL_A, 6)[1] != alone


def test_sigma_is_ten_millivolts():
    many = ".subckt big a vss\n" + "".join(f"N{i} a a vss vss nmos_lvt\n" for i in range(4000)) + ".ends\n"
    values = np.array(list(mismatch.apply(many, 2)[1].values()))
    assert abs(values.std() - 0.010) < 0.0006
    assert abs(values.mean()) < 0.0006
    doubled = np.array(list(mismatch.apply(many, 2, sigma=0.020)[1].values()))
    assert np.allclose(doubled, 2 * values)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        mismatch.apply("N1 a b vss vss nmos_lvt\n", 1)
    with pytest.raises(ValueError):
        mismatch.apply(".subckt empty a\nR1 a 0 1k\n.ends\n", 1)
    with pytest.raises(ValueError):
        mismatch.apply(CELL_B.replace("nfin=8", "nfin=8 delvtrand=0.01"), 1)
    with pytest.raises(ValueError):
        mismatch.apply(CELL_A, -1)
    with pytest.raises(ValueError):
        mismatch.apply(CELL_A, 1, sigma=0)


def test_write_reads_and_writes_files(tmp_path):
    source, target = tmp_path / "cells.spice", tmp_path / "seeded.spice"
    source.write_text(CELL_B)
    offsets = mismatch.write(source, 4, target)
    assert f"delvtrand={offsets[('beta', 'Nx')]:.6e}" in target.read_text()
    with pytest.raises(OSError):
        mismatch.write(tmp_path / "missing.spice", 4, target)
