"""Development testbench of the logic RTL, run in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"^RESULT checks=(\d+) failures=(\d+)$")
FINISH = re.compile(r"^\S*tb_logic_unit\.sv:\d+: \$finish called at \d+ \(1ps\)$")


def run_testbench(rtl, folder):
    """Compile and run the testbench against the RTL in rtl; return its checks or raise."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    binary = Path(folder) / "tb_logic_unit.vvp"
    sources = [str(ROOT / "tests" / "rtl" / "tb_logic_unit.sv")] + sorted(str(p) for p in Path(rtl).glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_logic_unit", "-o", str(binary)] + sources,
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise RuntimeError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    if ran.returncode != 0 or ran.stderr.strip():
        raise RuntimeError("vvp failed:\n" + ran.stdout + ran.stderr)

    # every line must be known, and the summary must be there
    result = None
    failures = []
    for line in ran.stdout.splitlines():
        if line.startswith("FAIL "):
            failures.append(line)
        elif RESULT.match(line):
            result = RESULT.match(line)
        elif not FINISH.match(line):
            raise RuntimeError(f"unparsed testbench line: {line!r}")
    if result is None:
        raise RuntimeError("no RESULT line from the testbench")
    checks, failed = int(result.group(1)), int(result.group(2))
    if failed != len(failures):
        raise RuntimeError("RESULT disagrees with the FAIL lines")
    return checks, failures


def test_logic_unit(tmp_path):
    checks, failures = run_testbench(ROOT / "rtl", tmp_path)
    assert not failures, "\n".join(failures)
    assert checks > 100


def test_garbled_output_fails(tmp_path, monkeypatch):
    real_run = subprocess.run

    def garbled(command, **options):
        result = real_run(command, **options)
        if command[0] == "vvp":
            result.stdout = result.stdout.replace("RESULT", "RESULT?")
        return result

    monkeypatch.setattr(subprocess, "run", garbled)
    with pytest.raises(RuntimeError):
        run_testbench(ROOT / "rtl", tmp_path)
