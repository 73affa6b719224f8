"""CPU time of the ngspice run that calls this from its control section, printed as bench_cpu_s."""
import os
import sys
from pathlib import Path

SIMULATOR = "ngspice"


def process_stat(pid, proc=Path("/proc")):
    """(command name, parent pid, CPU seconds of the process and its waited-for children) from /proc/PID/stat."""
    text = (Path(proc) / str(pid) / "stat").read_text()

    # the name sits in parentheses and may hold spaces or parentheses itself
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise ValueError(f"no command name in the stat line of process {pid}")
    name = text[opening + 1:closing]
    fields = text[closing + 1:].split()
    if len(fields) < 15:
        raise ValueError(f"the stat line of process {pid} has {len(fields)} fields after the name, need 15")
    try:
        parent = int(fields[1])
        ticks = sum(int(value) for value in fields[11:15])
    except ValueError as error:
        raise ValueError(f"unreadable stat line of process {pid}: {error}") from None
    return name, parent, ticks / os.sysconf("SC_CLK_TCK")


def simulator_cpu(pid, proc=Path("/proc"), name=SIMULATOR):
    """CPU seconds of the nearest process at or above pid whose command is name.

    ngspice runs its shell commands through sh, so the caller is the parent's parent or further up."""
    seen = set()
    while pid > 0 and pid not in seen:
        seen.add(pid)
        command, parent, seconds = process_stat(pid, proc)
        if command == name:
            return seconds
        pid = parent
    raise LookupError(f"no {name} process above this one")


def main():
    try:
        seconds = simulator_cpu(os.getppid())
    except (OSError, ValueError, LookupError) as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    print(f"bench_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
