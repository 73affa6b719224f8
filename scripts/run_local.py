"""Run one bench at one corner outside signoff, with the same environment that signoff gives a command bench."""
import hashlib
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


def header_text(name, entry, pdk_root=None):
    """The deck header for a corner entry (process, vdd, temp, params), in the form signoff writes it."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    model = Path(pdk_root) / "asap7/models/ngspice" / MODELS[entry["process"]]
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def prepare(folder, name, entry):
    """Header, cells and the cells' checksums in folder. Returns the environment signoff gives a command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(name, entry))

    # the cells as they stand now, with the checksum of each
    cells = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not cells:
        sys.exit("no netlists in build/netlist, run make netlist first")
    texts = [file.read_text() for file in cells]
    (folder / "cells.spice").write_text("\n".join(texts))
    sums = [f"{hashlib.sha256(text.encode()).hexdigest()}  {file.relative_to(ROOT)}"
            for file, text in zip(cells, texts)]
    (folder / "cells.sha256").write_text("\n".join(sums) + "\n")

    params = entry.get("params", {})
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=name,
                       SIGNOFF_PROCESS=entry["process"], SIGNOFF_VDD=str(entry["vdd"]),
                       SIGNOFF_TEMP=str(entry["temp"]), SIGNOFF_SEED="1")
    environment.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    return environment


def deck_text(text, folder):
    """A plain deck as signoff runs it: its title line, then the corner's header and the cells, then the rest."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        sys.exit("a deck needs its title line first")
    includes = [f".include {Path(folder) / 'header.spice'}", f".include {Path(folder) / 'cells.spice'}"]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def bench_command(name, folder, options):
    """benches/NAME.py runs as a command bench; benches/NAME.sp is copied into the run folder and run there."""
    script, deck = ROOT / "benches" / f"{name}.py", ROOT / "benches" / f"{name}.sp"
    if script.is_file():
        return f"{sys.executable} {script} " + " ".join(options)
    if deck.is_file():
        (folder / ".spiceinit").write_text("set num_threads=1\nosdi "
                                           + os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi") + "\n")
        (folder / deck.name).write_text(deck_text(deck.read_text(), folder))
        return f"cd {folder} && ROOT={ROOT} ngspice -b {deck.name}"
    sys.exit(f"no bench benches/{name}.py or benches/{name}.sp")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: run_local.py BENCH CORNER [bench options]")
    bench, name, options = sys.argv[1], sys.argv[2], sys.argv[3:]
    folder = ROOT / "build" / "run" / bench / "".join([name] + [option.replace("-", "_") for option in options])
    environment = prepare(folder, name, corner(name))
    sys.exit(subprocess.call(bench_command(bench, folder, options), shell=True, cwd=ROOT, env=environment))


if __name__ == "__main__":
    main()
