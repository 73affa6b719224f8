"""The cells' netlists as the benches run them: merged for nominal runs, seeded for mismatch runs."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402

# First line of every merged netlist. A seeded copy is never made from one, since each merged device stands for
# several copies that would each carry their own offset.
MERGED_MARK = "* merged: parallel copies of one device joined"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
FINS = re.compile(r"^nfin=(\d+)$", re.IGNORECASE)


def _device_key(text):
    """(nodes, model, other parameters) and the fin count of one device line, or None when it can't be merged:
    a line with fewer than six fields, no whole-number nfin, or any field that is not key=value after the model."""
    fields = text.replace("\n+", " ").split()
    if len(fields) < 7 or fields[0][:1] not in ("N", "n"):
        return None
    nodes, model, rest = fields[1:5], fields[5], fields[6:]
    fins, others = None, []
    for field in rest:
        found = FINS.match(field)
        if found:
            if fins is not None:
                return None
            fins = int(found.group(1))
        elif "=" in field and not field.startswith("=") and not field.endswith("="):
            if field.lower().startswith("delvtrand="):
                raise ValueError(f"device {fields[0]} carries delvtrand, and a seeded device is never merged")
            others.append(field.lower())
        else:
            return None
    if fins is None or fins < 1:
        return None
    return (tuple(node.lower() for node in nodes), model.lower(), tuple(sorted(others))), fins


def merge(netlist):
    """The netlist with each group of identical parallel devices (the same four nodes in order, the same model and
    parameters) inside one .subckt joined into its first device, with their fins summed. Returns the text and
    {cell: (devices before, devices after)}. Lines other than mergeable devices are kept as they are."""
    lines = netlist.splitlines()
    out, counts = [MERGED_MARK], {}
    cell, groups, order = None, {}, []

    def flush():
        for entry in order:
            if entry[0] == "line":
                out.extend(entry[1])
                continue
            first, fins = groups[entry[1]]
            fields = first.replace("\n+", " ").split()
            fields = [field if not FINS.match(field) else f"nfin={fins}" for field in fields]
            out.append(" ".join(fields))

    for first, last in mismatch._logical_lines(lines):
        block = lines[first:last + 1]
        head = block[0].strip()
        if SUBCKT.match(head):
            if cell is not None:
                raise ValueError(f".subckt {SUBCKT.match(head).group(1)} opens inside {cell}")
            out.extend(block)
            cell, groups, order = SUBCKT.match(head).group(1), {}, []
            counts[cell] = [0, 0]
            continue
        if ENDS.match(head):
            if cell is None:
                raise ValueError(".ends outside any .subckt")
            flush()
            out.extend(block)
            cell = None
            continue
        if cell is None:
            out.extend(block)
            continue
        keyed = _device_key("\n".join(block)) if head[:1] in ("N", "n") else None
        if head[:1] in ("N", "n"):
            counts[cell][0] += 1
        if keyed is None:
            order.append(("line", block))
            if head[:1] in ("N", "n"):
                counts[cell][1] += 1
            continue
        key, fins = keyed
        if key in groups:
            groups[key] = (groups[key][0], groups[key][1] + fins)
        else:
            groups[key] = ("\n".join(block), fins)
            order.append(("device", key))
            counts[cell][1] += 1
    if cell is not None:
        raise ValueError(f".subckt {cell} has no .ends")
    return "\n".join(out) + "\n", {name: tuple(value) for name, value in counts.items()}


def is_merged(text):
    return text.startswith(MERGED_MARK)


def merged_copy(source, target):
    """Write the merged form of the netlist at source to target. Returns {cell: (before, after)}."""
    text = Path(source).read_text()
    if is_merged(text):
        raise ValueError(f"{source} is merged already")
    merged, counts = merge(text)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(merged)
    return counts


def seeded_copy(source, seed, target, sigma=mismatch.SIGMA_V):
    """Write the netlist at source with seed's threshold offsets on every device to target. Returns the offsets."""
    text = Path(source).read_text()
    if is_merged(text):
        raise ValueError(f"{source} is a merged netlist, and a seed needs every parallel copy")
    seeded, offsets = mismatch.apply(text, seed, sigma)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(seeded)
    return offsets


def nominal(env, folder=None):
    """The corner environment with its netlist swapped for the merged copy in folder (the run folder by default),
    and the full netlist kept as env["cells"] for seeded copies."""
    if env.get("cells"):
        return env
    folder = Path(folder or env["dir"])
    target = folder / "cells_merged.spice"
    counts = merged_copy(env["netlist"], target)
    before = sum(value[0] for value in counts.values())
    after = sum(value[1] for value in counts.values())
    print(f"nominal runs on merged parallel copies: {before} devices as {after}", file=sys.stderr)
    return dict(env, netlist=target, cells=Path(env["netlist"]))


def seed_netlist(env, seed, folder):
    """A seeded copy of the corner's full netlist in folder/cells.spice, whichever netlist env runs nominally."""
    folder = Path(folder)
    target = folder / "cells.spice"
    seeded_copy(env.get("cells") or env["netlist"], seed, target)
    return target
