import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from noise import ring  # noqa: E402

PERIOD = 200e-12
QMAX = 20e-15
ENV = {"vdd": 0.7, "header": Path("h.spice"), "netlist": Path("n.spice")}


# combination

def flat(count, value):
    return numpy.arange(count) / count, numpy.full(count, value)


def test_constant_isf_and_white_noise_give_the_closed_form():
    gamma, a = 0.8, 1e-22
    isf_phases, isf = flat(32, gamma)
    noise_phases, white = flat(16, a)
    result = ring.combine(isf_phases, isf, [noise_phases], [white], [numpy.zeros(16)], QMAX)
    expected = gamma ** 2 * a / (4 * math.pi ** 2 * QMAX ** 2)
    assert result[0] == pytest.approx(expected, rel=1e-3)
    assert result[1] == 0.0

    # L = S_phi / 2 = Gamma_rms^2 a / (2 qmax^2 dw^2)
    offset = 1e6
    assert result[0] / offset ** 2 / 2 == pytest.approx(
        gamma ** 2 * a / (2 * QMAX ** 2 * (2 * math.pi * offset) ** 2), rel=1e-3)


def test_twice_qmax_gives_a_quarter():
    isf_phases, isf = flat(32, 1.0)
    noise_phases, white = flat(16, 1e-22)
    base = ring.combine(isf_phases, isf, [noise_phases], [white], [white], QMAX)
    double = ring.combine(isf_phases, isf, [noise_phases], [white], [white], 2 * QMAX)
    assert double[0] == pytest.approx(base[0] / 4, rel=1e-6)
    assert double[1] == pytest.approx(base[1] / 4, rel=1e-6)


def test_three_nodes_add():
    isf_phases, isf = flat(32, 1.0)
    noise_phases, white = flat(16, 1e-22)
    one = ring.combine(isf_phases, isf, [noise_phases], [white], [white], QMAX)
    three = ring.combine(isf_phases, isf, [noise_phases] * 3, [white] * 3, [white] * 3, QMAX)
    assert three[0] == pytest.approx(3 * one[0]) and three[1] == pytest.approx(3 * one[1])


def test_cyclostationary_source_follows_the_effective_isf():
    # Gamma = cos(2 pi x), a = a0 (1 + cos), b = b0 (1 + cos)^2:
    # mean(Gamma^2 a) = a0 / 2 and mean(Gamma sqrt(b)) = sqrt(b0) / 2
    a0, b0 = 1e-22, 1e-16
    isf_phases = numpy.arange(48) / 48
    noise_phases = numpy.arange(16) / 16
    shape = 1 + numpy.cos(2 * math.pi * noise_phases)
    white, flicker = ring.combine(isf_phases, numpy.cos(2 * math.pi * isf_phases), [noise_phases], [a0 * shape],
                                  [b0 * shape ** 2], QMAX)
    scale = 4 * math.pi ** 2 * QMAX ** 2
    assert white == pytest.approx(a0 / 2 / scale, rel=0.03)
    assert flicker == pytest.approx(b0 / 4 / scale, rel=0.03)


def test_isf_of_opposite_sign_over_the_cycle_cancels_flicker_but_not_white():
    isf_phases = numpy.arange(32) / 32
    gamma = numpy.where(isf_phases < 0.5, 1.0, -1.0)
    noise_phases, white = flat(16, 1e-22)
    result = ring.combine(isf_phases, gamma, [noise_phases], [white], [white], QMAX)
    assert result[0] > 0 and result[1] < 1e-3 * result[0]


def test_negative_density_or_qmax_raises():
    isf_phases, isf = flat(8, 1.0)
    noise_phases, white = flat(8, 1e-22)
    with pytest.raises(ring.RingNoiseError):
        ring.combine(isf_phases, isf, [noise_phases], [-white], [white], QMAX)
    with pytest.raises(ring.RingNoiseError):
        ring.combine(isf_phases, isf, [noise_phases], [white], [white], 0.0)


def test_figure_of_merit_and_limit():
    # S_phi 2e-10 at 1 MHz is L = -100 dBc/Hz, at 5 GHz and 1 mW
    assert ring.figure_of_merit(2e-10, 5e9, 1e-3) == pytest.approx(-100 - 20 * math.log10(5000), abs=1e-9)
    assert ring.figure_of_merit(2e-10, 5e9, 2e-3) == pytest.approx(-100 - 20 * math.log10(5000) + 3.0103, abs=1e-3)
    assert ring.limit_fom(25.0) == pytest.approx(-165.3, abs=0.1)
    assert ring.phase_noise({"a": (1e4, 0.0), "b": (0.0, 1e9)}, 1e6) == pytest.approx(1e-8 + 1e-9)


# impulse sensitivity from crossing times

def crossings(stop, kicks=()):
    """Edges of an ideal three-node ring of PERIOD: node k rises at (k/3 + n) T and falls half a period later.
    Each kick (time, delay) moves every later edge by delay, from half a period after the kick."""
    result = {}
    for index, node in enumerate(ring.NODES):
        for edge, offset in (("rise", 0.0), ("fall", 0.5)):
            times = (numpy.arange(int(stop / PERIOD)) + index / 3 + offset) * PERIOD
            for at, delay in kicks:
                times = numpy.where(times > at + PERIOD / 2, times + delay, times)
            result[(node, edge)] = times
    return result


def test_an_advance_is_a_positive_isf_and_a_delay_a_negative_one():
    reference = crossings(40 * PERIOD)
    charge = 0.02 * QMAX
    kicks = [("ring0", 10.25 * PERIOD, charge), ("ring0", 13.6 * PERIOD, charge)]
    kicked = crossings(40 * PERIOD, [(10.25 * PERIOD, -0.4e-12), (13.6 * PERIOD, +0.2e-12)])
    samples = ring.kick_sensitivity(reference, kicked, kicks, PERIOD, QMAX)
    assert [sample[0] for sample in samples] == ["ring0", "ring0"]
    assert samples[0][1] == pytest.approx(0.25, abs=1e-9)
    assert samples[0][2] == pytest.approx(2 * math.pi * 0.4e-12 / PERIOD / 0.02, rel=1e-6)
    assert samples[0][2] > 0 and samples[1][2] < 0
    assert samples[1][2] == pytest.approx(-2 * math.pi * 0.2e-12 / PERIOD / 0.02, rel=1e-6)

    # the second kick's phase is read on the run as delayed by the first
    assert samples[1][1] == pytest.approx(0.6 + 0.4e-12 / PERIOD, abs=1e-9)


def test_a_kick_on_another_node_takes_that_node_phase():
    reference = crossings(40 * PERIOD)
    kicks = [("ring1", 10.5 * PERIOD, 0.02 * QMAX)]
    kicked = crossings(40 * PERIOD, [(10.5 * PERIOD, -0.1e-12)])
    (node, phase, gamma, advance), = ring.kick_sensitivity(reference, kicked, kicks, PERIOD, QMAX)
    assert node == "ring1" and phase == pytest.approx(0.5 - 1 / 3, abs=1e-9)
    assert advance == pytest.approx(0.1e-12, rel=1e-6) and gamma > 0


def test_no_crossings_raise():
    reference = crossings(40 * PERIOD)
    empty = {key: numpy.array([]) for key in reference}
    with pytest.raises(ring.RingNoiseError):
        ring.kick_sensitivity(reference, empty, [("ring0", 10.25 * PERIOD, 1e-16)], PERIOD, QMAX)

    # a kicked run that stops right after the kick
    short = {key: times[times < 10.5 * PERIOD] for key, times in reference.items()}
    with pytest.raises(ring.RingNoiseError):
        ring.kick_sensitivity(reference, short, [("ring0", 10.25 * PERIOD, 1e-16)], PERIOD, QMAX)


def test_a_crossing_far_from_the_reference_raises():
    reference = crossings(40 * PERIOD)
    kicked = crossings(40 * PERIOD, [(10.25 * PERIOD, PERIOD / 3)])
    with pytest.raises(ring.RingNoiseError):
        ring.kick_sensitivity(reference, kicked, [("ring0", 10.25 * PERIOD, 1e-16)], PERIOD, QMAX)


def test_schedule_keeps_kicks_apart_and_visits_every_phase():
    reference = crossings(300 * PERIOD)
    plan = ring.kick_plan(32, ring.offsets(reference))
    assert len(plan) == ring.plan_length(32)
    for node in ring.NODES:
        phases = sorted(phase for where, phase, share in plan if where == node and share == 1.0)
        assert phases == pytest.approx([index / 32 for index in range(32)])

    # each half kick follows its full twin
    for index, (node, phase, share) in enumerate(plan):
        if share == 0.5:
            assert plan[index - 1] == (node, phase, 1.0)
    assert plan[-1][2] == 0.0

    kicks = ring.schedule(reference, plan, 1.0, PERIOD)
    centres = numpy.array([centre for _, centre, _ in kicks])
    assert numpy.all(numpy.diff(centres) >= ring.MIN_SPACING * PERIOD * (1 - 1e-9))
    assert centres[-1] < (ring.SETTLE_CYCLES + 2.05 * len(plan)) * PERIOD
    for (node, phase, _), (_, centre, _) in zip(plan, kicks):
        assert ring.phase_of(centre, reference[(node, "rise")]) == pytest.approx(phase, abs=1e-9)


def test_sensitivity_checks_catch_a_nonlinear_half_kick():
    plan = [("ring0", 0.0, 1.0), ("ring0", 0.0, 0.5), ("ring0", 0.5, 1.0), ("ring0", 0.5, 0.5)]
    plan += [(node, index / 8, 1.0) for node in ring.NODES for index in range(1, 8) if (node, index) != ("ring0", 4)]
    plan += [("ring1", 0.0, 1.0), ("ring2", 0.0, 1.0), ("ring0", 0.5, 0.0)]
    samples = [(node, phase, 1.0 + phase, 1e-12) for node, phase, share in plan]
    samples[-1] = ("ring0", 0.5, float("nan"), 1e-16)
    isf, checks = ring.sensitivity_checks(samples, plan)
    assert checks["linearity"] == pytest.approx(0.0) and checks["floor"] == pytest.approx(1e-4)
    assert isf["ring1"][1].tolist() == pytest.approx([1.0 + index / 8 for index in range(8)])

    # the worse of two half kicks counts, in either order
    for first, second in ((1.1, 1.5 + 0.3), (1.0 + 0.3, 1.5 + 0.1)):
        samples[1] = ("ring0", 0.0, first, 1e-12)
        samples[3] = ("ring0", 0.5, second, 1e-12)
        assert ring.sensitivity_checks(samples, plan)[1]["linearity"] == pytest.approx(0.3 / 1.875)


# white and flicker fit

def test_fit_recovers_white_and_flicker():
    frequency = numpy.logspace(3, 9, 31)
    a, b = 2e-24, 3e-19
    assert ring.fit_white_flicker(frequency, a + b / frequency) == pytest.approx((a, b), rel=1e-6)
    assert ring.fit_white_flicker(frequency, numpy.full(31, a)) == pytest.approx((a, 0.0), abs=1e-30)
    assert ring.fit_white_flicker(frequency, b / frequency)[0] == pytest.approx(0.0, abs=1e-30)
    assert ring.fit_white_flicker(frequency, numpy.zeros(31)) == (0.0, 0.0)


@pytest.mark.parametrize("density", [numpy.full(31, -1e-24), numpy.full(31, numpy.nan), numpy.ones(5)])
def test_fit_refuses_bad_spectra(density):
    with pytest.raises(ring.RingNoiseError):
        ring.fit_white_flicker(numpy.logspace(3, 9, 31), density)


# ngspice output

def raw_text(names, rows):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_n.xvco.nin0"]
ROWS = [[1e3, 3e-10, 1e-6, 2e-10], [1e4, 2e-10, 0.7e-6, 1e-10]]


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS))
    frequency, columns = ring.read_ascii_raw(path, NAMES[1:])
    assert frequency.tolist() == [1e3, 1e4]
    assert columns["onoise_n.xvco.nin0"].tolist() == [2e-10, 1e-10]


def test_raw_file_missing_vector_or_file_raises(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS))
    with pytest.raises(ring.RingNoiseError, match="no vectors"):
        ring.read_ascii_raw(path, ["onoise_n.xvco.nip0"])
    with pytest.raises(ring.RingNoiseError, match="no raw file"):
        ring.read_ascii_raw(tmp_path / "absent.raw", NAMES[1:])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("\t2.000000000000000e-10", "\tnan"),
    lambda text: text.replace("\t2.000000000000000e-10", "\t2.0e-10 extra"),
    lambda text: text.replace("\t2.000000000000000e-10", "\tgarbage"),
    lambda text: text.rsplit("\t", 1)[0],
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
])
def test_garbled_raw_file_raises(tmp_path, damage):
    path = tmp_path / "noise.raw"
    path.write_text(damage(raw_text(NAMES, ROWS)))
    with pytest.raises(ring.RingNoiseError):
        ring.read_ascii_raw(path, NAMES[1:])


def test_missing_noise_run_raises(tmp_path):
    (tmp_path / "noise_00_0.raw").write_text(raw_text(NAMES, ROWS))
    with pytest.raises(ring.RingNoiseError, match="no raw file"):
        ring.device_noise(tmp_path, 1, {"nin0": "ring"})


def test_capacitance_lines():
    assert ring.parse_capacitance("capacitance 0 3.2E-14\ncapacitance 1 3.4E-14\n", 2).tolist() == [3.2e-14, 3.4e-14]
    with pytest.raises(ring.RingNoiseError):
        ring.parse_capacitance("capacitance 0 3.2E-14\n", 2)
    with pytest.raises(ring.RingNoiseError):
        ring.parse_capacitance("capacitance 0 3.2E-14\ncapacitance 1 -1e-15\n", 2)


# netlist

CELL = """* cells
.subckt vco vctrl band[1] band[0] osc vdd vss
Nvti vpv vctrl sv vss nmos_slvt l=20n nfin=32
Rrv sv vss {15k*rspread} m=1
Nppd vp vp vdd vdd pmos_slvt l=40n nfin=8
Nsp0 sp0 vp vdd vdd pmos_slvt l=40n nfin=16
Nsn0 sn0 vn vss vss nmos_slvt l=40n nfin=16
Nip0 ring1 ring0 sp0 vdd pmos_lvt l=20n
+ nfin=160
Nin0 ring1 ring0 sn0 vss nmos_lvt l=20n nfin=160
Nip1 ring2 ring1 sp0 vdd pmos_lvt l=20n nfin=160
Nin2 ring0 ring2 sn0 vss nmos_lvt l=20n nfin=160
Ccb0 ring0 bk0 {34f*cspread} m=1
Nsw0 bk0 band[0] vss vss nmos_lvt l=20n nfin=51
Nb1p buf ring2 vdd vdd pmos_lvt l=20n nfin=4
Nb2n osc buf vss vss nmos_lvt l=20n nfin=8
Cw_ring0 ring0 vss {cwire} m=1
.ends
"""


def test_elements_are_grouped_by_their_nodes():
    devices, ports = ring.vco_devices(CELL)
    assert ports[-3:] == ["osc", "vdd", "vss"]
    assert devices["nip0"] == ("n", ["ring1", "ring0", "sp0", "vdd"])
    groups = ring.device_groups(devices, ports)
    assert groups == {"nvti": "bias", "rrv": "bias", "nppd": "bias", "nsp0": "starving", "nsn0": "starving",
                      "nip0": "ring", "nin0": "ring", "nip1": "ring", "nin2": "ring", "nsw0": "band",
                      "nb1p": "buffer", "nb2n": "buffer"}
    assert ring.noise_vector("nsw0") == "onoise_n.xvco.nsw0"
    assert ring.noise_vector("rrv") == "onoise_r.xvco.rrv"


@pytest.mark.parametrize("text", [CELL.replace(".subckt vco", ".subckt other"), CELL.replace(".ends", ""),
                                  CELL.replace("Nb1p", "Xb1p"), CELL.replace("ring2", "node2")])
def test_a_cell_the_grouping_cannot_follow_raises(text):
    with pytest.raises(ring.RingNoiseError):
        ring.vco_devices(text)


# decks

def test_circuit_keeps_the_sweep_load_and_drops_its_control():
    body = ring.circuit(ENV, 10, 0.38)
    for line in ("Xprescaler osc", "Xoutbuf osc", "Xstub clk_out", "Cosc osc", "Vload vload", "Vctl vctrl 0 0.38"):
        assert line in body
    assert body.splitlines()[-1].startswith(".ic ")
    assert ".control" not in body and ".save" not in body

    deck = ring.transient_deck(body, 1e-9, [("ring0", 0.5e-9, 1e-16)], "kicked")
    assert "Ikick_ring0 0 xvco.ring0 pwl(" in deck and "tran 1p 1.000000e-09 0 1p" in deck

    noise = ring.noise_deck(body, [(0.1, 0.6, 0.35)], 0.7)
    assert ".ic " not in noise and "noise v(sense2) vctl dec" in noise and "klu" not in noise.lower()
    assert "alter Vhold1 dc = 0.600000" in noise


def test_kick_pulses_carry_their_charge():
    points = numpy.array(ring.pulse_points([(1e-10, 2e-16), (3e-10, 1e-16)]))
    assert numpy.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3e-16, rel=1e-9)
    with pytest.raises(ring.RingNoiseError):
        ring.pulse_points([(1e-10, 1e-16), (1.01e-10, 1e-16)])


# the bias group through the starving gates

GATES = ["vn", "vp"]


def side_text(gains, pushes, drive, count=2):
    """side and drive lines as the noise run echoes them, for gains[node][gate] at every point and the gate
    voltages of each push."""
    lines = []
    for point in range(count):
        for gate, voltages in zip(GATES, pushes):
            currents = numpy.array(gains) @ numpy.array(voltages)
            lines.append(f"side {point} {gate} " + " ".join(f"{value:.9e}" for value in list(currents) + voltages))
    return "\n".join(lines + ["drive " + " ".join(f"{value:.6e}" for value in drive)]) + "\n"


def test_gate_gains_are_solved_from_pushes_that_move_both_gates():
    gains = [[2e-4, -1e-4], [3e-4, 5e-5], [-1e-4, 2e-4]]
    pushes = [[0.8, -0.3], [0.0, 0.5]]
    found, drive = ring.parse_sides(side_text(gains, pushes, [0.6, -0.4]), 2, GATES)
    assert found.shape == (2, 3, 2)
    assert found[1] == pytest.approx(numpy.array(gains), rel=1e-6)
    assert drive.tolist() == [0.6, -0.4]


@pytest.mark.parametrize("damage", [lambda text: text.replace("side 1 vp", "side 1 vq"),
                                    lambda text: text.replace("drive", "driven"),
                                    lambda text: text + "drive 0.1 0.2\n",
                                    lambda text: "\n".join(text.splitlines()[1:]),
                                    lambda text: text.replace(text.split()[3], "x", 1),
                                    lambda text: text.replace("drive 6.000000e-01 ", "drive ")])
def test_missing_or_garbled_side_lines_raise(damage):
    text = side_text([[2e-4, -1e-4], [3e-4, 5e-5], [-1e-4, 2e-4]], [[0.8, -0.3], [0.0, 0.5]], [0.6, -0.4])
    with pytest.raises(ring.RingNoiseError):
        ring.parse_sides(damage(text), 2, GATES)


def test_modulation_gain_follows_the_isf_and_the_gain_over_the_cycle():
    # Gamma = cos(2 pi x) and g = g0 (1 + cos(2 pi x)) give mean(Gamma g) = g0 / 2 on each of three nodes
    isf_phases = numpy.arange(48) / 48
    noise_phases = numpy.arange(16) / 16
    shape = 1 + numpy.cos(2 * math.pi * noise_phases)
    gains = numpy.zeros((16, 3, 2))
    gains[:, :, 0] = 2e-4 * shape[:, None]
    gains[:, :, 1] = -1e-4 * shape[:, None]
    isf = [numpy.cos(2 * math.pi * isf_phases)] * 3
    weights = ring.modulation_gains([isf_phases] * 3, isf, [noise_phases] * 3, gains, QMAX)
    scale = 3 / 2 / (2 * math.pi * QMAX)
    assert weights == pytest.approx([2e-4 * scale, -1e-4 * scale], rel=0.03)
    double = ring.modulation_gains([isf_phases] * 3, isf, [noise_phases] * 3, gains, 2 * QMAX)
    assert double == pytest.approx(weights / 2, rel=1e-9)


def test_frequency_noise_of_an_element_keeps_the_sign_between_its_gates():
    # transfers -2 and +1 with weights -3 and 5: |6 + 5|^2; the same magnitudes of one sign give |-6 + 5|^2
    assert ring.frequency_density([4.0, 1.0], {(0, 1): 9.0}, [-3.0, 5.0]) == pytest.approx(121.0)
    assert ring.frequency_density([4.0, 1.0], {(0, 1): 1.0}, [-3.0, 5.0]) == pytest.approx(1.0)
    # the weights on the other gates: |-3 + -10|^2
    assert ring.frequency_density([1.0, 4.0], {(0, 1): 9.0}, [-3.0, 5.0]) == pytest.approx(169.0)
    with pytest.raises(ring.RingNoiseError):
        ring.frequency_density([4.0, 1.0], {}, [-3.0, 5.0])


def referral_case(elements):
    """A referral whose gates' gains are flat over the cycle, with constant Gamma 1, so that the ring's Hz/V from
    gate j is 3 g_j / (2 pi qmax)."""
    gains = numpy.zeros((16, 3, 2))
    gains[:, :, 0], gains[:, :, 1] = 2e-4, -1e-4
    drive = numpy.array([0.5, -0.8])
    squares = {name: [numpy.full(4, t[0] ** 2), numpy.full(4, t[1] ** 2)] for name, t in elements.items()}
    differences = {name: {(0, 1): numpy.full(4, (t[0] - t[1]) ** 2)} for name, t in elements.items()}
    referral = {"gains": gains, "drive": drive, "squares": squares, "differences": differences}
    flat_phases = numpy.arange(16) / 16
    return ring.bias_referral(referral, [flat_phases] * 3, [numpy.ones(16)] * 3, [flat_phases] * 3, QMAX)


def test_an_element_that_moves_the_gates_as_vctrl_does_is_referred_one_to_one():
    result = referral_case({"like_vctrl": (0.5 * 3e-9, -0.8 * 3e-9), "vp_only": (0.0, 4e-9),
                            "vn_only": (4e-9, 0.0)})
    weights = numpy.array([2e-4, -1e-4]) * 3 / (2 * math.pi * QMAX)
    kvco = float(weights @ [0.5, -0.8])
    assert result["kvco_hz_per_v"] == pytest.approx(kvco, rel=1e-9)
    assert result["elements"]["like_vctrl"] == pytest.approx((3e-9) ** 2, rel=1e-9)
    # one gate alone: its share of Kvco over its own drive
    assert result["elements"]["vp_only"] == pytest.approx((weights[1] * 4e-9 / kvco) ** 2, rel=1e-9)
    assert result["elements"]["vn_only"] == pytest.approx((weights[0] * 4e-9 / kvco) ** 2, rel=1e-9)
    # vp moves the ring half as much as vn, so the same 4 nV at vp refers to a quarter of the power
    assert result["elements"]["vp_only"] == pytest.approx(result["elements"]["vn_only"] / 4, rel=1e-9)


def test_starving_gates_come_from_the_netlist():
    devices, ports = ring.vco_devices(CELL)
    assert ring.starving_gates(devices, ring.device_groups(devices, ports)) == ["vn", "vp"]
    with pytest.raises(ring.RingNoiseError):
        ring.starving_gates(devices, {"nvti": "bias"})


def test_noise_deck_pushes_every_gate_and_refers_the_bias_at_the_first_point():
    body = ring.circuit(ENV, 10, 0.38)
    deck = ring.noise_deck(body, [(0.1, 0.6, 0.35), (0.2, 0.5, 0.4)], 0.7, ["vn", "vp"])
    assert "Iside_vp 0 xvco.vp dc 0 ac 0" in deck and "Iside_vn 0 xvco.vn dc 0 ac 0" in deck
    assert deck.count("alter Iside_vp ac = 1") == 2 and deck.count('echo "drive') == 1
    for output in ("v(xvco.vn)", "v(xvco.vp)", "v(xvco.vn,xvco.vp)"):
        assert f"noise {output} vctl" in deck
    assert "write bias_vn_vp.raw {bias}" in deck
    assert ".nodeset v(xoutbuf.mb)=0" in deck and "Xoutbuf osc" in body
    # the leak that keeps the operating points of the held ring off singular pivots in its loads
    assert deck.count(".option rshunt=1e8") == 1
