import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError  # noqa: E402
from waves import read_wrdata  # noqa: E402


def write_rows(path, rows):
    # the layout ngspice wrdata uses: one leading space, fixed-width exponent fields
    path.write_text("".join(" " + " ".join(f"{x: .8e}" for x in row) + " \n" for row in rows))
    return path


def test_reads_named_columns(tmp_path):
    rows = [[0.0, 0.1, 0.0, 0.7], [1e-12, 0.2, 1e-12, 0.6], [3e-12, 0.3, 3e-12, 0.5]]
    time, columns = read_wrdata(write_rows(tmp_path / "loop.data", rows), ["vctrl", "ref"])
    assert time == pytest.approx([0.0, 1e-12, 3e-12])
    assert list(columns) == ["vctrl", "ref"]
    assert columns["vctrl"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["ref"] == pytest.approx([0.7, 0.6, 0.5])


def test_skips_blank_lines(tmp_path):
    path = tmp_path / "loop.data"
    path.write_text(" 0 1\n\n 1e-12 2\n   \n")
    time, columns = read_wrdata(path, ["fb"])
    assert time == pytest.approx([0.0, 1e-12])
    assert columns["fb"] == pytest.approx([1.0, 2.0])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.data", ["vctrl"])


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "loop.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vctrl"])


@pytest.mark.parametrize("text", [
    " 0 0.1 0 0.7\n 1e-12 0.2 1e-12\n",
    " 0 0.1 0 0.7\n 1e-12 0.2 1e-12 0.6 5\n",
])
def test_wrong_row_width(tmp_path, text):
    path = tmp_path / "loop.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vctrl", "ref"])


@pytest.mark.parametrize("field", ["abc", "1.0.0", "nan", "inf", "0,5"])
def test_non_numeric_field(tmp_path, field):
    path = tmp_path / "loop.data"
    path.write_text(f" 0 0.1 0 0.7\n 1e-12 {field} 1e-12 0.6\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vctrl", "ref"])


def test_header_line_is_refused(tmp_path):
    path = tmp_path / "loop.data"
    path.write_text(" time v(vctrl)\n 0 0.1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vctrl"])


def test_time_columns_must_agree(tmp_path):
    rows = [[0.0, 0.1, 0.0, 0.7], [1e-12, 0.2, 2e-12, 0.6]]
    with pytest.raises(MeasureError):
        read_wrdata(write_rows(tmp_path / "loop.data", rows), ["vctrl", "ref"])


def test_more_vectors_than_names(tmp_path):
    rows = [[0.0, 0.1, 0.0, 0.7, 0.0, 0.3]]
    path = write_rows(tmp_path / "loop.data", rows)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vctrl", "ref"])
    time, columns = read_wrdata(path, ["vctrl", "ref", "fb"])
    assert columns["fb"] == pytest.approx([0.3])


@pytest.mark.parametrize("names", [[], ["vctrl", "vctrl"]])
def test_bad_names(tmp_path, names):
    path = write_rows(tmp_path / "loop.data", [[0.0, 0.1, 0.0, 0.7]])
    with pytest.raises(MeasureError):
        read_wrdata(path, names)


def test_returns_arrays(tmp_path):
    rows = [[0.0, 0.1], [1e-12, 0.2]]
    time, columns = read_wrdata(write_rows(tmp_path / "loop.data", rows), ["vctrl"])
    assert isinstance(time, numpy.ndarray)
    assert isinstance(columns["vctrl"], numpy.ndarray)


def test_read_unique_keeps_the_later_sample_of_a_repeated_time(tmp_path):
    import waves
    path = tmp_path / "run.dat"
    path.write_text("0 0.1 0 1.0\n1e-12 0.2 1e-12 2.0\n1e-12 0.3 1e-12 3.0\n2e-12 0.4 2e-12 4.0\n")
    time, columns = waves.read_unique(path, ["a", "b"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(columns["a"]) == [0.1, 0.3, 0.4]
    assert list(columns["b"]) == [1.0, 3.0, 4.0]
