"""The ring's frequency drift over temperature and supply, every band, at two control voltages and one corner,
as the model's drift ratios."""
import concurrent.futures
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlists  # noqa: E402
import spicerun  # noqa: E402
import vco_seeds  # noqa: E402
import vco_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPS_C = (-40.0, 25.0, 125.0)
SUPPLIES_V = (0.665, 0.7, 0.735)
# the vwin thresholds, held in volts at the corner's VDD while the supply moves
VCTRL_RATIOS = (0.275, 0.725)
BANDS = vco_sweep.BANDS

# stepped run: bands from 15 down, each read over two cycles so that the prescaler's two cycle loads average out
START_SETTLE = 2
BAND_SETTLE = 1
AVERAGE_CYCLES = 2
SPARE_CYCLES = 1
STEPS_PER_CYCLE = 50
BAND_GROUPS = ((0, 5), (6, 10), (11, 15))

# Windows are sized from the corner's low estimate (vco_seeds.expected_hz) with this margin, which holds a part
# 8% slower at -40 C or at 0.665 V than at the corner's own point. A run with a band past its window is repeated
# once with every window doubled. The corner's own point runs first, and the other points size their windows from
# its frequencies instead, with KNOWN_MARGIN to hold a part 15% slower (ss at -40 C came out 11.5% slower than at
# 125 C).
MARGIN = 0.8
KNOWN_MARGIN = 0.85
FAST_OVER_EXPECTED = 1.3

JOBS = 2


# points

def conditions(temp, vdd):
    """(temp C, supply V) of every run: the temperatures at the corner's VDD, then the supplies at its temperature,
    the corner's own point once."""
    temp, vdd = _checked(temp, "corner temperature"), _checked(vdd, "corner VDD")
    if not any(math.isclose(temp, value, abs_tol=1e-9) for value in TEMPS_C):
        raise MeasureError(f"the corner's {temp} C is not one of the drift temperatures {TEMPS_C}")
    if not any(math.isclose(vdd, value, abs_tol=1e-9) for value in SUPPLIES_V):
        raise MeasureError(f"the corner's {vdd} V is not one of the drift supplies {SUPPLIES_V}")
    points = [(value, vdd) for value in TEMPS_C]
    points += [(temp, value) for value in SUPPLIES_V if not math.isclose(value, vdd, abs_tol=1e-9)]
    return points


def header_at(text, temp):
    """The corner's header with its .temp line set to temp. The header must hold exactly one .temp line."""
    pattern = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the corner's header holds {len(found)} .temp lines, not one")
    return pattern.sub(f".temp {temp:g}", text)


# one run

def plan(bands, supply, vctrl, corner, stretch=1.0, known=None, start_settle=START_SETTLE):
    """(band, settle cycles, window s) from the highest band down, sized from the corner's estimate or from known
    frequencies ({band: Hz} at the corner's own point)."""
    result = []
    for index, band in enumerate(sorted(bands, reverse=True)):
        settle = start_settle if index == 0 else BAND_SETTLE
        if known is None:
            slow = MARGIN * vco_seeds.expected_hz(band, vctrl, supply, corner)
        else:
            slow = KNOWN_MARGIN * _checked(known.get(band), f"known frequency of band {band}", positive=True)
        result.append((band, settle, stretch * (settle + AVERAGE_CYCLES + SPARE_CYCLES) / slow))
    return result


def max_step_ps(bands, supply, vctrl, corner):
    """STEPS_PER_CYCLE of the fastest period the run can meet, within vco_seeds' step limits, in 0.1 ps."""
    fastest = FAST_OVER_EXPECTED * max(vco_seeds.expected_hz(band, vctrl, supply, corner) for band in bands)
    step = math.floor(1e12 / fastest / STEPS_PER_CYCLE * 10) / 10
    return min(max(step, vco_seeds.MIN_STEP_PS), vco_seeds.MAX_STEP_PS)


def deck(env, header, schedule, supply, vctrl, max_step, latch=False, guess=None, direct=False, layout=None):
    """One stepped run through schedule at supply, with vctrl held. The load cells share the ring's supply, as in
    the loop, so that the supply moves the whole tile."""
    first = schedule[0][0]
    if first and layout is None:
        raise ValueError(f"a run that begins in band {first} needs the elements' plates")
    plates = vco_seeds.plate_levels(first, layout, supply) if first else {}
    half = supply / 2
    starts = [sum(point[2] for point in schedule[:index]) for index in range(len(schedule))]
    stop = starts[-1] + schedule[-1][2]

    lines = [f"* vco drift, {len(schedule)} bands at {supply:g} V",
             f".include {header}",
             f".include {env['netlist']}",
             f".include {ROOT / 'spice' / 'clock_stub.sp'}",
             vco_sweep.options(direct),
             vco_seeds.step_options(max_step),
             "",
             f"Vdd vdd 0 {supply}",
             "Vss vss 0 0",
             f"Vctl vctrl 0 {vctrl:.6f}"]
    for line in range(vco_sweep.LINES - 1, -1, -1):
        levels = [vco_sweep.band_levels(point[0], supply)[line] for point in schedule]
        lines.append(f"Vband{line} band{line} 0 {vco_seeds.pwl(levels, starts)}")

    lines += ["",
              "Xvco vctrl " + " ".join(f"band{k}" for k in range(vco_sweep.LINES - 1, -1, -1)) + " osc vdd vss vco",
              "Xprescaler osc 0 pout vdd 0 prescaler",
              "Cpout pout 0 {cwire}",
              "Xoutbuf osc vdd clk_out vdd 0 outbuf",
              "Xstub clk_out vdd 0 clock_stub",
              "Cosc osc 0 {10*cwire}",
              "",
              f".ic v(xvco.ring0)=0 v(xvco.ring1)={supply} v(xvco.ring2)=0"
              + "".join(f" v(xvco.{plate})={volts:.4f}" for plate, volts in plates.items())
              + (" v(xoutbuf.mb)=0" if latch else ""),
              ".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in guess.items()) if guess else "",
              ".save v(osc)",
              "",
              ".control",
              f"tran {max_step} {stop:.6e} 0 {max_step}"]

    # times from each band's own start, so that late bands keep their digits
    for index, (start, (band, settle, _)) in enumerate(zip(starts, schedule)):
        lines += [f"meas tran tf{index} when v(osc)={half} rise={settle + 1} td={start + vco_seeds.EDGE_S:.6e}",
                  f"meas tran tl{index} when v(osc)={half} rise={settle + 1 + AVERAGE_CYCLES}"
                  f" td={start + vco_seeds.EDGE_S:.6e}",
                  f"let wait{index} = tf{index} - {start:.9e}",
                  f"let span{index} = tl{index} - tf{index}",
                  f'echo "drift {band} $&wait{index} $&span{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


RESULT = re.compile(r"^drift\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def parse(text, schedule):
    """{band: (wait s, span s)} from a run's log: every band of the schedule exactly once, and nothing else."""
    found = {}
    for match in RESULT.finditer(text):
        try:
            band, wait, span = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasureError(f"unreadable result line {match.group(0)!r}") from None
        if band in found:
            raise MeasureError(f"band {band} reported twice")
        found[band] = (wait, span)
    wanted = [point[0] for point in schedule]
    missing = [band for band in wanted if band not in found]
    if missing:
        raise MeasureError(f"no result for bands {missing}")
    extra = sorted(band for band in found if band not in wanted)
    if extra:
        raise MeasureError(f"results for bands not run: {extra}")
    return found


def frequencies(found, schedule):
    """{band: Hz} over AVERAGE_CYCLES, or None when a band's cycles ran past its window or came before its
    settling cycles (less one, which the band step may cut short)."""
    result = {}
    for band, settle, window in schedule:
        wait, span = found[band]
        if not all(math.isfinite(value) for value in (wait, span)) or not (wait > 0 and span > 0):
            return None
        if wait + span >= window or wait < (settle - 1) * span / AVERAGE_CYCLES:
            return None
        result[band] = AVERAGE_CYCLES / span
    return result


def run_point(env, temp, supply, vctrl, folder, layout, groups=BAND_GROUPS, known=None, start_settle=START_SETTLE):
    """({band: Hz} at one temperature and supply, CPU s): one stepped run for each band group (first, last),
    through the vco sweep's ladder of starts, with windows from known ({band: Hz}) when it is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(Path(env["header"]).read_text(), temp))
    result, cpu, memo = {}, 0.0, {"start": 0}
    for index, (first, last) in enumerate(groups):
        bands = list(range(first, last + 1))
        steps = vco_seeds.steps_for(max_step_ps(bands, supply, vctrl, env["corner"]))
        name = f"drift_{index}"
        for stretch in (1.0, 2.0):
            schedule = plan(bands, supply, vctrl, env["corner"], stretch, known, start_settle)
            text, seconds = vco_sweep.run_starts(
                lambda max_step, latch, guess, direct: deck(env, header, schedule, supply, vctrl, max_step, latch,
                                                            guess, direct, layout),
                folder, name, None, steps, memo)
            cpu += seconds
            measured = frequencies(parse(text, schedule), schedule)
            if measured is not None:
                break
            print(f"{folder.name}/{name}: a band ran past its window, rerun with every window doubled",
                  file=sys.stderr)
        else:
            raise MeasureError(f"{folder}/{name}: a band still ran past its doubled window")
        result.update(measured)
    return result, cpu


# ratios

def control_voltages(vdd):
    """The drift's control voltages in volts at the corner's VDD, to 1 uV."""
    return [round(ratio * _checked(vdd, "corner VDD", positive=True), 6) for ratio in VCTRL_RATIOS]


def ratios(tables, temp, vdd):
    """The model's drift parameters from one table per control voltage, each {(temp C, supply V): [Hz of band
    0..15]}: each band's frequency at every drift temperature (at vdd) and every drift supply (at temp) over its
    frequency at (temp, vdd) and the same control voltage."""
    if not isinstance(tables, (list, tuple)) or len(tables) != len(VCTRL_RATIOS):
        raise MeasureError(f"the drift needs one table for each of the control voltages {VCTRL_RATIOS}")

    def row(table, key):
        for point, values in table.items():
            if math.isclose(point[0], key[0], abs_tol=1e-9) and math.isclose(point[1], key[1], abs_tol=1e-9):
                if len(values) != BANDS:
                    raise MeasureError(f"{len(values)} bands at {point}, not {BANDS}")
                return [_checked(value, f"frequency at {point}", positive=True) for value in values]
        raise MeasureError(f"no frequencies at {key[0]:g} C and {key[1]:g} V")

    by_temp, by_supply = [], []
    for table in tables:
        own = row(table, (temp, vdd))
        by_temp.append([[value / mine for value, mine in zip(row(table, (point, vdd)), own)] for point in TEMPS_C])
        by_supply.append([[value / mine for value, mine in zip(row(table, (temp, point)), own)]
                          for point in SUPPLIES_V])
    controls = range(len(VCTRL_RATIOS))
    return {"temps_c": list(TEMPS_C), "supplies_v": list(SUPPLIES_V), "vctrl_ratios": list(VCTRL_RATIOS),
            "temp_ratio": [[[by_temp[control][index][band] for index in range(len(TEMPS_C))] for control in controls]
                           for band in range(BANDS)],
            "supply_ratio": [[[by_supply[control][index][band] for index in range(len(SUPPLIES_V))]
                              for control in controls] for band in range(BANDS)]}


def at_control(rows, ratios_of_vdd, vctrl, vdd):
    """One ratio row at vctrl (V), linear between the rows measured at ratios_of_vdd x vdd and held beyond, as the
    model applies them."""
    if not isinstance(rows, list) or not all(isinstance(row, list) for row in rows):
        raise MeasureError(f"the drift ratios need one row for each control voltage, not {rows!r}")
    rows = [[_checked(value, "drift ratio", positive=True) for value in row] for row in rows]
    points = [_checked(ratio, "control ratio", positive=True) * _checked(vdd, "corner VDD", positive=True)
              for ratio in ratios_of_vdd]
    if len(rows) != len(points) or len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise MeasureError("the drift ratios need an ascending list of two or more control voltages, a row each")
    if len({len(row) for row in rows}) != 1:
        raise MeasureError("the drift rows at the control voltages differ in length")
    vctrl = _checked(vctrl, "control voltage")
    if vctrl <= points[0]:
        return rows[0]
    if vctrl >= points[-1]:
        return rows[-1]
    upper = next(index for index, point in enumerate(points) if point >= vctrl)
    share = (vctrl - points[upper - 1]) / (points[upper] - points[upper - 1])
    return [low + share * (high - low) for low, high in zip(rows[upper - 1], rows[upper])]


def supply_gain(drift, freq_hz, band, vdd, vctrl):
    """df/dVDD in Hz/V of band at the corner's supply and vctrl (V), from the supply ratios interpolated to vctrl
    and scaled to freq_hz (the band's frequency there at the corner's own point): across both neighbours at an
    inner supply, and over the one segment at either end."""
    supplies = [_checked(value, "drift supply", positive=True) for value in drift["supplies_v"]]
    row = at_control(drift["supply_ratio"][band], drift["vctrl_ratios"], vctrl, vdd)
    if len(row) != len(supplies) or len(supplies) < 2 or any(b <= a for a, b in zip(supplies, supplies[1:])):
        raise MeasureError("the supply ratios need an ascending supply list of two or more and one ratio each")
    index = [position for position, value in enumerate(supplies) if math.isclose(value, vdd, abs_tol=1e-9)]
    if not index:
        raise MeasureError(f"{vdd} V is not one of the drift supplies {supplies}")
    low, high = max(index[0] - 1, 0), min(index[0] + 1, len(supplies) - 1)
    return _checked(freq_hz, "frequency", positive=True) * (row[high] - row[low]) / (supplies[high] - supplies[low])


# one corner

def measure(env, folder, jobs=JOBS):
    """(the drift parameters, CPU s) of the ring at the corner of env (blocks.corner_environment): every band at
    each of VCTRL_RATIOS x the corner's VDD, on the merged netlist of the nominal part, with the loop's own load."""
    tables, cpu = measure_tables(env, folder, jobs)
    return ratios(tables, env["temp"], env["vdd"]), cpu


def measure_tables(env, folder, jobs=JOBS):
    """([{(temp C, supply V): [Hz of band 0..15]} for each control voltage], CPU s) at every drift point of the
    corner."""
    folder = Path(folder)
    env = netlists.nominal(env, folder)
    try:
        layout = vco_seeds.elements(Path(env["netlist"]).read_text())
    except OSError as error:
        raise spicerun.SimulationError(f"cannot read {env['netlist']}: {error}")
    points = conditions(env["temp"], env["vdd"])
    own = next(point for point in points if math.isclose(point[0], env["temp"], abs_tol=1e-9)
               and math.isclose(point[1], env["vdd"], abs_tol=1e-9))
    controls = control_voltages(env["vdd"])
    tables, cpu = {vctrl: {} for vctrl in controls}, 0.0

    def folder_of(vctrl, point):
        return folder / f"c{vctrl:g}_t{point[0]:g}_v{point[1]:g}"

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        first = {vctrl: pool.submit(run_point, env, *own, vctrl, folder_of(vctrl, own), layout) for vctrl in controls}
        known = {}
        for vctrl, job in first.items():
            known[vctrl], seconds = job.result()
            cpu += seconds
        rest = {(vctrl, point): pool.submit(run_point, env, *point, vctrl, folder_of(vctrl, point), layout,
                                            BAND_GROUPS, known[vctrl])
                for vctrl in controls for point in points if point != own}
        for (vctrl, point), job in rest.items():
            by_band, seconds = job.result()
            tables[vctrl][point] = by_band
            cpu += seconds
    for vctrl in controls:
        tables[vctrl][own] = known[vctrl]
        tables[vctrl] = {point: [tables[vctrl][point][band] for band in range(BANDS)] for point in points}
    return list(tables.values()), cpu


def _checked(value, what, positive=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{what} is {value}")
    return value


def main():
    """Run at one corner outside signoff: drift.py CORNER writes build/run/drift/CORNER/drift.json."""
    import os
    import run_local

    if len(sys.argv) != 2:
        raise SystemExit("usage: drift.py CORNER")
    corner = sys.argv[1]
    folder = ROOT / "build" / "run" / "drift" / corner
    os.environ.update(run_local.prepare(folder, corner, run_local.corner(corner)))
    import blocks

    env = blocks.corner_environment()
    tables, cpu = measure_tables(env, folder)
    drift = ratios(tables, env["temp"], env["vdd"])
    controls = control_voltages(env["vdd"])
    result = {"generated_by": f"scripts/drift.py {corner} (schematic)", "corner": corner, "vdd": env["vdd"],
              "temp": env["temp"], "vctrl_v": controls, "cpu_s": round(cpu, 1), "drift": drift,
              "freq_hz": {f"{vctrl:g} V control, {temp:g} C, {supply:g} V": values
                          for vctrl, table in zip(controls, tables) for (temp, supply), values in table.items()}}
    (folder / "drift.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"{corner}: {cpu:.1f} CPU s")
    for control, (vctrl, table) in enumerate(zip(controls, tables)):
        own = table[(env["temp"], env["vdd"])]
        print(f"vctrl {vctrl:g} V\nband  GHz   " + "  ".join(f"{value:g}C" for value in TEMPS_C) + "   "
              + "  ".join(f"{value:g}V" for value in SUPPLIES_V) + "   GHz/V")
        for band in range(BANDS):
            gain = supply_gain(drift, own[band], band, env["vdd"], vctrl)
            print(f"{band:4d} {own[band] / 1e9:6.3f} "
                  + " ".join(f"{value:.4f}" for value in drift["temp_ratio"][band][control]) + "  "
                  + " ".join(f"{value:.4f}" for value in drift["supply_ratio"][band][control]) + f"  {gain / 1e9:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, OSError) as error:
        print(f"drift failed: {error}", file=sys.stderr)
        sys.exit(1)
