import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_reset  # noqa: E402
from logic_reset import ResetTestError, parse  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_reset.py"


def test_real_rtl_has_no_unknown_bits(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "build")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "reset_unknown_bits = 0"


def test_unassigned_output_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "pll_logic.sv"
    text = top.read_text()
    assert "  assign icp = trim;\n" in text
    top.write_text(text.replace("  assign icp = trim;\n", ""))
    assert logic_reset.run(rtl, tmp_path / "build") == 5


def test_missing_reset_value_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "pll_regs.sv"
    text = regs.read_text()
    assert "      band          <= '0;\n" in text
    regs.write_text(text.replace("      band          <= '0;\n", ""))
    # band reads at one address and drives all 15 thermometer lines
    assert logic_reset.run(rtl, tmp_path / "build") == 4 + 15


def test_parse():
    finish = "/work/main/tests/rtl/reset_test.sv:56: $finish called at 68000 (1ps)"
    assert parse("reset_unknown_bits = 0\n" + finish) == 0
    assert parse("reset_unknown_bits = 12\n") == 12


@pytest.mark.parametrize("log", [
    "",
    "reset_unknown_bits = \n",
    "reset_unknown_bits = x\n",
    "reset_unknown_bits = -1\n",
    "reset_unknown_bits = 0\nreset_unknown_bits = 0\n",
    "reset_unknown_bits = 0\nVCD warning: something else\n",
    "reset_unknown = 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(ResetTestError):
        parse(log)


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "pll_trim.sv").write_text("module pll_trim (\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), str(tmp_path / "build")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "reset_unknown_bits" not in result.stdout


def test_missing_tool_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "build")],
                            capture_output=True, text=True, timeout=300, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "not found" in result.stderr
