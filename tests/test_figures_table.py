import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import figures_table  # noqa: E402

GOOD = """row,where,value,unit,netlist
band_low,tt,1.489,GHz,configured
band_low,ss,1.087,GHz,configured
band_overlap,tt,13.35,%,configured
band_overlap,tt,16.07,%,configured
relock,ss,316.0,ns,configured
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_by_corner_known_answer(tmp_path):
    rows = figures_table.read_values(write(tmp_path, GOOD))
    assert list(rows) == ["band_low", "band_overlap", "relock"]
    assert rows["band_low"]["corners"] == {"tt": [1.489], "ss": [1.087]}
    assert rows["band_overlap"]["unit"] == "%"


def test_table_shows_least_and_greatest_whatever_the_order(tmp_path):
    forward = figures_table.read_values(write(tmp_path, GOOD))
    swapped = GOOD.replace("band_overlap,tt,13.35", "band_overlap,tt,TMP").replace(
        "band_overlap,tt,16.07", "band_overlap,tt,13.35").replace("band_overlap,tt,TMP", "band_overlap,tt,16.07")
    backward = figures_table.read_values(write(tmp_path, swapped))
    for rows in (forward, backward):
        text = figures_table.table(rows, ["tt", "ss"])
        assert "| band_overlap | % | 13.35 to 16.07 (2 values) |  |" in text
        assert "| band_low | GHz | 1.489 | 1.087 |" in text


def test_document_names_its_source_and_commit(tmp_path):
    rows = figures_table.read_values(write(tmp_path, GOOD))
    text = figures_table.document(rows, "build/signoff/pll/spec/values.csv", "abc1234", "signoff run")
    assert "abc1234" in text and "build/signoff/pll/spec/values.csv" in text
    assert text.splitlines()[0] == "# Sign-off figures"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nband_low,tt,1.0\n",
    GOOD + "relock,tt,fast,ns,configured\n",
    GOOD + "relock,tt,nan,ns,configured\n",
    GOOD + "relock,tt,1.0,ns\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(figures_table.TableError):
        figures_table.read_values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures_table.TableError):
        figures_table.read_values(tmp_path / "none.csv")


LIMITS = """
[[spec]]
name = "band_overlap"
figure = "vco.overlap_pct"
min = 8

[[spec]]
name = "band_overlap_wire2"
figure = "vco.overlap_pct"
min = 8

[[spec]]
name = "static_phase"
figure = "loop.static_phase_ps"
min = -30
max = 30

[[spec]]
name = "static_phase_wire2"
figure = "loop.static_phase_ps"
min = -30
max = 30
"""

WIRE = """row,where,value,unit,netlist
band_overlap,ss,9.8,%,configured
band_overlap,ss,12.1,%,configured
band_overlap_wire2,ss_wire2,10.0,%,configured
band_overlap_wire2,ss_wire2,12.5,%,configured
static_phase,ss,1.8,ps,configured
static_phase,ss,-25.0,ps,configured
static_phase_wire2,ss_wire2,28.0,ps,configured
"""


def test_margin_picks_the_value_nearest_a_limit_in_either_order():
    assert figures_table.margin([9.8, 12.1], 8, None) == pytest.approx((9.8, 1.8))
    assert figures_table.margin([12.1, 9.8], 8, None) == pytest.approx((9.8, 1.8))
    assert figures_table.margin([1.8, -25.0], -30, 30) == pytest.approx((-25.0, 5.0))
    assert figures_table.margin([-25.0, 1.8], -30, 30) == pytest.approx((-25.0, 5.0))
    assert figures_table.margin([-80.0], None, -32) == pytest.approx((-80.0, 48.0))
    assert figures_table.margin([31.0], -30, 30) == pytest.approx((31.0, -1.0))
    with pytest.raises(figures_table.TableError):
        figures_table.margin([], 8, None)


def test_wire_table_sets_ss_beside_ss_wire2(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    bounds = figures_table.limits(limits)
    rows = figures_table.read_values(write(tmp_path, WIRE))
    text = figures_table.wire_table(rows, bounds)
    assert "| band_overlap | >= 8 | % | 9.8 | 1.8 | 10 | 2 | +0.2 |" in text
    assert "| static_phase | -30 to 30 | ps | -25 | 5 | 28 | 2 | -3 |" in text
    assert "band_overlap_wire2 |" not in text


def test_limits_must_be_there_and_bounded(tmp_path):
    with pytest.raises(figures_table.TableError):
        figures_table.limits(tmp_path / "missing.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(figures_table.TableError):
        figures_table.limits(bad)


# an earlier run's document beside this run

def test_earlier_document_is_read_back_and_set_beside_this_run(tmp_path):
    earlier = figures_table.read_values(write(tmp_path, GOOD.replace("316.0", "340.0")))
    document = tmp_path / "before.md"
    document.write_text(figures_table.document(earlier, "values.csv", "c75f1c5", "signoff run"))
    before = figures_table.read_document(document)
    assert before[1] == "c75f1c5"
    assert before[0]["relock"] == {"ss": "340"} and before[0]["band_overlap"] == {"tt": "13.35 to 16.07 (2 values)"}

    now = figures_table.read_values(write(tmp_path, GOOD + "jitter,tt,2.2,ps,configured\n"))
    del now["band_low"]["corners"]["ss"]
    text = figures_table.compare_table(now, before[0])
    assert "| relock | ss | 340 | 316 |" in text
    assert "| band_low | tt | 1.489 | 1.489 |" in text
    assert "| band_low | ss | 1.087 | not printed |" in text
    assert "| jitter | tt | not printed | 2.2 |" in text


def test_earlier_document_must_be_one_of_ours(tmp_path):
    with pytest.raises(figures_table.TableError):
        figures_table.read_document(tmp_path / "missing.md")
    plain = tmp_path / "plain.md"
    plain.write_text("# Notes\n\n| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(figures_table.TableError):
        figures_table.read_document(plain)
    rows = figures_table.read_values(write(tmp_path, GOOD))
    cut = tmp_path / "cut.md"
    cut.write_text(figures_table.document(rows, "values.csv", "abc1234", "run").replace("| relock | ns |  | 316 |",
                                                                                       "| relock | 316 |"))
    with pytest.raises(figures_table.TableError, match="cells"):
        figures_table.read_document(cut)
