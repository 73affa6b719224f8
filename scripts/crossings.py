#!/usr/bin/env python3
"""Run one bench at a crossing of the specification's ranges, outside the sign-off corner list."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_local  # noqa: E402

ROOT = run_local.ROOT

# The sign-off corners move process, supply, temperature and passives together. These pull them apart.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40,
                "params": {"rspread": 1.2, "cspread": 1.2, "cwire": 0.15e-15}},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125,
                   "params": {"rspread": 0.8, "cspread": 0.8, "cwire": 0.15e-15}},
    "ff_rc_high": {"process": "ff", "vdd": 0.735, "temp": -40,
                   "params": {"rspread": 1.2, "cspread": 1.2, "cwire": 0.15e-15}},
    "ss_rc_low": {"process": "ss", "vdd": 0.665, "temp": 125,
                  "params": {"rspread": 0.8, "cspread": 0.8, "cwire": 0.15e-15}},
}


def crossing(name):
    if name not in CROSSINGS:
        sys.exit(f"no crossing {name}, known: {', '.join(CROSSINGS)}")
    return CROSSINGS[name]


def header(name, pdk_root=None):
    """The deck header for a crossing, in the form run_local writes for a sign-off corner."""
    return run_local.header_text(name, crossing(name), pdk_root)


def prepare(bench, name, options):
    """Writes the header, the cells and their checksums into the run folder. Returns (folder, environment)."""
    folder = ROOT / "build/run/crossings" / bench / "".join([name] + [option.replace("-", "_")
                                                                       for option in options])
    return folder, run_local.prepare(folder, name, crossing(name))


def run(bench, name, options):
    folder, environment = prepare(bench, name, options)
    return subprocess.call(run_local.bench_command(bench, folder, options), shell=True, cwd=ROOT, env=environment)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: crossings.py BENCH CROSSING|all [bench options]")
    bench, name, options = argv[0], argv[1], argv[2:]

    # all runs every crossing in turn and fails at the end if any one failed
    names = list(CROSSINGS) if name == "all" else [name]
    failed = [each for each in names if run(bench, each, options) != 0]
    if failed:
        sys.exit(f"{bench} failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
