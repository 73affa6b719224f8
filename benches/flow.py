"""Flow bench: the stock ORFS flow on the logic, its clocks checked after synthesis, then each library corner alone in
OpenSTA on the routed design."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "pll_logic"
PLATFORM = "asap7"
DERATE = 0.05

# the kit's corner lists, one Liberty file for each cell family
FAMILIES = ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")
CORNERS = {"slow": "WC", "fast": "BC"}

# the libraries, netlist and constraints, as every OpenSTA run of the bench loads them
LOAD_SCRIPT = """\
foreach library {{{libraries}}} {{ read_liberty $library }}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
"""
STA_SCRIPT = LOAD_SCRIPT + """\
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_units
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 1
report_checks -path_delay min -group_path_count 3 -digits 1
"""

# The constraints as OpenSTA reads them on the synthesised netlist, before any layout: the reference clock must be
# the specification's 250 MHz reference, and fb must be timed at least as fast as the fastest feedback (7 GHz at the
# divider's input over N = 10). A constraint written in the wrong unit fails here, not after a whole flow.
CLOCK_SCRIPT = LOAD_SCRIPT + """\
report_units
report_clock_properties
"""
# With clocks that fail that check, place and route would be timed and repaired against the wrong clock, so the
# bench stops after synthesis. It then times the synthesised netlist against the constraints as written (ideal
# clocks, no wires, both library corners, the same derate) and gives that setup slack as the row's figure when it
# is negative: the design misses setup as constrained. A slack that is not negative gives no figure at all, since
# no layout was timed.
SYNTH_STA_SCRIPT = LOAD_SCRIPT + """\
set_timing_derate -early {early}
set_timing_derate -late {late}
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 1
"""
REF_PERIOD_NS = 4.0
FB_PERIOD_MAX_NS = 10 / 7.0
CLOCK_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+(-?\d\S*)\s+(-?\d\S*)\s*$")

UNITS = {"ps": 1e-3, "ns": 1.0}
UNIT_LINE = re.compile(r"^\s*time\s+1(\S+)\s*$", re.MULTILINE)
SLACK_LINE = re.compile(r"^worst slack\b.*$", re.MULTILINE)
SLACK_VALUE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
ANNOTATION_LINE = re.compile(r"^Found (\d+) unannotated drivers\.$", re.MULTILINE)
VIOLATIONS_LINE = re.compile(r"Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
STAGE_TIME = re.compile(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+) ", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# report reading

def time_scale(text):
    """Nanoseconds per unit of OpenSTA's reported time, from report_units."""
    units = UNIT_LINE.findall(text)
    if len(units) != 1:
        raise FlowError(f"expected one time unit in report_units, found {len(units)}")
    if units[0] not in UNITS:
        raise FlowError(f"unknown time unit 1{units[0]}")
    return UNITS[units[0]]


def corner_slacks(text, annotated=True):
    """Worst setup and hold slack (ns) of one corner's OpenSTA log; annotated: the log must show the SPEF read."""
    scale = time_scale(text)
    found = {}
    for line in SLACK_LINE.findall(text):
        match = SLACK_VALUE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found:
            raise FlowError(f"two {kind} slack lines")
        found[kind] = float(match.group(2)) * scale
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError("no " + " or ".join(sorted(missing)) + " slack in the report")
    if annotated and not ANNOTATION_LINE.search(text):
        raise FlowError("no parasitic annotation report, so the SPEF was not read")
    return found


def clock_periods(text):
    """{clock: period in ns} from an OpenSTA log with report_units and report_clock_properties."""
    scale = time_scale(text)
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"^Clock\s+Period\s+Waveform\s*$", line)]
    if len(heads) != 1:
        raise FlowError(f"expected one clock table in the report, found {len(heads)}")
    periods = {}
    for line in lines[heads[0] + 2:]:
        if not line.strip():
            break
        match = CLOCK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable clock line: {line.strip()!r}")
        if match.group(1) in periods:
            raise FlowError(f"clock {match.group(1)} listed twice")
        periods[match.group(1)] = float(match.group(2)) * scale
    if not periods:
        raise FlowError("the clock table lists no clock")
    return periods


def check_clocks(periods):
    """Raises FlowError unless ref_clk is the reference's period and fb is timed at least as fast as it runs."""
    missing = [name for name in ("ref_clk", "fb") if name not in periods]
    if missing:
        raise FlowError("the constraints define no clock " + ", ".join(missing))
    if abs(periods["ref_clk"] / REF_PERIOD_NS - 1) > 1e-6:
        raise FlowError(f"the constraints time ref_clk at {periods['ref_clk']:g} ns, not the 250 MHz reference's"
                        f" {REF_PERIOD_NS:g} ns")
    if not 0 < periods["fb"] <= FB_PERIOD_MAX_NS:
        raise FlowError(f"the constraints time fb at {periods['fb']:g} ns, slower than the fastest feedback"
                        f" ({FB_PERIOD_MAX_NS:.4f} ns)")


def worst_slacks(by_corner):
    """Worst setup and hold slack (ns) over the slow and fast corners, with the corner that sets each."""
    missing = [name for name in CORNERS if name not in by_corner]
    if missing:
        raise FlowError("no timing for corner " + ", ".join(missing))
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(CORNERS, key=lambda name: by_corner[name][kind])
        worst[kind] = (by_corner[corner][kind], corner)
    return worst


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count in the log, checked against its DRC report."""
    if not ROUTE_DONE.search(log_text):
        raise FlowError("the route log does not end in a completed detailed route")
    counts = VIOLATIONS_LINE.findall(log_text)
    if not counts:
        raise FlowError("the route log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable violation count {counts[-1]!r}")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != last:
        raise FlowError(f"the route log ends at {last} violations and the DRC report lists {listed}")
    return last


def read_route(work):
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    drc_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"no {path}")
    return route_violations(route_log.read_text(errors="replace"), drc_report.read_text(errors="replace"))


def stage_times(work):
    """(stage, wall s, CPU s) of every step of the flow, from the time line that ends each step's log."""
    # a step's log is named .tmp.log while the step runs
    logs = sorted(log for log in (work / "logs" / PLATFORM / DESIGN / "base").glob("[0-9]_*.log")
                  if not log.name.endswith(".tmp.log"))
    if not logs:
        raise FlowError(f"no step logs under {work}")
    times = []
    for log in logs:
        found = STAGE_TIME.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise FlowError(f"{log.name} has {len(found)} time lines, not one")
        elapsed, user, system = found[0]
        wall = 0.0
        for part in elapsed.split(":"):
            wall = 60 * wall + float(part)
        times.append((log.stem, wall, float(user) + float(system)))
    return times


# the flow and the timing

def kit_libraries(flow_home, work):
    """The kit's slow and fast Liberty lists, as the ASAP7 platform of the flow names them."""
    names = {name: f"{process}_NLDM_LIB_FILES" for name, process in CORNERS.items()}
    command = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{variable}" for variable in names.values()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if done.returncode != 0:
        raise FlowError(f"the flow's make gave no library lists: {done.stderr.strip()}")
    listed = dict(line.split(": ", 1) for line in done.stdout.splitlines() if ": " in line)
    libraries = {}
    for name, variable in names.items():
        files = [Path(path) for path in listed.get(variable, "").split()]
        if len(files) != len(FAMILIES) or not all(path.is_file() for path in files):
            raise FlowError(f"{variable} names {len(files)} files, not the {len(FAMILIES)} families of the kit")
        libraries[name] = files
    return libraries


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run_flow(work, log, target="finish"):
    """The flow's make target in work: synth, then finish from where synth left it."""
    need_tool("openroad")
    need_tool("yosys")
    with open(log, "w") as out:
        code = subprocess.call([str(FLOW_SCRIPT), str(work), target], stdout=out, stderr=subprocess.STDOUT,
                               cwd=ROOT)
    if code != 0:
        raise FlowError(f"the flow stopped at {target} with exit code {code} (see {log})")


def run_sta(script_text, folder, name):
    """Log of one OpenSTA run of script_text in folder."""
    script, log = folder / f"{name}.tcl", folder / f"{name}.log"
    script.write_text(script_text)
    with open(log, "w") as out:
        code = subprocess.call([need_tool("sta"), "-no_splash", "-exit", str(script)], stdout=out,
                               stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if code != 0:
        raise FlowError(f"OpenSTA ({name}) stopped with exit code {code} (see {log})")
    if re.search(r"^Error\b", text, re.MULTILINE):
        raise FlowError(f"OpenSTA ({name}) reported an error (see {log})")
    return text


SYNTH_FILES = {"v": "1_2_yosys.v", "sdc": "1_synth.sdc"}
FINAL_FILES = {key: f"6_final.{key}" for key in ("v", "sdc", "spef")}


def result_files(results, names):
    """{key: path} of the flow's result files named in names, each of which must exist."""
    files = {key: results / name for key, name in names.items()}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"no {path}")
    return files


def loaded(libraries, files, **more):
    """The fields of LOAD_SCRIPT (and any more that a script names) for these libraries and result files."""
    return dict(libraries=" ".join(str(path) for path in libraries), netlist=files["v"], design=DESIGN,
                sdc=files["sdc"], **more)


def synthesis_clocks(libraries, results, folder):
    """{clock: period in ns} of the constraints on the synthesised netlist."""
    files = result_files(results, SYNTH_FILES)
    return clock_periods(run_sta(CLOCK_SCRIPT.format(**loaded(libraries, files)), folder, "sta_clocks"))


def synthesis_setup(libraries, results, folder):
    """(worst setup slack in ns, its corner) of the synthesised netlist against its constraints as written."""
    files = result_files(results, SYNTH_FILES)
    by_corner = {name: corner_slacks(run_sta(SYNTH_STA_SCRIPT.format(**loaded(
        libraries[name], files, early=1 - DERATE, late=1 + DERATE)), folder, f"sta_synth_{name}"), annotated=False)
        for name in CORNERS}
    return worst_slacks(by_corner)["setup"]


def misconstrained_setup(wrong, slack, corner):
    """The setup figure of a design whose clocks failed check_clocks: its synthesised slack when negative."""
    if slack >= 0:
        raise FlowError(f"{wrong}; the synthesised netlist meets setup against them ({slack:+.4f} ns at {corner}),"
                        " and no layout was timed, so there is no setup figure")
    return slack


def run_corner(name, libraries, results, folder):
    files = result_files(results, FINAL_FILES)
    return corner_slacks(run_sta(STA_SCRIPT.format(**loaded(
        libraries, files, spef=files["spef"], early=1 - DERATE, late=1 + DERATE)), folder, f"sta_{name}"))


def flow_facts(work):
    """Cell count and areas from the flow's final metrics, for the log only."""
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json"
    try:
        values = json.loads(metrics.read_text())
        return (f"{values['finish__design__instance__count__stdcell']} standard cells"
                f" ({values['finish__design__instance__count__class:tap_cell']} taps),"
                f" {values['finish__design__instance__area__stdcell']:.1f} um2 of cells in a core of"
                f" {values['finish__design__core__area']:.1f} um2, die {values['finish__design__die__area']:.1f} um2")
    except (OSError, KeyError, ValueError) as error:
        return f"no cell count ({error})"


def bench_cpu():
    """CPU seconds of this process and every tool it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench failed: no run folder (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    began = time.monotonic()
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        folder.mkdir(parents=True, exist_ok=True)

        # a stale result must never be judged
        if work.exists():
            shutil.rmtree(work)
        run_flow(work, folder / "synth.log", "synth")
        libraries = kit_libraries(flow_home, work)
        periods = synthesis_clocks(libraries["slow"], results, folder)
        print("constraints on the synthesised netlist: " + ", ".join(f"{name} {value:g} ns" for name, value
                                                                     in periods.items()), file=sys.stderr)
        try:
            check_clocks(periods)
        except FlowError as wrong:
            slack, corner = synthesis_setup(libraries, results, folder)
            setup = misconstrained_setup(wrong, slack, corner)
            print(f"{wrong}: the flow stops after synthesis, and setup_slack_ns is the synthesised netlist's worst"
                  f" setup slack against the constraints as written ({corner} corner, ideal clocks, no wires,"
                  f" {DERATE:.0%} derate); no hold, route or layout figure is given", file=sys.stderr)
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"bench_cpu_s = {bench_cpu():.1f}")
            return 0
        run_flow(work, folder / "flow.log")
        flow_seconds = time.monotonic() - began

        by_corner = {name: run_corner(name, libraries[name], results, folder) for name in CORNERS}
        worst = worst_slacks(by_corner)

        violations = read_route(work)
        stages = stage_times(work)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    cpu = bench_cpu()
    for stage, wall, stage_cpu in stages:
        print(f"step {stage:24s} {wall:7.1f} s {stage_cpu:7.1f} CPU s", file=sys.stderr)
    print(f"steps {sum(s[1] for s in stages):.0f} s, {sum(s[2] for s in stages):.0f} CPU s", file=sys.stderr)
    for name, slacks in by_corner.items():
        print(f"{name}: setup {slacks['setup']:+.4f} ns, hold {slacks['hold']:+.4f} ns", file=sys.stderr)
    print(f"{flow_facts(work)}; flow {flow_seconds:.0f} s, {cpu:.0f} CPU s in all", file=sys.stderr)
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"bench_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
