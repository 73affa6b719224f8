#!/usr/bin/env python3
"""Icarus reset test of the logic: count output bits of pll_logic left unknown after reset."""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "reset_test.sv"
LINE = re.compile(r"^reset_unknown_bits = (\d+)$")
FINISH = re.compile(r"^\S*reset_test\.sv:\d+: \$finish called at \d+ \(1ps\)$")


class ResetTestError(Exception):
    pass


def parse(log):
    """The count from the simulation log; every other line must be Icarus's finish note."""
    counts = []
    for line in log.splitlines():
        match = LINE.match(line)
        if match:
            counts.append(int(match.group(1)))
        elif not FINISH.match(line):
            raise ResetTestError(f"unparsed line in the reset test log: {line!r}")
    if len(counts) != 1:
        raise ResetTestError(f"expected one reset_unknown_bits line, found {len(counts)}")
    return counts[0]


def run(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no RTL in {rtl}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_test.vvp"

    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(binary), str(TESTBENCH)] + [str(p) for p in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise ResetTestError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise ResetTestError("vvp failed:\n" + ran.stdout + ran.stderr)
    return parse(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="build folder (a temporary one if omitted)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    options = parser.parse_args(argv)
    try:
        if options.folder:
            unknown = run(options.rtl, options.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                unknown = run(options.rtl, folder)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
