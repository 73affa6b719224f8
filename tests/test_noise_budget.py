import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from noise import budget, sources  # noqa: E402
from noise.sources import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
BAND = budget.BAND_HZ


def typical_loop(n=20, **changes):
    """About the loop at tt and N = 20: unity gain near 12 MHz."""
    values = dict(icp_a=90e-6, kvco_hz_per_v=3.8e9, r1_ohm=4000.0, c1_f=20e-12, c2_f=0.5e-12, n=n)
    values.update(changes)
    return budget.Loop(**values)


def quiet_sources(**changes):
    """Loop-side sources that add nothing measurable, to be replaced one at a time."""
    side = {"pump": {"frequency_hz": numpy.array([1e3, 1e9]), "current_a2": numpy.array([1e-60, 1e-60])},
            "filter": {"frequency_hz": numpy.array([1e3, 1e9]), "voltage_v2": numpy.array([1e-60, 1e-60])},
            "edges": {"jitter_s": {"refbuf": 0.0, "pfd": 0.0, "mcounter": 0.0}}}
    side.update(changes)
    return side


def quiet_ring(output_hz=5e9, white=0.0, flicker=0.0):
    return {"f0_hz": output_hz, "sources": {"devices": (white, flicker)}}


# integration

def test_white_phase_noise_gives_the_closed_form_jitter():
    frequency = budget.grid(BAND)
    level = 1e-12
    expected = math.sqrt(level * (BAND[1] - BAND[0])) / (2 * math.pi * 5e9) * 1e12
    assert budget.jitter_ps(frequency, numpy.full(frequency.size, level), 5e9) == pytest.approx(expected, rel=1e-6)


def test_doubling_the_output_frequency_halves_the_jitter():
    frequency = budget.grid(BAND)
    noise = numpy.full(frequency.size, 1e-12)
    assert budget.jitter_ps(frequency, noise, 10e9) == pytest.approx(budget.jitter_ps(frequency, noise, 5e9) / 2)


def test_points_that_miss_the_band_fail():
    frequency = budget.grid((2e6, 125e6))
    with pytest.raises(NoiseError):
        budget.jitter_ps(frequency, numpy.full(frequency.size, 1e-12), 5e9)


def test_negative_phase_noise_fails():
    frequency = budget.grid(BAND)
    noise = numpy.full(frequency.size, 1e-12)
    noise[10] = -1e-12
    with pytest.raises(NoiseError):
        budget.jitter_ps(frequency, noise, 5e9)


# closed-loop shaping

def test_reference_noise_is_low_pass_and_ring_noise_high_pass():
    loop = typical_loop()
    fc = budget.crossover_hz(loop)
    assert 8e6 < fc < 16e6
    low, high = fc / 100, fc * 100
    shape = budget.transfers(loop, numpy.array([low, high]))
    assert shape["reference"][0] == pytest.approx(loop.n ** 2, rel=0.02)
    assert shape["reference"][1] < loop.n ** 2 / 100
    assert shape["oscillator"][0] < 1e-3
    assert shape["oscillator"][1] == pytest.approx(1, rel=0.02)


def test_reference_source_lies_below_the_bandwidth_and_ring_above():
    loop = typical_loop()
    frequency = numpy.array([1e6, 100e6])
    side = quiet_sources(edges={"jitter_s": {"refbuf": 1e-13, "pfd": 0.0, "mcounter": 0.0}})
    spectra = budget.output_spectra(loop, frequency, side, quiet_ring(white=1e3))
    reference = spectra[budget.EDGE_NAMES["refbuf"]]
    ring_free = 1e3 / frequency ** 2
    assert reference[0] > 100 * reference[1]
    assert spectra[budget.RING][0] < 0.01 * ring_free[0]
    assert spectra[budget.RING][1] == pytest.approx(ring_free[1], rel=0.3)


def test_crossover_agrees_with_the_model_driver():
    params = model.load_params(ROOT / "tests" / "cases" / "params_synthetic.json")
    band, code, vctrl = 9, 17, 0.35
    fc, _ = model.open_loop(params, band, code, vctrl, 20)
    assert budget.crossover_hz(budget.loop_at(params, band, code, vctrl, 20)) == pytest.approx(fc, rel=1e-3)


def strong_loop(n):
    """A loop whose gain is far above 1 over the whole band and has no delay, so N L/(1+L) is N there."""
    return typical_loop(n=n, icp_a=1e3, delay_s=0.0)


def test_reference_edge_jitter_through_a_strong_loop_gives_the_closed_form():
    jitter = 0.3e-12
    for n in (10, 20):
        loop = strong_loop(n)
        side = quiet_sources(edges={"jitter_s": {"refbuf": jitter, "pfd": 0.0, "mcounter": 0.0}})
        result = budget.budget(loop, side, quiet_ring(loop.output_hz))
        level = 8 * math.pi ** 2 * loop.fref_hz * jitter ** 2 * n ** 2
        expected = math.sqrt(level * (BAND[1] - BAND[0])) / (2 * math.pi * n * loop.fref_hz) * 1e12
        assert result["jitter_ps"]["reference buffer"] == pytest.approx(expected, rel=0.01)


def test_a_factor_of_two_in_n_moves_the_reference_side_output():
    side = quiet_sources(edges={"jitter_s": {"refbuf": 0.3e-12, "pfd": 0.0, "mcounter": 0.0}})
    frequency = numpy.array([1e6])
    twenty = budget.output_spectra(strong_loop(20), frequency, side, quiet_ring(5e9))["reference buffer"][0]
    ten = budget.output_spectra(strong_loop(10), frequency, side, quiet_ring(2.5e9))["reference buffer"][0]
    assert twenty == pytest.approx(4 * ten, rel=0.01)


def test_free_ring_integrates_to_the_closed_form():
    loop = typical_loop(icp_a=1e-15)
    white = 2e3
    result = budget.budget(loop, quiet_sources(), quiet_ring(white=white))
    expected = math.sqrt(white * (1 / BAND[0] - 1 / BAND[1])) / (2 * math.pi * 5e9) * 1e12
    assert result["jitter_ps"]["ring"] == pytest.approx(expected, rel=0.01)


def test_ring_at_another_frequency_is_scaled_to_the_output():
    frequency = numpy.array([1e6])
    at_five = budget.ring_density(quiet_ring(5e9, white=1e3), frequency, 5e9)["devices"]
    at_lower = budget.ring_density(quiet_ring(4.9e9, white=1e3), frequency, 5e9)["devices"]
    assert at_lower == pytest.approx(at_five * (5 / 4.9) ** 2)


def test_ring_far_from_the_output_frequency_fails():
    with pytest.raises(NoiseError):
        budget.ring_density(quiet_ring(4.0e9, white=1e3), numpy.array([1e6]), 5e9)


def test_ring_result_without_sources_fails():
    with pytest.raises(NoiseError):
        budget.ring_density({"f0_hz": 5e9}, numpy.array([1e6]), 5e9)
    with pytest.raises(NoiseError):
        budget.ring_density({"f0_hz": 5e9, "sources": {"devices": (1.0,)}}, numpy.array([1e6]), 5e9)


def test_filter_voltage_reaches_the_output_through_kvco_over_f():
    loop = typical_loop()
    frequency = numpy.array([2e6, 60e6])
    level = 6.4e-17
    side = quiet_sources(filter={"frequency_hz": numpy.array([1e3, 1e9]), "voltage_v2": numpy.array([level, level])})
    spectra = budget.output_spectra(loop, frequency, side, quiet_ring())
    expected = level * (loop.kvco_hz_per_v / frequency) ** 2 * budget.transfers(loop, frequency)["oscillator"]
    assert spectra[budget.RESISTOR] == pytest.approx(expected, rel=1e-6)


def test_pump_current_is_referred_through_two_pi_over_icp():
    loop = typical_loop()
    frequency = numpy.array([2e6])
    level = 1e-23
    side = quiet_sources(pump={"frequency_hz": numpy.array([1e3, 1e9]), "current_a2": numpy.array([level, level])})
    spectra = budget.output_spectra(loop, frequency, side, quiet_ring())
    expected = level * (2 * math.pi / loop.icp_a) ** 2 * budget.transfers(loop, frequency)["reference"]
    assert spectra[budget.PUMP] == pytest.approx(expected, rel=1e-6)


def test_density_outside_its_sweep_fails():
    with pytest.raises(NoiseError):
        budget.density_at([1e3, 1e6], [1.0, 1.0], numpy.array([1e7]))


def test_missing_ring_model_fails_clearly(monkeypatch):
    monkeypatch.setattr(budget, "ring_available", lambda: False)
    with pytest.raises(NoiseError, match="ring"):
        budget.ring_noise({}, 10, 0.38, "/nonexistent")


# .noise output

def test_noise_output_is_read():
    frequency, columns = sources.read_noise(CASES / "filter_noise.txt", ["onoise_spectrum", "onoise_r.xlpf.r1"])
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e9)
    assert columns["onoise_r.xlpf.r1"][0] == pytest.approx(7.92554136e-09)


def broken_copy(tmp_path, change):
    lines = (CASES / "filter_noise.txt").read_text().splitlines()
    change(lines)
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_output_without_a_vector_fails(tmp_path):
    def drop(lines):
        lines[:] = [" ".join(line.split()[:2]) for line in lines]
    with pytest.raises(NoiseError):
        sources.read_noise(broken_copy(tmp_path, drop), ["onoise_spectrum", "onoise_r.xlpf.r1"])


def test_noise_output_asked_for_another_vector_fails():
    with pytest.raises(NoiseError):
        sources.read_noise(CASES / "filter_noise.txt", ["onoise_spectrum", "onoise_r.xlpf.r2"])


def test_garbled_noise_line_fails(tmp_path):
    def garble(lines):
        lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(NoiseError):
        sources.read_noise(broken_copy(tmp_path, garble), ["onoise_spectrum", "onoise_r.xlpf.r1"])


def test_short_noise_line_fails(tmp_path):
    def cut(lines):
        lines[7] = " ".join(lines[7].split()[:3])
    with pytest.raises(NoiseError):
        sources.read_noise(broken_copy(tmp_path, cut), ["onoise_spectrum", "onoise_r.xlpf.r1"])


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError):
        sources.read_noise(tmp_path / "none.txt", ["onoise_spectrum"])


def test_operating_value_is_read_and_a_missing_one_fails():
    log = "v(xmcounter.fbn) = 3.369090e-01\nv(fb) = 3.500079e-01\n"
    assert sources.operating_value(log, "fb") == pytest.approx(0.3500079)
    with pytest.raises(NoiseError):
        sources.operating_value(log, "up")


# edges

def single_pole(white, corner):
    frequency = numpy.logspace(7, 12, 300)
    return frequency, white / numpy.sqrt(1 + (frequency / corner) ** 2)


def test_stage_noise_over_its_bandwidth():
    frequency, density = single_pole(2e-7, 1.5e9)
    noise, corner = sources.rms_voltage(frequency, density)
    assert corner == pytest.approx(1.5e9, rel=0.01)
    assert noise == pytest.approx(2e-7 * math.sqrt(math.pi / 2 * 1.5e9), rel=0.01)


def test_stage_noise_that_never_rolls_off_fails():
    frequency = numpy.logspace(7, 12, 50)
    with pytest.raises(NoiseError):
        sources.rms_voltage(frequency, numpy.full(frequency.size, 1e-7))


def test_slew_of_a_known_ramp():
    time = numpy.linspace(0, 100e-12, 1001)
    rise = numpy.clip((time - 40e-12) * 35e9, 0, 0.7)
    fall = 0.7 - rise
    assert sources.slew_at(time, rise, 50e-12, 0.7, "rise") == pytest.approx(35e9, rel=1e-6)
    assert sources.slew_at(time, fall, 50e-12, 0.7, "fall") == pytest.approx(35e9, rel=1e-6)
    with pytest.raises(NoiseError):
        sources.slew_at(time, rise, 50e-12, 0.7, "fall")


def test_edge_jitter_from_a_synthetic_density_and_slew():
    frequency, density = single_pole(1e-7, 2e9)
    noise, _ = sources.rms_voltage(frequency, density)
    expected = 1e-7 * math.sqrt(math.pi / 2 * 2e9) / 50e9
    assert sources.edge_jitter(noise, 50e9) == pytest.approx(expected, rel=0.01)
    assert sources.edge_jitter(noise, 100e9) == pytest.approx(expected / 2, rel=0.01)
    with pytest.raises(NoiseError):
        sources.edge_jitter(noise, 0.0)


def test_sampled_edge_jitter_integrates_back_to_its_variance():
    jitter = 0.2e-12
    level = sources.sampled_phase_noise(jitter, 250e6)
    assert level * 125e6 == pytest.approx((2 * math.pi * 250e6 * jitter) ** 2)


def test_resistor_noise_against_four_k_t_r():
    frequency = numpy.logspace(3, 9, 61)
    exact = numpy.sqrt(sources.thermal_density(frequency, 4e3, 20e-12, 0.5e-12, 25.0))
    assert exact[0] == pytest.approx(math.sqrt(4 * sources.BOLTZMANN * 298.15 * 4e3) / (1 + 0.5 / 20), rel=1e-6)
    assert sources.thermal_error(frequency, exact, 4e3, 20e-12, 0.5e-12, 25.0) < 1e-9
    assert sources.thermal_error(frequency, exact * math.sqrt(2), 4e3, 20e-12, 0.5e-12, 25.0) == pytest.approx(1.0)


def test_pump_code_out_of_range_fails():
    with pytest.raises(NoiseError):
        sources._code_levels(0)
    assert sources._code_levels(17) == ["{vdd}", "0", "0", "0", "{vdd}"]


def test_singular_matrix_moves_on_through_the_starts(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        if len(decks) < 4:
            raise sources.spicerun.SimulationError("deck: Warning: singular matrix:  check node x")
        return "log", 1.5

    monkeypatch.setattr(sources.spicerun, "run", fake_run)
    deck = lambda leak, direct: f"rshunt={leak:g} direct={direct}"  # noqa: E731
    assert sources.run_leaky(deck, tmp_path, "deck") == ("log", 1.5)
    assert decks == ["rshunt=1e+10 direct=False", "rshunt=1e+10 direct=True", "rshunt=1e+09 direct=False",
                     "rshunt=1e+09 direct=True"]


def test_plain_newton_start_drops_only_the_gmin_option():
    env = {"corner": "tt", "header": "h.spice", "netlist": "c.spice", "cwire": 0.15e-15}
    stepped = sources.filter_deck(env, 15, 0.37, 1e9, False)
    direct = sources.filter_deck(env, 15, 0.37, 1e9, True)
    assert ".option noopiter" in stepped.splitlines()
    assert ".option noopiter" not in direct.splitlines()
    assert [line for line in stepped.splitlines() if line != ".option noopiter"] == direct.splitlines()


def test_other_failures_and_a_last_singular_matrix_fail(monkeypatch, tmp_path):
    def no_convergence(text, folder, name):
        raise sources.spicerun.SimulationError("deck: no convergence")

    monkeypatch.setattr(sources.spicerun, "run", no_convergence)
    with pytest.raises(sources.spicerun.SimulationError):
        sources.run_leaky(lambda leak, direct: "deck", tmp_path, "deck")

    calls = []

    def singular(text, folder, name):
        calls.append(text)
        raise sources.spicerun.SimulationError("deck: Warning: singular matrix")

    monkeypatch.setattr(sources.spicerun, "run", singular)
    with pytest.raises(sources.spicerun.SimulationError):
        sources.run_leaky(lambda leak, direct: "deck", tmp_path, "deck")
    assert len(calls) == len(sources.STARTS)


def scripted_sweeps(monkeypatch, failures):
    """run_stage with spicerun.run failing with each of failures in turn, then passing; the decks it ran."""
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        if len(decks) <= len(failures):
            raise sources.spicerun.SimulationError(failures[len(decks) - 1])
        return "log", 2.0

    monkeypatch.setattr(sources.spicerun, "run", fake_run)
    monkeypatch.setattr(sources, "edge_circuit", lambda *arguments: ["* circuit"])
    monkeypatch.setattr(sources, "read_raw_crossing", lambda path, output, level: (0.35, {"a": 0.1}))
    return decks


def sweep_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(("dc vstage $&low", "let low"))]


def test_fine_sweep_moves_from_the_crossing_to_the_bottom_then_to_half_steps(monkeypatch, tmp_path):
    env = {"vdd": 0.735}
    decks = scripted_sweeps(monkeypatch, ["x: Error: Transient op failed, timestep too small",
                                          "x: doAnalyses: DC: Timestep too small"])
    log, cpu = sources.run_stage(env, 15, 0.37, "refbuf", "ref_in", "xrefbuf.ref_mid", "refbuf_0", tmp_path)
    assert (log, cpu) == ("log", 4.0)
    assert [sweep_lines(deck) for deck in decks[:3]] == [
        ["let low = coarse - 50m", "dc vstage $&low $&high 1m"],
        ["let low = 5m", "dc vstage $&low $&high 1m"],
        ["let low = 5m", "dc vstage $&low $&high 0.5m"]]
    assert "vstage ref_in 0 dc 0.35" in decks[3]


def test_fine_sweep_stops_after_the_last_start_or_another_failure(monkeypatch, tmp_path):
    env = {"vdd": 0.735}
    decks = scripted_sweeps(monkeypatch, ["x: Timestep too small"] * 3)
    with pytest.raises(sources.spicerun.SimulationError):
        sources.run_stage(env, 15, 0.37, "refbuf", "ref_in", "xrefbuf.ref_mid", "refbuf_0", tmp_path)
    assert len(decks) == 3
    decks = scripted_sweeps(monkeypatch, ["x: Error: unknown subckt"])
    with pytest.raises(sources.spicerun.SimulationError, match="unknown subckt"):
        sources.run_stage(env, 15, 0.37, "refbuf", "ref_in", "xrefbuf.ref_mid", "refbuf_0", tmp_path)
    assert len(decks) == 1


def test_model_bench_needs_a_locked_start_at_twenty():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    with pytest.raises(NoiseError):
        bench.jitter_budget({}, {}, [{"n": 20, "locked": False}], "/nonexistent")
    with pytest.raises(NoiseError):
        bench.jitter_budget({}, {}, [{"n": 19, "locked": True}], "/nonexistent")


def raw_sweep(path, rows):
    names = ["v(v-sweep)", "v(ref)", "v(xrefbuf.ref_mid)", "v(n.xrefbuf.n1#t)", "i(vstage)"]
    lines = ["Title: sweep", "Plotname: DC transfer characteristic", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:"]
    for index, row in enumerate(rows):
        lines += [f" {index}\t{row[0]:.9e}"] + [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_crossing_is_interpolated(tmp_path):
    rows = [(0.33, 0.70, 0.10, 1.0, 1e-6), (0.34, 0.50, 0.20, 1.0, 1e-6), (0.35, 0.30, 0.30, 1.0, 1e-6)]
    level, voltages = sources.read_raw_crossing(raw_sweep(tmp_path / "s.raw", rows), "ref", 0.35)
    assert level == pytest.approx(0.3475)
    assert voltages == pytest.approx({"ref": 0.35, "xrefbuf.ref_mid": 0.275})


def test_sweep_that_never_crosses_or_is_cut_fails(tmp_path):
    rows = [(0.33, 0.70, 0.1, 1.0, 1e-6), (0.34, 0.60, 0.2, 1.0, 1e-6)]
    with pytest.raises(NoiseError):
        sources.read_raw_crossing(raw_sweep(tmp_path / "s.raw", rows), "ref", 0.35)
    path = raw_sweep(tmp_path / "t.raw", rows + [(0.35, 0.3, 0.3, 1.0, 1e-6)])
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(NoiseError):
        sources.read_raw_crossing(path, "ref", 0.35)
    with pytest.raises(NoiseError):
        sources.read_raw_crossing(raw_sweep(tmp_path / "u.raw", rows), "up", 0.35)


# the pump's gated noise

def pump_sweep(top=1e11):
    return numpy.logspace(3, math.log10(top), int(round(10 * (math.log10(top) - 3))) + 1)


def test_gated_white_noise_is_the_on_share_of_its_level():
    frequency = pump_sweep()
    at = numpy.array([1e6, 30e6, 125e6])
    gated = sources.gated_density(frequency, numpy.full(frequency.size, 4e-22), 0.0185, at)
    assert gated == pytest.approx(0.0185 * 4e-22, rel=1e-9)
    double = sources.gated_density(frequency, numpy.full(frequency.size, 4e-22), 0.037, at)
    assert double == pytest.approx(2 * gated, rel=1e-9)


def test_gated_noise_far_below_the_reference_scales_with_the_square_of_the_share():
    frequency = pump_sweep()
    density = 1e-21 / (1 + (frequency / 1e5) ** 2)
    at = numpy.array([1e3, 2e3])
    gated = sources.gated_density(frequency, density, 0.02, at)
    assert gated == pytest.approx(0.02 ** 2 * 1e-21 / (1 + (at / 1e5) ** 2), rel=0.01)


def test_gated_noise_folds_a_falling_density_from_every_harmonic():
    # a single pole at 3 GHz, against the sum over half a million harmonics of the exact density
    corner, share, rate = 3e9, 0.0185, 250e6
    frequency = pump_sweep()
    at = numpy.array([1e6, 20e6, 125e6])
    gated = sources.gated_density(frequency, 1e-22 / (1 + (frequency / corner) ** 2), share, at, rate)
    order = numpy.arange(-500000, 500001)
    weight = (share * numpy.sinc(order * share)) ** 2
    exact = [float(weight @ (1e-22 / (1 + ((value - order * rate) / corner) ** 2))) for value in at]
    assert gated == pytest.approx(exact, rel=0.01)
    assert numpy.all(gated < 0.8 * share * 1e-22)


def test_gated_noise_needs_a_sweep_past_the_reference_and_an_open_share():
    frequency = pump_sweep(2e8)
    with pytest.raises(NoiseError):
        sources.gated_density(frequency, numpy.full(frequency.size, 1e-22), 0.02, numpy.array([1e6]))
    frequency = pump_sweep()
    density = numpy.full(frequency.size, 1e-22)
    for share in (0.0, 1.0):
        with pytest.raises(NoiseError):
            sources.gated_density(frequency, density, share, numpy.array([1e6]))
    with pytest.raises(NoiseError):
        sources.gated_density(frequency, density, 0.02, numpy.array([10.0]))
    broken = density.copy()
    broken[5] = 0.0
    with pytest.raises(NoiseError):
        sources.gated_density(frequency, broken, 0.02, numpy.array([1e6]))
