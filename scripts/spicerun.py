"""Running ngspice decks for the benches, and reading what they print."""
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
# A singular matrix counts even when gmin stepping recovers from it, because it points at a floating node.
FAILURES = re.compile(r"^\s*(error\b.*|fatal.*|.*singular matrix.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                      r"|.*operating point could not be simulated.*|.*transient op failed.*|.*no convergence.*"
                      r"|.*simulation interrupted.*|.*\bmeas(ure)?\b.*\bfailed\b.*|.*doAnalyses:.*)$",
                      re.IGNORECASE | re.MULTILINE)


# The one exception, allowed only where a caller asks for it: a singular matrix at a device's thermal node (BSIM-CMG
# self-heating, named NODE#t) from which gmin stepping then completes. Such a node is not a circuit node and can't
# float, and at ss with doubled wire loads the ring's operating point passes through it from every start.
RECOVERED_THERMAL = re.compile(r"^\s*warning: singular matrix:\s+check node \S+#t\s*\n"
                               r"(?:\s*\n|\s*note: starting dynamic gmin stepping\s*\n"
                               r"|\s*warning: singular matrix:\s+check node \S+#t\s*\n)*"
                               r"\s*note: dynamic gmin stepping completed\s*$",
                               re.IGNORECASE | re.MULTILINE)
# The same at the divider's retry with spice3 gmin stepping: every singular matrix is at a thermal node, gmin
# stepping gives up and source stepping then completes the operating point, as at tt on the merged divider chain.
RECOVERED_BY_SOURCE = re.compile(r"^(?:\s*warning: singular matrix:\s+check node \S+#t\s*\n|\s*\n)+"
                                 r"\s*warning: spice3 gmin stepping failed\s*\n"
                                 r"\s*note: starting source stepping\s*\n"
                                 r"\s*note: source stepping completed\s*$",
                                 re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def unrecovered(text):
    """The log without the thermal-node singular matrices that gmin or source stepping recovered from."""
    return RECOVERED_BY_SOURCE.sub("", RECOVERED_THERMAL.sub("", text))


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
    }


# One slot a core, shared by every bench on the machine. signoff starts the benches of all corners side by side
# and each sizes its own pool, so without a shared count far more simulator processes than cores would run.
SLOTS = Path(tempfile.gettempdir()) / f"awake-tile-cores-{os.getuid()}"
SLOT_POLL_S = 0.2


def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@contextlib.contextmanager
def core_slot(count=None, folder=None):
    """Hold one of count machine-wide slots (one a core) while a simulator process runs. Waits for a free one."""
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    count = count or core_count()
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def write_spiceinit(folder):
    osdi = os.path.expandvars(OSDI)
    if not Path(osdi).is_file():
        raise SimulationError(f"no BSIM-CMG model library at {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run(deck_text, folder, name, thermal_recovery=False):
    """Run one deck in folder. Returns (log text, CPU seconds). Raises on any sign of a failed run, except, with
    thermal_recovery, a singular matrix at a thermal node that gmin stepping recovered from.

    ASAP7 runs can stop with exit code 0, so the log is read as well."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    # a run that writes nothing must not be read from an earlier run's files
    for stale in folder.glob(f"{name}.*"):
        if stale.suffix not in (".sp",):
            stale.unlink()
    # rusage of this child alone, so runs in parallel threads keep their own CPU time
    with core_slot(), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    # the run's own CPU beside its log, so a bench's time can be split by run afterwards
    (folder / f"{name}.cpu").write_text(f"{cpu:.2f}\n")
    text = log.read_text(errors="replace")
    bad = FAILURES.search(unrecovered(text) if thermal_recovery else text)
    if code != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {code}"
        raise SimulationError(f"{deck}: {reason} (see {log})")
    return text, cpu


def stop_reason(error):
    """A short account of a failed run for a log line that goes on to another start: what stopped it and where its
    log is, without the simulator's own error line."""
    text = str(error)
    lowered = text.lower()
    if "timestep too small" in lowered or "time step too small" in lowered:
        kind = "a time step too small"
    elif "singular matrix" in lowered:
        kind = "a singular matrix"
    else:
        kind = "an error"
    log = re.search(r"\(see (\S+?)\)$", text)
    return f"stopped with {kind}" + (f" (log {log.group(1)})" if log else "")


def run_ladder(starts, make, folder, name, failures, describe):
    """(log, CPU seconds) of the first of starts whose deck, make(start), runs. A failure whose message holds one of
    failures moves on to the next start, saying describe(next start); any other failure, or one at the last start,
    raises."""
    for index, start in enumerate(starts):
        try:
            return run(make(start), folder, name)
        except SimulationError as error:
            if index == len(starts) - 1 or not any(failure in str(error).lower() for failure in failures):
                raise
            print(f"{name}: {stop_reason(error)}; {describe(starts[index + 1])}", file=sys.stderr)


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
