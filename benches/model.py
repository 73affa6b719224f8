"""Model bench: measure every block at the corner, then run the loop model on those parameters."""
import argparse
import concurrent.futures
import functools
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.append(str(ROOT / "benches"))
sys.path.append(str(ROOT))

import measure  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402


def say(text):
    print(text, file=sys.stderr, flush=True)


def parameters(arguments):
    """The corner's block parameters, run folder, seeded pump tables and corner environment: measured on
    transistors, or read from --params while designing, without seeds or environment."""
    if arguments.params:
        say(f"parameters from {arguments.params} (no block measurement, so no mismatch seeds)")
        say("no vwin_offset_mv: the seeded comparators need the corner's netlists, which --params does not give")
        return (model.load_params(arguments.params), Path(arguments.folder or ROOT / "build" / "run" / "model_bench"),
                None, None)
    import blocks
    import netlists
    import startup
    env = blocks.corner_environment()
    folder = env["dir"]
    env = netlists.nominal(env, folder)

    # the start-up run, the seeded pumps and the seeded window comparators beside the block measurements, one more
    # ngspice process
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        started = pool.submit(startup.measure, env, folder / "startup")
        seeded = pool.submit(seeded_pumps, env, folder / "seeds")
        windows = pool.submit(seeded_windows, env, folder / "vwin_seeds")
        params = blocks.measure_all(env, folder)
        rise = started.result()
        tables = seeded.result()
        offsets = windows.result()
    say(f"parameters measured at {env['corner']} and written to {folder / 'params.json'}")
    say(f"start-up run {rise['cpu_s']:.1f} CPU s, seeded pumps {sum(table['cpu_s'] for table in tables.values()):.1f}"
        f" CPU s over {len(tables)} seeds")
    block_figures(params, rise)
    window_figures(offsets)
    return model.check_params(params), folder, tables, env


def seeded_pumps(env, folder):
    """{seed: code table} of the pump on every fixed mismatch seed, at VDD/2."""
    import mismatch
    import netlists
    import pump_seeds
    tables = {}
    for seed in mismatch.SEEDS:
        seed_folder = Path(folder) / f"seed{seed:02d}"
        netlist = netlists.seed_netlist(env, seed, seed_folder)
        tables[seed] = pump_seeds.code_currents(env, netlist, seed_folder)
    return tables


def seeded_windows(env, folder, measure_seed=None):
    """{seed: vwin.seed_offset row} of the window comparators on every fixed mismatch seed, one run at a time. By
    default each seed's operating point starts from the nominal part's, found by one more search first."""
    import mismatch
    import vwin
    if measure_seed is None:
        reference = vwin.search_guess(env, Path(folder) / "nominal")
        say(f"vwin search on the nominal part: hi {reference['offsets_mv']['hi']:+.2f} mV, lo"
            f" {reference['offsets_mv']['lo']:+.2f} mV, {reference['cpu_s']:.1f} CPU s")
        measure_seed = functools.partial(vwin.seed_offset, guess=reference["guess"])
    return {seed: measure_seed(env, seed, folder) for seed in mismatch.SEEDS}


def worst_window_offset(rows):
    """Largest abs(offset) in mV over the seeds and both sides."""
    if not rows:
        raise measure.MeasureError("no seeded window offsets")
    worst = 0.0
    for seed, row in rows.items():
        for side in ("hi_mv", "lo_mv"):
            value = row.get(side) if isinstance(row, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise measure.MeasureError(f"seed {seed}: vwin {side} offset is {value!r}")
            worst = max(worst, abs(value))
    return worst


def window_figures(rows):
    worst = worst_window_offset(rows)
    say("vwin_offset_mv: worst abs(trip - design threshold) of the window comparators over the fixed mismatch seeds"
        " (10 mV sigma threshold offset on every device) and both sides")
    for seed, row in rows.items():
        retried = "".join(f"; {failure}" for failure in row.get("failed_starts", []))
        say(f"  seed {seed}: hi {row['hi_mv']:+.2f} mV, lo {row['lo_mv']:+.2f} mV, CPU {row['cpu_s']:.1f} s{retried}")
    say(f"  seeded window comparators {sum(row['cpu_s'] for row in rows.values()):.1f} CPU s over {len(rows)} seeds")
    print(f"vwin_offset_mv = {worst:.3f}")


def jitter_budget(env, params, starts, folder):
    """The jitter budget at the cold start of N = 20: its band, trim and lock vctrl."""
    from noise import budget
    chosen = [start for start in starts if start["n"] == budget.N_BUDGET]
    if not chosen or not chosen[0]["locked"]:
        raise budget.NoiseError(f"the jitter budget needs the cold start at N = {budget.N_BUDGET}, which never"
                                " locked")
    return budget.run(env, params, chosen[0], folder)


def jitter_figures(result):
    from noise import budget
    start, loop = result["start"], result["loop"]
    say(f"jitter_ps: model estimate of the rms jitter from 1 to 125 MHz at {result['output_hz'] / 1e9:.2f} GHz,"
        " from .noise of the pump, filter resistor, reference buffer, detector and divider output and the ring's"
        f" impulse sensitivity, at N = {loop.n} (band {start['band']}, trim {start['trim']}, lock vctrl"
        f" {start['lock_vctrl']:.4f} V, unity gain at {result['crossover_hz'] / 1e6:.2f} MHz)")
    for line in budget.summary_lines(result):
        say(line)
    cpu = result["cpu_s"]
    say(f"  ngspice CPU {cpu['loop_side']:.0f} s for the loop side and {cpu['ring']:.0f} s for the ring")
    print(f"jitter_ps = {result['total_ps']:.4f}")


def block_figures(params, rise):
    """Figures of the block runs that the model's own rows do not show."""
    import blocks
    divider = params["divider"]
    wrong = blocks.miscounts(divider["tested_hz"], divider["counts"])
    for divide, frequency, count in wrong:
        say(f"  transistor divider: N {divide} at {frequency / 1e9:g} GHz counted {count}")
    change = params["code_change"]
    say("block runs on transistors: divide_errors (every N from 10 to 20 at each tested input), divider_fmax_ghz,"
        " code_change_errors (codes 15 to 16 and 16 to 15 at the logic's launch time), startup_ok and"
        " startup_rise_ns (from vctrl = 0 with cp_en high)")
    print(f"divide_errors = {len(wrong)}")
    print(f"divider_fmax_ghz = {divider['fmax_hz'] / 1e9:.3f}")
    print(f"code_change_errors = {change['errors']}")
    print(f"startup_ok = {rise['startup_ok']}")
    if math.isfinite(rise["startup_rise_ns"]):
        print(f"startup_rise_ns = {rise['startup_rise_ns']:.2f}")
    else:
        say("  start-up: vctrl never reached 2/7 VDD in the run")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to use instead of measuring the blocks")
    parser.add_argument("--folder", help="run folder with --params")
    arguments = parser.parse_args()
    params, folder, tables, env = parameters(arguments)
    noise_folder = Path(folder) / "noise"
    folder = Path(folder) / "model"
    model.check_binary()

    # The settling run's two cases. Their figures are informative here (the loop bench compares them with
    # transistors), so a case that gives no settling figure, as with a divider that ignores the N step, is
    # reported and the rows below still run.
    chosen, settle = {}, None
    try:
        chosen, settle = model.preset_case(params, folder / "preset")
    except measure.MeasureError as error:
        say(f"model preset run gave no settling figures: {error}")
    else:
        say(f"model preset run (band {chosen['band']}, code {chosen['code']}, vctrl {chosen['vctrl']:.4f} V, as"
            " the transistor settling run): model_static_phase_ps, model_settle_phase_ns, model_settle_freq_ns")
        print(f"model_static_phase_ps = {settle['static_phase_ps']:.3f}")
        print(f"model_settle_phase_ns = {settle['settle_phase_ns']:.2f}")
        print(f"model_settle_freq_ns = {settle['settle_freq_ns']:.2f}")

    # cold start at every N, bandwidth at the logic's band and trim
    starts = model.cold_starts(params, folder)
    say("model cold start at each N from 10 to 20 (logic RTL in the loop): band, trim_code, cold_start_us;"
        " bw_mhz and pm_deg from the open loop at that band, trim and the model's lock vctrl")
    failed = []
    for start in starts:
        if not start["locked"]:
            failed.append(f"N {start['n']} never locked (status {start['status']})")
            continue
        print(f"band = {start['band']}")
        print(f"trim_code = {start['trim']}")
        print(f"cold_start_us = {start['lock_time_s'] * 1e6:.3f}")
        print(f"bw_mhz = {start['fc_hz'] / 1e6:.3f}")
        print(f"pm_deg = {start['pm_deg']:.2f}")
        say(f"  N {start['n']}: lock vctrl {start['lock_vctrl']:.4f} V, band {start['band']}, trim"
            f" {start['trim']}, {start['fc_hz'] / 1e6:.2f} MHz, {start['pm_deg']:.1f} deg")

    # The jitter budget needs the N = 20 start and then runs one ngspice process at a time beside the relock cases.
    jitter_pool = concurrent.futures.ThreadPoolExecutor(1)
    jitter = None
    if env is None:
        say("no jitter_ps: the jitter budget needs the corner's header and netlists, which --params does not give")
    else:
        jitter = jitter_pool.submit(jitter_budget, env, params, starts, noise_folder)

    # the same band, trim and lock voltage with each seed's pump
    if tables is not None:
        say("bw_mhz and pm_deg again for each fixed mismatch seed (10 mV sigma threshold offset on every device of"
            " the pump and its bias, pump currents measured on transistors at VDD/2), at each N's band, trim and"
            " lock vctrl")
        for seed, table in tables.items():
            loops = model.seeded_loops(params, starts, table)
            for n, fc, pm in loops:
                print(f"bw_mhz = {fc / 1e6:.3f}")
                print(f"pm_deg = {pm:.2f}")
            low, high = min(loops, key=lambda item: item[1]), max(loops, key=lambda item: item[1])
            code16 = 0.5 * (table[16][0] + table[16][1])
            say(f"  seed {seed}: code 16 {code16 * 1e6:.1f} uA (up/down {table[16][0] / table[16][1] - 1:+.3f}),"
                f" {low[1] / 1e6:.2f} MHz at N {low[0]} to {high[1] / 1e6:.2f} MHz at N {high[0]},"
                f" margin {min(pm for _, _, pm in loops):.1f} deg or more")

    # A lock off target means the divider counted wrong on transistors, which no other figure of a cold start shows.
    off_target = sum(max(start["off_target_locks"], 0) for start in starts)
    below = sum(max(start["compliance_violations"], 0) for start in starts)
    if any(start["off_target_locks"] < 0 or start["compliance_violations"] < 0 for start in starts):
        failed.append("a cold start's trace has no violation counts")
    say("model cold starts: off_target_locks (locked while the VCO was over 0.4% from N x 250 MHz),"
        " pump_below_compliance (pump enabled with vctrl under 2/7 VDD), summed over N = 10 to 20")
    print(f"off_target_locks = {off_target}")
    print(f"pump_below_compliance = {below}")

    # N changes from a cold calibration
    cases = model.relock_cases(params, folder, starts)
    say("model relock cases: relock_ns for every N change inside the calibrated band (the logic's fast path),"
        " from the register write to 0.1% of N_new x 250 MHz")
    for case in cases:
        if not case["calibrated_locked"]:
            failed.append(f"calibration at N {case['n_cal']} never locked")
        elif not case["fast"]:
            failed.append(f"{case['n_cal']} -> {case['n_new']} lies inside the band by the gain counts, but the"
                          " logic reran the search")
        elif not case["settled"]:
            print(f"relock_ns = {case['relock_ns']:.2f}")
            say(f"  {case['n_cal']} -> {case['n_new']}: not within 0.1% for the last cycles of the"
                f" {case['relock_ns']:.0f} ns window (vctrl {case['lock_vctrl']:.3f} V at the end), so relock_ns"
                " is the whole window and no bandwidth is printed for it")
        else:
            print(f"relock_ns = {case['relock_ns']:.2f}")
            print(f"bw_mhz = {case['fc_hz'] / 1e6:.3f}")
            print(f"pm_deg = {case['pm_deg']:.2f}")
            say(f"  {case['n_cal']} -> {case['n_new']}: {case['relock_ns']:.1f} ns, trim {case['trim']},"
                f" {case['fc_hz'] / 1e6:.2f} MHz, {case['pm_deg']:.1f} deg after the change")
    say(f"  {sum(1 for c in cases if c.get('fast'))} N changes took the fast path; bw_mhz and pm_deg are printed"
        " for each one that relocked, with the rescaled trim and the new lock voltage")

    stored, drifts = model.continuous_lock(params, folder, starts)
    failed += continuous_lock_figures(params, starts, cases, stored, drifts)

    if jitter is not None:
        try:
            jitter_figures(jitter.result())
        except (RuntimeError, ValueError, ArithmeticError, OSError, KeyError) as error:
            failed.append(f"jitter budget failed: {error}")
    jitter_pool.shutdown()
    runs = [chosen.get("cpu_s", 0.0)] + [start["cpu_s"] for start in starts]
    runs += [case["cpu_s"] for case in cases] + [stored["cpu_s"]] + [case["cpu_s"] for case in drifts]
    say(f"model runs {sum(runs):.1f} CPU s over {len(runs)} runs, of which {stored['cpu_s']:.1f} s for the stored"
        f" retunes and {sum(case['cpu_s'] for case in drifts):.1f} s for the drift cases of the design review")
    print(f"bench_cpu_s = {bench_cpu():.1f}")
    if failed:
        raise model.ModelError("; ".join(sorted(set(failed))))


PATHS = {"stored": "stored entry", "fast": "fast path", "search": "a search ran", "none": "no path bit seen"}


def continuous_lock_figures(params, starts, cases, stored, drifts):
    """Prints drift_lock_losses, the tracking figures, retune_stored_ns and oe_error_pct; returns the failures."""
    failed = []
    corner_c, corner_v = model.corner(params)
    far = model.far_temperature(corner_c)

    # temperature ramps and supply steps after every cold start
    say(f"drift_lock_losses: model cold starts at N 10 to 20 carried on through a temperature ramp from {corner_c:g}"
        f" to {far:g} C and back ({model.TEMP_RAMP * 1e6:g} us each way) and supply steps to 0.735, 0.665, 0.735"
        f" and {corner_v:g} V ({model.SUPPLY_RAMP * 1e6:g} us ramps): cases in which, after the first lock,"
        " lost_lock or range_lost was set, a search ran or locked fell")
    lossy = [start for start in starts if start["drift"]["losses"]]
    for start in lossy:
        say(f"  N {start['n']}: " + "; ".join(start["drift"]["losses"]))
    print(f"drift_lock_losses = {len(lossy)}")

    steps = [step for start in starts for step in start["drift"]["steps"]]
    say("drift_tracking_steps and tracking_gap_ns: model band steps of tracking over those cases, and the longest"
        " time oe was low around one")
    for start in starts:
        if start["drift"]["steps"]:
            say(f"  N {start['n']}: {len(start['drift']['steps'])} steps, band {start['band']} at lock,"
                f" {start['drift']['end_band']} at the end")
    print(f"drift_tracking_steps = {len(steps)}")
    if steps:
        print(f"tracking_gap_ns = {max(gap for _, _, gap in steps) * 1e9:.1f}")
    else:
        say("  no tracking step, so no tracking_gap_ns")

    # drift cases of the design review
    say("model drift cases of the design review (their frequency error counts in oe_error_pct): N 16 drifted after"
        " lock, and a drift that needs a band past an end")
    for case in drifts:
        gaps = [gap for _, _, gap in case["steps"]]
        text = f"  drift {case['fraction'] * 100:+.1f}% at N {case['n']}: {len(gaps)} tracking steps"
        if gaps:
            text += f" (oe low {max(gaps) * 1e9:.0f} ns at most)"
        if case is drifts[-1] and case["range"] is None:
            say(text + ", range_lost never set: " + ("; ".join(case["losses"]) or "no loss"))
        elif case["range"] is None:
            say(text + ", " + ("; ".join(case["losses"]) or "no loss"))
        else:
            found = case["range"]
            say(text + f", range_lost at {found['at'] * 1e6:.2f} us, locked fell {found['locked_cycles']:.1f}"
                f" and oe {found['oe_cycles']:.1f} cycles after {found['vwin']} rose at the band end")

    # stored retunes
    say("retune_stored_ns: model retunes to a calibrated N whose stored band differs from the band in use, from the"
        " register write to 0.1% of N x 250 MHz (the relock measure), after every N was calibrated cold once;"
        f" the last two retunes follow a temperature ramp across {model.TEMP_RANGE[0]:g} to"
        f" {model.TEMP_RANGE[1]:g} C")
    for retune in stored["retunes"]:
        flag = "" if retune["settled"] else ", not within 0.1% at the end of the window"
        say(f"  {retune['n_from']:2d} -> {retune['n_to']:2d}: band {retune['band_from']} to {retune['band_to']},"
            f" {PATHS[retune['path']]}, {retune['ns']:.0f} ns{flag}")
        if retune["other_band"]:
            print(f"retune_stored_ns = {retune['ns']:.2f}")
    if not any(retune["other_band"] for retune in stored["retunes"]):
        failed.append("no stored retune crossed a band")

    # frequency error while oe is high
    worst = [(case["oe_error"], f"cold start and drift at N {case['n']}") for case in starts]
    worst += [(case["oe_error"], f"relock {case['n_cal']} -> {case['n_new']}") for case in cases]
    worst += [(stored["oe_error"], "stored retunes")]
    worst += [(case["oe_error"], f"drift {case['fraction'] * 100:+.1f}% at N {case['n']}") for case in drifts]
    worst = [(found, name) for found, name in worst if found is not None]
    if not worst:
        failed.append("oe was never high in any model case")
        return failed
    (error, at, frequency, target), name = max(worst, key=lambda item: item[0][0])
    say(f"oe_error_pct: model, largest |f/f_target - 1| of a reference cycle with oe high throughout, over"
        f" {len(worst)} cases (above the higher target only during an N change): {name} at {at * 1e6:.3f} us,"
        f" {frequency / 1e9:.4f} GHz against {target / 1e9:.4f} GHz")
    print(f"oe_error_pct = {error * 100:.4f}")
    return failed


def bench_cpu():
    """CPU seconds of this process and of every child it has waited for, simulators included."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasureError, spicerun.SimulationError, ValueError, OSError, KeyError) as error:
        say(f"model bench failed: {error}")
        sys.exit(1)
