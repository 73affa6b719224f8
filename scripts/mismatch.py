"""Threshold offsets of the fixed mismatch seeds, written onto every device of a netlist."""
import re
import zlib

import numpy as np

SIGMA_V = 0.010
SEEDS = tuple(range(1, 11))

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def generator(seed, cell):
    """One generator for each seed and cell, so a cell's offsets do not depend on what else is in the netlist."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ValueError(f"seed must be a whole number >= 0, not {seed!r}")
    return np.random.default_rng([seed, zlib.crc32(cell.lower().encode())])


def _logical_lines(lines):
    """(first, last) index of each logical line, joining '+' continuations."""
    spans = []
    for index, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return spans


def apply(netlist, seed, sigma=SIGMA_V):
    """The netlist with delvtrand=<volts> on every N device inside a .subckt, and the offsets as {(cell, device): V}.

    Devices draw in the order they appear in their cell. A device that already carries delvtrand, a device outside
    any .subckt, or a netlist without one device raises."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma!r}")
    lines = netlist.splitlines()
    spans = _logical_lines(lines)
    cell, rng, offsets = None, None, {}
    for first, last in spans:
        head = lines[first].strip()
        opened = SUBCKT.match(head)
        if opened:
            cell, rng = opened.group(1), generator(seed, opened.group(1))
            continue
        if ENDS.match(head):
            cell, rng = None, None
            continue
        if not head[:1] in ("N", "n"):
            continue
        device = head.split()[0]
        if cell is None:
            raise ValueError(f"device {device} outside any .subckt")
        text = " ".join(lines[first:last + 1])
        if "delvtrand" in text.lower():
            raise ValueError(f"device {device} in {cell} already carries delvtrand")
        value = float(rng.normal(0.0, sigma))
        if (cell, device) in offsets:
            raise ValueError(f"device {device} appears twice in {cell}")
        offsets[(cell, device)] = value
        lines[last] = lines[last].rstrip() + f" delvtrand={value:.6e}"
    if not offsets:
        raise ValueError("no device in the netlist")
    return "\n".join(lines) + "\n", offsets


def write(netlist_path, seed, target, sigma=SIGMA_V):
    """Write the seeded copy of netlist_path to target; returns the offsets."""
    with open(netlist_path) as source:
        text, offsets = apply(source.read(), seed, sigma)
    with open(target, "w") as out:
        out.write(text)
    return offsets
