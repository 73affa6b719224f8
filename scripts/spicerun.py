"""Running ngspice decks for the benches, and reading what they print."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
FAILURES = re.compile(r"(^|\n)\s*(error|fatal|.*\bsingular matrix|.*timestep too small|.*no convergence"
                      r"|.*simulation interrupted|.*measure .* failed|.*doAnalyses: .*)",
                      re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corner_environment():
    """The corner as signoff hands it to a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


def write_spiceinit(folder):
    osdi = os.path.expandvars(OSDI)
    if not Path(osdi).is_file():
        raise SimulationError(f"no BSIM-CMG model library at {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run(deck_text, folder, name, timeout=None):
    """Run one deck in folder. Returns (log text, CPU seconds). Raises on any sign of a failed run.

    ASAP7 runs can stop with exit code 0, so the log is read as well."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    started = time.process_time()
    before = os.times()
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                               timeout=timeout)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = log.read_text(errors="replace")
    bad = FAILURES.search(text)
    if code != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {code}"
        raise SimulationError(f"{deck}: {reason} (see {log})")
    return text, cpu


def read_values(text, names):
    """Values that .meas or print wrote as 'name = number'. A missing name is an error."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
        if not hits:
            raise SimulationError(f"the run printed no value for {name}")
        found[name] = float(hits[-1])
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file: the x vector once, then each y vector. Returns a list of columns."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} holds no data")
    columns = [data[:, 0]] + [data[:, index] for index in range(1, data.shape[1], 2)]
    return columns


def figure(name, value, unit_note=None):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
