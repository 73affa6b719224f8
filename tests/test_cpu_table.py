import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_table  # noqa: E402


def bench_log(spec, bench, corner, text, name="command.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_known_run_gives_each_bench_and_corner(tmp_path):
    bench_log(tmp_path, "vco", "tt", "band_low_ghz = 1.4\nbench_cpu_s = 800.5\n")
    bench_log(tmp_path, "vco", "ss", "bench_cpu_s = 10\nbench_cpu_s = 760\n")
    bench_log(tmp_path, "divide_ratio", "tt", "ratio_17 = 17\nbench_cpu_s = 6.5\n", name="run.log")
    table = cpu_table.read_run(tmp_path)
    assert table == {"divide_ratio": {"tt": 6.5}, "vco": {"tt": 800.5, "ss": 760.0}}
    text = cpu_table.markdown(table)
    assert text.splitlines()[0] == "| Bench | tt | ss | Total (s) | Total (min) |"
    assert "| vco | 800 | 760 | 1560 | 26.0 |" in text
    assert "| divide_ratio | 6 |  | 6 | 0.1 |" in text
    assert "| all benches | 807 | 760 | 1567 | 26.1 |" in text
    # the dearer bench first, whatever the order of the folders
    assert text.index("| vco |") < text.index("| divide_ratio |")


def test_corners_keep_their_order():
    table = {"loop": {"ss_wire2": 1.0, "ff": 2.0, "tt": 3.0, "ss": 4.0}}
    assert cpu_table.corners_of(table) == ["tt", "ss", "ff", "ss_wire2"]


@pytest.mark.parametrize("text", ["locked = 1\n", "bench_cpu_s = fast\n", "bench_cpu_s = -3\n", ""])
def test_a_log_without_a_readable_figure_fails(tmp_path, text):
    bench_log(tmp_path, "loop", "tt", "bench_cpu_s = 1100\n")
    bench_log(tmp_path, "loop", "ff", text)
    with pytest.raises(cpu_table.CpuError):
        cpu_table.read_run(tmp_path)


def test_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(cpu_table.CpuError):
        cpu_table.read_run(tmp_path / "spec")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.read_run(tmp_path)
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_table.CpuError, match="no bench log"):
        cpu_table.read_run(tmp_path)
