"""Write doc/signoff_figures.md from the values.csv of a sign-off run."""
import argparse
import csv
import math
import subprocess
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
LIMITS = ROOT / "signoff/pll.limits.toml"
STRETCH_SUFFIX = "_wire2"


class TableError(ValueError):
    pass


def read_values(path):
    """{row: {corner: [values]}} in file order, with each row's unit. Every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    rows = OrderedDict()
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header {header!r}, expected {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, _ = fields
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(number_value) or not row or not where:
                raise TableError(f"{path}:{number}: incomplete line {fields!r}")
            entry = rows.setdefault(row, {"unit": unit, "corners": OrderedDict()})
            entry["corners"].setdefault(where, []).append(number_value)
    if not rows:
        raise TableError(f"{path} holds no values")
    return rows


def span(values):
    """One value as it is, several as least to greatest with their count."""
    if len(values) == 1:
        return f"{values[0]:.6g}"
    return f"{min(values):.6g} to {max(values):.6g} ({len(values)} values)"


def table(rows, corners):
    lines = ["| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row, entry in rows.items():
        cells = [span(entry["corners"][corner]) if corner in entry["corners"] else "" for corner in corners]
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def limits(path=LIMITS):
    """{row: (min or None, max or None)} of every [[spec]] row of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no limits file {path}")
    bounds = {}
    for spec in tomllib.loads(path.read_text()).get("spec", []):
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise TableError(f"row {spec.get('name')} has neither min nor max")
        bounds[spec["name"]] = (low, high)
    if not bounds:
        raise TableError(f"{path} has no [[spec]] row")
    return bounds


def margin(values, low, high):
    """(worst value, margin to the nearer limit): the value that comes closest to a limit, and its distance,
    negative when it is outside."""
    if not values:
        raise TableError("no values to judge")
    distances = []
    for value in values:
        if low is not None:
            distances.append((value - low, value))
        if high is not None:
            distances.append((high - value, value))
    distance, worst = min(distances)
    return worst, distance


def wire_table(rows, bounds, base="ss", stretch="ss_wire2"):
    """Each binding row against its doubled-wire stretch row: worst value and margin at both, and the move."""
    lines = [f"| Row | Limit | Unit | {base} worst | {base} margin | {stretch} worst | {stretch} margin | Margin moved |",
             "|---|---|---|---|---|---|---|---|"]
    for row, entry in rows.items():
        twin = row + STRETCH_SUFFIX
        if row.endswith(STRETCH_SUFFIX) or twin not in rows or base not in entry["corners"]:
            continue
        if stretch not in rows[twin]["corners"]:
            continue
        if row not in bounds or twin not in bounds:
            raise TableError(f"row {row} or {twin} has no limit")
        low, high = bounds[row]
        worst, room = margin(entry["corners"][base], low, high)
        worst2, room2 = margin(rows[twin]["corners"][stretch], *bounds[twin])
        limit = f">= {low:g}" if high is None else f"<= {high:g}" if low is None else f"{low:g} to {high:g}"
        lines.append(f"| {row} | {limit} | {entry['unit']} | {worst:.6g} | {room:.4g} | {worst2:.6g} | {room2:.4g}"
                     f" | {room2 - room:+.4g} |")
    return "\n".join(lines)


def read_document(path):
    """{row: {corner: text}} from the first table of a figures document that this script wrote, and its commit."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no figures document {path}")
    lines = path.read_text().splitlines()
    commit = next((line.split(" at commit ", 1)[1].split(".", 1)[0] for line in lines
                   if line.startswith("Generated by") and " at commit " in line), None)
    start = next((index for index, line in enumerate(lines) if line.startswith("| Row | Unit |")), None)
    if commit is None or start is None:
        raise TableError(f"{path} is not a figures document (no generator line or no table)")
    corners = [cell.strip() for cell in lines[start].strip().strip("|").split("|")][2:]
    rows = OrderedDict()
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(corners) + 2:
            raise TableError(f"{path}:{number}: {len(cells)} cells, expected {len(corners) + 2}")
        rows[cells[0]] = {corner: text for corner, text in zip(corners, cells[2:]) if text}
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    return rows, commit


def compare_table(rows, before):
    """Every row and corner of this run beside the same row and corner of an earlier one."""
    lines = ["| Row | Corner | Before | After |", "|---|---|---|---|"]
    for row, entry in rows.items():
        corners = list(entry["corners"]) + [corner for corner in before.get(row, {}) if corner not in entry["corners"]]
        for corner in corners:
            now = span(entry["corners"][corner]) if corner in entry["corners"] else "not printed"
            lines.append(f"| {row} | {corner} | {before.get(row, {}).get(corner, 'not printed')} | {now} |")
    for row in before:
        if row not in rows:
            for corner, text in before[row].items():
                lines.append(f"| {row} | {corner} | {text} | not printed |")
    return "\n".join(lines)


def shown_path(path):
    """path relative to the project when it lies inside it, as the documents name their sources."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise TableError("not in a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return head.stdout.strip() + ("+changes" if dirty.strip() else "")


def document(rows, source, commit, run, bounds=None, before=None):
    corners = []
    for entry in rows.values():
        for corner in entry["corners"]:
            if corner not in corners:
                corners.append(corner)
    return "\n".join([
        "# Sign-off figures",
        "",
        f"Generated by `scripts/figures_table.py` from `{source}`, written by {run} at commit {commit}. Every distinct value"
        " that the run judged is here, by row and corner. Rows that print several values (one per pair of bands,"
        " per N or per N change) show their least and greatest. The limits and verdicts are in the run's own"
        " report.",
        "",
        table(rows, corners),
        "",
    ] + ([] if bounds is None else [
        "## Doubled wire loads",
        "",
        "Each row printed at ss and again, as its stretch row, at ss_wire2 (the slow corner with every wire load"
        " doubled, the clock-tree stub's route included). The worst value is the one nearest a limit, and the"
        " margin is its distance to that limit, negative when outside.",
        "",
        wire_table(rows, bounds),
        "",
    ]) + ([] if before is None else [
        f"## Against commit {before[1]}",
        "",
        f"Each row and corner of this run beside the same row and corner of the sign-off run at commit {before[1]},"
        " read from the figures document of that run.",
        "",
        compare_table(rows, before[0]),
        "",
    ]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=str(ROOT / "build/signoff/pll/spec/values.csv"))
    parser.add_argument("--output", default=str(ROOT / "doc/signoff_figures.md"))
    parser.add_argument("--run", default="signoff run signoff/pll.toml")
    parser.add_argument("--commit", help="the commit the run was made at (default: this checkout's)")
    parser.add_argument("--before", help="figures document of an earlier run to set each figure against")
    arguments = parser.parse_args()
    rows = read_values(arguments.values)
    before = read_document(arguments.before) if arguments.before else None
    text = document(rows, shown_path(arguments.values), arguments.commit or commit_name(), arguments.run, limits(),
                    before)
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"figures table failed: {error}", file=sys.stderr)
        sys.exit(1)
