import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
spec = importlib.util.spec_from_file_location("deck_cpu", BENCHES / "deck_cpu.py")
deck_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_cpu)

VDD = 0.7
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


# The decks' own .tran line and control section, around a stand-in circuit

def measurement_lines(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1, f"{deck} must have one .tran line"
    start, stop = lines.index(".control"), lines.index(".endc")
    return tran + lines[start:stop + 1]


def run_measurements(deck, circuit, folder):
    """Figures and log of ngspice on circuit with the deck's .tran line and control section."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = "\n".join([f"* {deck} measurements", f"Vdd vdd 0 {VDD}"] + circuit + measurement_lines(deck) + [".end", ""])
    (folder / "run.sp").write_text(text)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    return figures, log


def pulse(node, delay, rise, width, fall, period):
    return [f"Vclock {node} 0 pulse(0 {VDD} {delay}p {rise}p {fall}p {width}p {period}p)", f"Rload {node} 0 1k"]


# buffer_duty: duty at clk_out over ten cycles after 1.6 ns

def test_buffer_duty_known_value(tmp_path):
    # mid-rise at 50 + 5 ps and mid-fall at 50 + 10 + 50 + 5 ps, so 60 ps high in 200
    figures, log = run_measurements("buffer_duty.sp", pulse("clk_out", 50, 10, 50, 10, 200), tmp_path)
    assert figures["duty_pct"] == [pytest.approx(30.0, abs=0.02)], log


def test_buffer_duty_unequal_edges_both_ways(tmp_path):
    # a slow rise and a fast fall, then the other way round: high from mid-rise to mid-fall
    slow_rise, _ = run_measurements("buffer_duty.sp", pulse("clk_out", 40, 30, 120, 6, 200), tmp_path)
    slow_fall, _ = run_measurements("buffer_duty.sp", pulse("clk_out", 40, 6, 60, 30, 200), tmp_path)
    assert slow_rise["duty_pct"] == [pytest.approx(100 * (15 + 120 + 3) / 200, abs=0.02)]
    assert slow_fall["duty_pct"] == [pytest.approx(100 * (3 + 60 + 15) / 200, abs=0.02)]


def test_buffer_duty_high_at_the_start_is_far_off(tmp_path):
    # clk_out high at 1.6 ns pairs each rise with the fall before it, which no duty row can pass
    figures, log = run_measurements("buffer_duty.sp", pulse("clk_out", 150, 10, 90, 10, 200), tmp_path)
    assert len(figures["duty_pct"]) == 1, log
    assert not 45 <= figures["duty_pct"][0] <= 55


def test_buffer_duty_fails_without_a_clock(tmp_path):
    figures, log = run_measurements("buffer_duty.sp", ["Rload clk_out 0 1k"], tmp_path)
    assert "duty_pct" not in figures
    assert "failed" in log


def test_buffer_duty_fails_when_the_clock_stops_early(tmp_path):
    # shorted to ground after the tenth fall, so the eleventh rise never comes
    circuit = [f"Vclock clock 0 pulse(0 {VDD} 50p 10p 10p 90p 200p)", "Rclock clock clk_out 1",
               "Rload clk_out 0 1k", f"Vgate gate 0 pwl(0 0 3.60n 0 3.61n {VDD})",
               "Sstop clk_out 0 gate 0 stop", ".model stop sw vt=0.35 ron=0.01 roff=1g"]
    figures, log = run_measurements("buffer_duty.sp", circuit, tmp_path)
    assert "duty_pct" not in figures
    assert "failed" in log


# divide_ratio: second fb period times 4.25 GHz

def fb_edges(times_ns):
    points = []
    for at in times_ns:
        points += [f"{at - 0.01:.4f}n 0", f"{at:.4f}n {VDD}", f"{at + 0.2:.4f}n {VDD}", f"{at + 0.21:.4f}n 0"]
    return [f"Vfb fb 0 pwl(0 0 {' '.join(points)})", "Rload fb 0 1k"]


def test_divide_ratio_known_value(tmp_path):
    period = 17 / 4.25
    figures, log = run_measurements("divide_ratio.sp", fb_edges([0.3, 0.3 + period, 0.3 + 2 * period]), tmp_path)
    assert figures["ratio_17"] == [pytest.approx(17.0, abs=1e-4)], log


def test_divide_ratio_reads_a_miscount(tmp_path):
    period = 16 / 4.25
    figures, _ = run_measurements("divide_ratio.sp", fb_edges([0.3, 0.3 + period, 0.3 + 2 * period]), tmp_path)
    assert figures["ratio_17"] == [pytest.approx(16.0, abs=1e-4)]


def test_divide_ratio_takes_the_second_period(tmp_path):
    # a first period 20 ps long and then 17 input cycles, and the other way round
    period = 17 / 4.25
    late, _ = run_measurements("divide_ratio.sp", fb_edges([0.2, 0.22 + period, 0.22 + 2 * period]), tmp_path)
    short, _ = run_measurements("divide_ratio.sp", fb_edges([0.2, 0.2 + period, 0.22 + 2 * period]), tmp_path)
    assert late["ratio_17"] == [pytest.approx(17.0, abs=1e-4)]
    assert short["ratio_17"] == [pytest.approx(17.0 + 0.02 * 4.25, abs=1e-4)]


def test_divide_ratio_fails_at_twice_the_period(tmp_path):
    period = 2 * 17 / 4.25
    figures, log = run_measurements("divide_ratio.sp", fb_edges([0.3, 0.3 + period]), tmp_path)
    assert "ratio_17" not in figures
    assert "failed" in log


def test_divide_ratio_fails_without_fb(tmp_path):
    figures, log = run_measurements("divide_ratio.sp", ["Rload fb 0 1k"], tmp_path)
    assert "ratio_17" not in figures
    assert "failed" in log


def test_decks_print_their_cpu(tmp_path):
    figures, log = run_measurements("divide_ratio.sp", ["Rload fb 0 1k"], tmp_path)
    assert len(figures["bench_cpu_s"]) == 1, log
    assert 0 <= figures["bench_cpu_s"][0] < 60


# deck_cpu: CPU of the calling ngspice from /proc

def write_stat(proc, pid, name, parent, utime=0, stime=0, cutime=0, cstime=0, fields=None):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    if fields is None:
        fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime), str(cutime), str(cstime)] + ["0"] * 37
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_cpu_of_the_ngspice_above_the_shell(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 1, "init", 0, utime=9000)
    write_stat(tmp_path, 100, "ngspice", 1, utime=250, stime=50, cutime=10, cstime=5)
    write_stat(tmp_path, 200, "sh", 100, utime=7)
    write_stat(tmp_path, 300, "python3", 200, utime=3)
    assert deck_cpu.simulator_cpu(300, tmp_path) == pytest.approx(315 / ticks)


def test_cpu_counts_user_and_system_time_apart(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 100, "ngspice", 1, utime=400, stime=0)
    write_stat(tmp_path, 101, "ngspice", 1, utime=0, stime=400)
    assert deck_cpu.simulator_cpu(100, tmp_path) == pytest.approx(400 / ticks)
    assert deck_cpu.simulator_cpu(101, tmp_path) == pytest.approx(400 / ticks)


def test_cpu_name_with_spaces_and_parentheses(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 100, "ngspice", 1, utime=100)
    write_stat(tmp_path, 200, "ngspice (x) y", 100, utime=999)
    assert deck_cpu.simulator_cpu(200, tmp_path) == pytest.approx(100 / ticks)


def test_cpu_without_ngspice_above_fails(tmp_path):
    write_stat(tmp_path, 1, "init", 0)
    write_stat(tmp_path, 200, "sh", 1)
    with pytest.raises(LookupError):
        deck_cpu.simulator_cpu(200, tmp_path)


def test_cpu_parent_loop_fails(tmp_path):
    write_stat(tmp_path, 200, "sh", 300)
    write_stat(tmp_path, 300, "sh", 200)
    with pytest.raises(LookupError):
        deck_cpu.simulator_cpu(200, tmp_path)


def test_cpu_garbled_stat_fails(tmp_path):
    write_stat(tmp_path, 100, "ngspice", 1, fields=["S", "1", "0"])
    write_stat(tmp_path, 101, "ngspice", 1, fields=["S", "1"] + ["x"] * 20)
    (tmp_path / "102").mkdir()
    (tmp_path / "102" / "stat").write_text("102 ngspice S 1\n")
    for pid in (100, 101, 102):
        with pytest.raises(ValueError):
            deck_cpu.simulator_cpu(pid, tmp_path)


def test_cpu_missing_process_fails(tmp_path):
    with pytest.raises(OSError):
        deck_cpu.simulator_cpu(4321, tmp_path)


def test_cpu_script_outside_ngspice_prints_nothing(tmp_path):
    result = subprocess.run(["python3", str(BENCHES / "deck_cpu.py")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "bench_cpu_s" not in result.stdout
