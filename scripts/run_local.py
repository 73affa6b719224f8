"""Run one bench at one corner outside signoff, with the same environment that signoff gives a command bench."""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"no corner {name} in signoff/pll.limits.toml")


def bench_command(name, folder, options):
    """benches/NAME.py runs as a command bench; benches/NAME.sp is copied into the run folder and run there."""
    script, deck = ROOT / "benches" / f"{name}.py", ROOT / "benches" / f"{name}.sp"
    if script.is_file():
        return f"{sys.executable} {script} " + " ".join(options)
    if deck.is_file():
        (folder / ".spiceinit").write_text("set num_threads=1\nosdi "
                                           + os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi") + "\n")
        (folder / deck.name).write_text(deck.read_text())
        return f"cd {folder} && ngspice -b {deck.name}"
    sys.exit(f"no bench benches/{name}.py or benches/{name}.sp")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: run_local.py BENCH CORNER [bench options]")
    bench, name, options = sys.argv[1], sys.argv[2], sys.argv[3:]
    chosen = corner(name)
    folder = ROOT / "build" / "run" / bench / "".join([name] + [option.replace("-", "_") for option in options])
    folder.mkdir(parents=True, exist_ok=True)
    params = chosen.get("params", {})
    model = Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice" / MODELS[chosen["process"]]
    header = [f"* {name}", f".include {model}", ".option seed=1", f".temp {chosen['temp']}",
              f".param vdd={chosen['vdd']}"] + [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = sorted((ROOT / "build/netlist").glob("*.spice"))
    (folder / "cells.spice").write_text("\n".join(file.read_text() for file in cells))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=name,
                       SIGNOFF_PROCESS=chosen["process"], SIGNOFF_VDD=str(chosen["vdd"]),
                       SIGNOFF_TEMP=str(chosen["temp"]), SIGNOFF_SEED="1")
    environment.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    sys.exit(subprocess.call(bench_command(bench, folder, options), shell=True, cwd=ROOT, env=environment))


if __name__ == "__main__":
    main()
