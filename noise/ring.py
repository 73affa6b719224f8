"""Phase noise of the free-running ring from its impulse sensitivity and the devices' .noise, a model estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so nothing here is a simulated
phase noise. The impulse sensitivity function (ISF) comes from charge kicks in a transient, the device noise from
.noise at bias points of the cycle, and the two are combined as in "A general theory of phase noise in electrical
oscillators" (Hajimiri and Lee): the sections on the phase noise of white and 1/f sources and on cyclostationary
sources. See combine() for the formula.
"""
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spicerun  # noqa: E402
import vco_sweep  # noqa: E402
import waves  # noqa: E402

NODES = ("ring0", "ring1", "ring2")
# the output buffer's master latch in the vco sweep's deck
LATCH_NODE = "xoutbuf.mb"
# phase zero is this node's rising edge, and its capacitance and swing give qmax
PHASE_NODE = "ring0"
INSTANCE = "xvco"
BOLTZMANN = 1.380649e-23

# transients
MAX_STEP = "1p"
SETTLE_CYCLES = 10
READ_AFTER = 1.0
READ_LENGTH = 0.6
READ_GUARD = 0.3
MIN_SPACING = READ_AFTER + READ_LENGTH + READ_GUARD
KVCO_STEP = 0.01
KVCO_CYCLES = 8
GUESS_HZ = 5e9

# kicks: a trapezoid of charge, a fraction of qmax. 16 phases a node, 48 across the cycle: at tt and ss, taking
# every other phase of 32 moved S_phi by 2.5% at most.
KICKS = 16
KICK_FRACTION = 0.02
PULSE_EDGE = 0.5e-12
PULSE_FLAT = 1.0e-12
HALF_EVERY = 4
LINEARITY_LIMIT = 0.05
FLOOR_LIMIT = 0.02

# .noise at points of one cycle
BIAS_POINTS = 16
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 5
CAPACITANCE_HZ = 1e9
# gains from the starving gates, quasi-static
SIDE_HZ = 1e3
# Kvco from the ISF and the gates' gains against the 10 mV step
KVCO_AGREEMENT = 0.1
FINE_GRID = 512

# figure of merit
OFFSET_HZ = 1e6
# limit of a single-ended CMOS ring, 8/(3 eta) kT/P VDD/Vchar (f0/df)^2, with eta = 0.75 and VDD/Vchar = 2
LIMIT_ETA = 0.75
LIMIT_VDD_OVER_VCHAR = 2.0

GROUPS = ("ring", "starving", "band", "buffer", "bias", "load")


class RingNoiseError(RuntimeError):
    pass


# decks

def circuit(env, band, vctrl, latch=False, direct=False):
    """The vco sweep's deck at one point up to and including its .ic line: the cell, its supplies, band lines
    and the loop's own osc load. Its own .control part is left out."""
    text = vco_sweep.deck(env, band, [vctrl], 1 / GUESS_HZ, MAX_STEP, latch, direct)
    lines = text.splitlines()
    ic = [index for index, line in enumerate(lines) if line.lower().startswith(".ic ")]
    if len(ic) != 1:
        raise RingNoiseError(f"the vco sweep's deck has {len(ic)} .ic lines where one was expected")
    body = lines[:ic[0] + 1]
    if not any(line.lower().startswith(f"{INSTANCE} ") for line in body):
        raise RingNoiseError(f"no instance {INSTANCE} in the vco sweep's deck")
    return "\n".join(body)


def node(name):
    return f"{INSTANCE}.{name}"


def pulse_points(kicks):
    """PWL points (time, current) of a train of trapezoid kicks [(centre, charge)], in time order."""
    points = [(0.0, 0.0)]
    for centre, charge in sorted(kicks):
        current = charge / (PULSE_FLAT + PULSE_EDGE)
        start = centre - PULSE_FLAT / 2 - PULSE_EDGE
        if start <= points[-1][0]:
            raise RingNoiseError(f"kick at {centre:.4e} s overlaps the one before it")
        points += [(start, 0.0), (start + PULSE_EDGE, current), (start + PULSE_EDGE + PULSE_FLAT, current),
                   (start + 2 * PULSE_EDGE + PULSE_FLAT, 0.0)]
    return points


def transient_deck(body, stop, kicks, name):
    """kicks: [(node name, centre, charge)]. Each kicked node gets its own PWL source pushing charge into it."""
    lines = [body, ""]
    for ring in NODES:
        train = [(centre, charge) for where, centre, charge in kicks if where == ring]
        if not train:
            continue
        points = pulse_points(train)
        lines.append(f"Ikick_{ring} 0 {node(ring)} pwl(")
        lines += [f"+ {time:.6e} {current:.6e}" for time, current in points]
        lines.append("+ )")
    vectors = " ".join(f"v({node(ring)})" for ring in NODES)
    lines += [f".save {vectors} vdd#branch",
              ".control",
              f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
              f"wrdata {name}.dat {vectors} i(vdd)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def noise_deck(body, points, vdd, gates=(), bias=()):
    """.noise of the current into each ring node, with the three nodes held at each point of points
    [(v0, v1, v2)], and the capacitance of PHASE_NODE at CAPACITANCE_HZ.

    gates are the starving devices' gate nodes. At every point a current pushed into each gate in turn gives the
    signed gains from the gates to the node currents, and at the first point an AC run from vctl gives each
    gate's own gain from vctrl, and .noise at each gate and across each pair of gates gives every element of
    bias its share there."""
    lines = [line for line in body.splitlines() if not line.lower().startswith(".ic ")]
    for index, ring in enumerate(NODES):
        lines += [f"Vhold{index} {node(ring)} 0 dc {vdd / 2:.6f}",
                  f"Hsense{index} sense{index} 0 Vhold{index} 1"]
    # At ff on the merged netlist, gmin stepping met a singular matrix inside the output buffer's latch at some
    # bias points. Holding the latch as the sweep's latch start does clears it and moves no result.
    lines.append(f".nodeset v({LATCH_NODE})=0")
    # At ss the prescaler's latch and osc met a singular pivot on the way through gmin stepping at some bias
    # points, whichever latch was held. A 100 MOhm leak at every node (rshunt, which adds no noise source) clears
    # it; in the ss run it moved the node noise densities by under 3e-5 and the gate gains by under 5e-5.
    lines.append(".option rshunt=1e8")
    lines += [f"Iside_{gate} 0 {node(gate)} dc 0 ac 0" for gate in gates]
    currents = " ".join(f"$&side_i{index}" for index in range(len(NODES)))
    voltages = " ".join(f"$&side_v{index}" for index in range(len(gates)))
    measures = [f"let side_i{index} = real(i(Vhold{index}))" for index in range(len(NODES))]
    measures += [f"let side_v{index} = real(v({node(gate)}))" for index, gate in enumerate(gates)]
    side_ac = f"ac lin 1 {SIDE_HZ:g} {SIDE_HZ:g}"
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    lines += [".control", "set filetype=ascii"]
    for point, volts in enumerate(points):
        lines += [f"alter Vhold{index} dc = {value:.6f}" for index, value in enumerate(volts)]
        lines.append("alter vctl ac = 1")
        for index in range(len(NODES)):
            lines += [f"noise v(sense{index}) vctl {sweep} 1",
                      "setplot noise1",
                      f"write noise_{point:02d}_{index}.raw {{vectors}}",
                      "destroy all"]
        kicked = NODES.index(PHASE_NODE)
        lines += ["alter vctl ac = 0",
                  f"alter Vhold{kicked} ac = 1",
                  f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let cap = -imag(i(Vhold{kicked}))/(2*pi*{CAPACITANCE_HZ:g})",
                  f'echo "capacitance {point} $&cap"',
                  "destroy all",
                  f"alter Vhold{kicked} ac = 0"]
        for gate in gates:
            lines += [f"alter Iside_{gate} ac = 1", side_ac, *measures,
                      f'echo "side {point} {gate} {currents} {voltages}"', "destroy all",
                      f"alter Iside_{gate} ac = 0"]
        if point or not gates:
            continue
        lines += ["alter vctl ac = 1", side_ac, *measures, f'echo "drive {voltages}"', "destroy all"]
        pairs = [(gate, None) for gate in gates] + [(first, second) for number, first in enumerate(gates)
                                                    for second in gates[number + 1:]]
        for first, second in pairs:
            output = f"v({node(first)})" if second is None else f"v({node(first)},{node(second)})"
            lines += [f"noise {output} vctl {sweep} 1", "setplot noise1",
                      f"write {bias_file(first, second)} {{bias}}", "destroy all"]
        lines.append("alter vctl ac = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_file(first, second=None):
    return f"bias_{first}.raw" if second is None else f"bias_{first}_{second}.raw"


# netlist of the cell

def vco_devices(netlist_text, cell="vco"):
    """{element name: (kind, nodes)} of the cell's subcircuit, and its port list. Continuation lines are joined."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside, ports, devices = False, None, {}
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            if ports is not None:
                raise RingNoiseError(f"subcircuit {cell} defined twice")
            inside, ports = True, [port.lower() for port in fields[2:]]
            continue
        if not inside:
            continue
        if word == ".ends":
            inside = False
            continue
        if word.startswith("."):
            continue
        kind = word[0]
        if kind == "x":
            raise RingNoiseError(f"{cell} holds a subcircuit instance {fields[0]}, which the noise grouping "
                                 "does not follow")
        count = {"n": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            raise RingNoiseError(f"{cell} holds an element {fields[0]} of a kind the noise grouping does not know")
        if len(fields) < count + 1:
            raise RingNoiseError(f"{cell}: element {fields[0]} has too few nodes")
        devices[word] = (kind, [name.lower() for name in fields[1:count + 1]])
    if ports is None:
        raise RingNoiseError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise RingNoiseError(f"subcircuit {cell} has no .ends")
    missing = [ring for ring in NODES if not any(ring in nodes for _, nodes in devices.values())]
    if missing:
        raise RingNoiseError(f"{cell} has no nodes {missing}")
    return devices, ports


def device_groups(devices, ports):
    """{noisy element name: group} by where each element sits, from node names alone.

    ring: drain or source on a ring node. starving: drain or source on another node that a ring device's source
    or drain reaches. band: on a node coupled to a ring node through a capacitor. buffer: gate on a ring node or
    a terminal on the osc port. bias: every other noisy element (V-to-I, mirrors, their resistors)."""
    rings = set(NODES)
    supplies = {"vdd", "vss", "0"}
    channel = {name: (nodes[0], nodes[2]) for name, (kind, nodes) in devices.items() if kind == "n"}
    ring_devices = {name for name, ends in channel.items() if rings & set(ends)}
    ring_ends = {end for name in ring_devices for end in channel[name]} - rings - supplies
    coupled = set()
    for kind, nodes in devices.values():
        if kind == "c" and rings & set(nodes):
            coupled |= set(nodes) - rings - supplies
    output = "osc" if "osc" in ports else None
    groups = {}
    for name, (kind, nodes) in devices.items():
        if kind == "c":
            continue
        ends = set(channel.get(name, nodes))
        if name in ring_devices:
            groups[name] = "ring"
        elif ends & ring_ends:
            groups[name] = "starving"
        elif ends & coupled:
            groups[name] = "band"
        elif (kind == "n" and nodes[1] in rings) or (output and output in nodes):
            groups[name] = "buffer"
        else:
            groups[name] = "bias"
    return groups


def noise_vector(name):
    """ngspice's name for an element's output noise once the cell is flattened under the instance."""
    return f"onoise_{name[0]}.{INSTANCE}.{name}"


# reading ngspice output

def read_ascii_raw(path, names):
    """(frequency, {name: column}) from an ASCII raw file of one real plot. Every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise RingNoiseError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RingNoiseError(f"{path}: no variable or point count in its header") from None
    if header.get("Flags", "").lower() != "real":
        raise RingNoiseError(f"{path}: plot is not real ({header.get('Flags')!r})")
    if index + count + 1 >= len(lines) or lines[index + count + 1].strip() != "Values:":
        raise RingNoiseError(f"{path}: variable list does not end in Values:")
    variables = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(variables)):
            raise RingNoiseError(f"{path}: garbled variable line {line!r}")
        variables.append(fields[1].lower())
    values = []
    rows = [line.split() for line in lines[index + count + 2:] if line.strip()]
    if len(rows) != count * points:
        raise RingNoiseError(f"{path}: {len(rows)} value lines where {count} x {points} were expected")
    for number, fields in enumerate(rows):
        point, place = divmod(number, count)
        if (place == 0 and (len(fields) != 2 or fields[0] != str(point))) or (place and len(fields) != 1):
            raise RingNoiseError(f"{path}: garbled value line {' '.join(fields)!r} at point {point}")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise RingNoiseError(f"{path}: non-numeric value in {' '.join(fields)!r}") from None
    data = numpy.array(values).reshape(points, count)
    if not numpy.all(numpy.isfinite(data)):
        raise RingNoiseError(f"{path}: NaN or infinity")
    if variables[0] != "frequency":
        raise RingNoiseError(f"{path}: first variable is {variables[0]}, not frequency")
    missing = [name for name in names if name.lower() not in variables]
    if missing:
        raise RingNoiseError(f"{path}: no vectors {missing}")
    return data[:, 0], {name: data[:, variables.index(name.lower())] for name in names}


CAPACITANCE = re.compile(r"^capacitance\s+(\d+)\s+(\S+)\s*$", re.MULTILINE)


def parse_capacitance(text, count):
    found = {}
    for match in CAPACITANCE.finditer(text):
        point = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise RingNoiseError(f"capacitance at point {point} is not a number: {match.group(2)!r}") from None
        if point in found:
            raise RingNoiseError(f"capacitance at point {point} reported twice")
        if not 0 < value < 1e-9:
            raise RingNoiseError(f"capacitance at point {point} is {value:g} F")
        found[point] = value
    if sorted(found) != list(range(count)):
        raise RingNoiseError(f"capacitance reported at points {sorted(found)}, expected 0 to {count - 1}")
    return numpy.array([found[point] for point in range(count)])


SIDE = re.compile(r"^side\s+(\d+)\s+(\S+)\s+(.+?)\s*$", re.MULTILINE)
DRIVE = re.compile(r"^drive\s+(.+?)\s*$", re.MULTILINE)


def _numbers(text, count, what):
    fields = text.split()
    if len(fields) != count:
        raise RingNoiseError(f"{what}: {len(fields)} values where {count} were expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RingNoiseError(f"{what}: a value that is not a number in {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RingNoiseError(f"{what}: NaN or infinity in {text!r}")
    return values


def parse_sides(text, count, gates):
    """Signed gains (A/V) from each gate to the current into each ring node, array[point, node, gate], and each
    gate's gain from vctrl, from the side and drive lines of the noise run. The gains come from solving the
    pushes into every gate together, so a push that also moves another gate is accounted for."""
    gates = list(gates)
    if not gates:
        raise RingNoiseError("no starving gates")
    found = {}
    for match in SIDE.finditer(text):
        point, gate = int(match.group(1)), match.group(2).lower()
        if gate not in gates:
            raise RingNoiseError(f"side line for {gate}, which is not a starving gate")
        if (point, gate) in found:
            raise RingNoiseError(f"side line for {gate} at point {point} reported twice")
        found[(point, gate)] = _numbers(match.group(3), len(NODES) + len(gates), f"side {point} {gate}")
    missing = [(point, gate) for point in range(count) for gate in gates if (point, gate) not in found]
    if missing or len(found) != count * len(gates):
        raise RingNoiseError(f"side lines missing for {missing[:4]}" if missing else "side lines beyond the points")
    drives = DRIVE.findall(text)
    if len(drives) != 1:
        raise RingNoiseError(f"{len(drives)} drive lines where one was expected")
    drive = numpy.array(_numbers(drives[0], len(gates), "drive"))
    gains = numpy.zeros((count, len(NODES), len(gates)))
    for point in range(count):
        pushes = numpy.array([found[(point, gate)] for gate in gates])
        currents, voltages = pushes[:, :len(NODES)].T, pushes[:, len(NODES):].T
        if numpy.linalg.cond(voltages) > 1e6:
            raise RingNoiseError(f"the pushes at point {point} do not move the gates apart")
        gains[point] = currents @ numpy.linalg.inv(voltages)
    return gains, drive


def modulation_gains(isf_phases, isf, noise_phases, gains, qmax):
    """Hz/V of the ring's frequency from each gate, array[gate], for a gate voltage that moves slowly against
    the cycle: sum over nodes k of mean_t( Gamma_k(t) g_k(t) ) / (2 pi qmax), with g_k the signed gain from the
    gate to the current into node k. isf_phases, isf and noise_phases as in combine(), gains as parse_sides()
    gives them."""
    if qmax <= 0:
        raise RingNoiseError(f"qmax must be positive, got {qmax}")
    gains = numpy.asarray(gains, dtype=float)
    if gains.ndim != 3 or gains.shape[1] != len(noise_phases) or gains.shape[1] != len(isf):
        raise RingNoiseError("gains need one entry a point, a node and a gate")
    grid = (numpy.arange(FINE_GRID) + 0.5) / FINE_GRID
    result = numpy.zeros(gains.shape[2])
    for k in range(gains.shape[1]):
        gamma = periodic_interp(grid, isf_phases[k], isf[k])
        for gate in range(gains.shape[2]):
            result[gate] += float(numpy.mean(gamma * periodic_interp(grid, noise_phases[k], gains[:, k, gate])))
    return result / (2 * math.pi * qmax)


def frequency_density(squares, differences, weights):
    """|sum_j K_j T_j|^2 of one element from the magnitudes that .noise gives: squares[j] = |T_j|^2 at gate j
    and differences[(i, j)] = |T_i - T_j|^2 across each pair i < j, since 2 Re(T_i conj(T_j)) = |T_i|^2 +
    |T_j|^2 - |T_i - T_j|^2. weights K_j are real."""
    weights = [float(weight) for weight in weights]
    if len(squares) != len(weights):
        raise RingNoiseError("one density a gate and one weight a gate are needed")
    squares = [numpy.asarray(square, dtype=float) for square in squares]
    total = sum(weight ** 2 * square for weight, square in zip(weights, squares))
    for i in range(len(weights)):
        for j in range(i + 1, len(weights)):
            if (i, j) not in differences:
                raise RingNoiseError(f"no density across gates {i} and {j}")
            cross = squares[i] + squares[j] - numpy.asarray(differences[(i, j)], dtype=float)
            total = total + weights[i] * weights[j] * cross
    return numpy.maximum(total, 0.0)


def gate_pairs(gates):
    return [(i, j) for i in range(len(gates)) for j in range(i + 1, len(gates))]


def bias_transfers(folder, gates, names):
    """frequency and, for every element in names, its V^2/Hz at each gate and across each pair of gates, from the
    bias noise runs: ({name: [array a gate]}, {name: {(i, j): array}})."""
    vectors = [noise_vector(name) for name in names]
    frequency, squares, differences = None, {name: [] for name in names}, {name: {} for name in names}
    runs = [(gate, None, None) for gate in range(len(gates))] + [(i, j, (i, j)) for i, j in gate_pairs(gates)]
    for first, second, pair in runs:
        path = Path(folder) / bias_file(gates[first], None if second is None else gates[second])
        found, columns = read_ascii_raw(path, ["onoise_spectrum"] + vectors)
        if frequency is None:
            frequency = found
        elif found.size != frequency.size or not numpy.allclose(found, frequency, rtol=1e-9):
            raise RingNoiseError(f"{path.name}: frequencies differ from the first bias run")
        for name, vector in zip(names, vectors):
            if pair is None:
                squares[name].append(columns[vector] ** 2)
            else:
                differences[name][pair] = columns[vector] ** 2
    return frequency, squares, differences


def starving_gates(devices, groups):
    """The gate nodes of the starving devices, through which the bias chain reaches the ring."""
    gates = sorted({devices[name][1][1] for name, group in groups.items()
                    if group == "starving" and devices[name][0] == "n"})
    if not gates:
        raise RingNoiseError("no starving device with a gate")
    if set(gates) & set(NODES):
        raise RingNoiseError(f"a starving gate sits on a ring node: {gates}")
    return gates


# edges and the impulse sensitivity

def edges(time, waves_by_node, level):
    """{(node, edge): crossing times} for every ring node and both edges."""
    result = {}
    for ring in NODES:
        for edge in measure.EDGES:
            result[(ring, edge)] = measure.crossings(time, waves_by_node[ring], level, edge)
    return result


def mean_shift(reference, kicked, start, stop, period):
    """Mean delay of the kicked run's crossings in [start, stop] against the nearest reference crossing of the
    same node and edge. Raises when fewer than three crossings fall inside or one has no partner."""
    shifts = []
    for key, times in kicked.items():
        ref = reference[key]
        if ref.size == 0:
            raise RingNoiseError(f"the reference has no {key[1]} crossings on {key[0]}")
        for time in times[(times >= start) & (times <= stop)]:
            nearest = ref[numpy.argmin(numpy.abs(ref - time))]
            if abs(time - nearest) > period / 4:
                raise RingNoiseError(f"{key[0]} {key[1]} crossing at {time:.4e} s has no reference partner")
            shifts.append(time - nearest)
    if len(shifts) < 3:
        raise RingNoiseError(f"only {len(shifts)} crossings between {start:.4e} and {stop:.4e} s")
    return float(numpy.mean(shifts))


def phase_of(time, rises):
    """Phase in [0, 1) of time within the cycle of rises that holds it."""
    index = numpy.searchsorted(rises, time, side="right") - 1
    if index < 0 or index + 1 >= rises.size:
        raise RingNoiseError(f"time {time:.4e} s lies outside the rising edges")
    return float((time - rises[index]) / (rises[index + 1] - rises[index]))


def kick_sensitivity(reference, kicked, kicks, period, qmax):
    """ISF sample of each kick: [(node, phase, gamma, advance)], in kick order.

    kicks: [(node, centre, charge)] in time order. A kick's advance is the change of the mean crossing delay from
    the stretch before it to the stretch before the next kick (or the end of the run), read from READ_AFTER
    periods after the kick. Gamma = 2 pi (advance / T) (qmax / charge), so an advance (earlier crossings) is
    positive, and a kick of no charge gives NaN. The kick's phase is taken on its node's own rising edges of the
    reference, moved by the delay that the run had gathered before it."""
    times = [centre for _, centre, _ in kicks]
    if not times:
        raise RingNoiseError("no kicks")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RingNoiseError("kicks are not in time order")
    last = max((values.max() for values in kicked.values() if values.size), default=None)
    if last is None:
        raise RingNoiseError("the kicked run has no crossings")
    before = mean_shift(reference, kicked, times[0] - 2 * period, times[0] - READ_GUARD * period, period)
    samples = []
    for number, (ring, centre, charge) in enumerate(kicks):
        stop = times[number + 1] - READ_GUARD * period if number + 1 < len(times) else last
        after = mean_shift(reference, kicked, centre + READ_AFTER * period, stop, period)
        phase = phase_of(centre - before, reference[(ring, "rise")])
        advance = before - after
        gamma = 2 * math.pi * advance / period * qmax / charge if charge else float("nan")
        samples.append((ring, phase, gamma, advance))
        before = after
    return samples


def periodic_interp(x, phases, values):
    """Linear interpolation of samples over one period (phases in [0, 1)) at x, wrapping around."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phases.size < 2 or phases.size != values.size:
        raise RingNoiseError("need at least two samples of a periodic function")
    if numpy.any(phases < 0) or numpy.any(phases >= 1):
        raise RingNoiseError("phases must lie in [0, 1)")
    order = numpy.argsort(phases)
    phases, values = phases[order], values[order]
    if numpy.any(numpy.diff(phases) <= 0):
        raise RingNoiseError("two samples at the same phase")
    wrapped = numpy.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended = numpy.concatenate((values[-1:], values, values[:1]))
    return numpy.interp(numpy.mod(x, 1.0), wrapped, extended)


# device noise

def fit_white_flicker(frequency, density):
    """(a, b) of density = a + b / f, both at least zero, by least squares on the relative error."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.size != density.size:
        raise RingNoiseError("a spectrum needs at least three points and one value a point")
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(frequency > 0)):
        raise RingNoiseError("spectrum has a non-finite value or a frequency at or below zero")
    if numpy.any(density < 0):
        raise RingNoiseError("spectrum has a negative density")
    peak = density.max()
    if peak == 0:
        return 0.0, 0.0
    weight = 1 / numpy.maximum(density, peak * 1e-12)
    basis = numpy.column_stack((weight, weight / frequency))
    target = numpy.ones_like(density)
    candidates = []
    solution, *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if numpy.all(solution >= 0):
        candidates.append(solution)
    for column in range(2):
        only = basis[:, column]
        value = max(float(only @ target / (only @ only)), 0.0)
        candidates.append(numpy.array([value, 0.0]) if column == 0 else numpy.array([0.0, value]))
    best = min(candidates, key=lambda pair: float(numpy.sum((basis @ pair - target) ** 2)))
    return float(best[0]), float(best[1])


def combine(isf_phases, isf, noise_phases, white, flicker, qmax):
    """(white, flicker) coefficients of S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz, one-sided) for one
    noise source seen at the ring nodes.

    isf_phases, isf: samples of Gamma on each node's own phase (a list a node, or one list for every node).
    noise_phases[k], white[k], flicker[k]: the source's current density a + b / f (A^2/Hz, one-sided) into
    node k at the bias points, with the phases of those points on node k.

    From the paper named at the top, phase noise from white and 1/f sources, with the cyclostationary
    source's modulation folded into an effective ISF:
        white   = sum_k mean_t( Gamma_k(t)^2 a_k(t) ) / (4 pi^2 qmax^2)
        flicker = sum_k mean_t( Gamma_k(t) sqrt(b_k(t)) )^2 / (4 pi^2 qmax^2)
    so that L(f) = S_phi(f) / 2 = Gamma_rms^2 a / (2 qmax^2 (2 pi f)^2) for a constant Gamma and a. A source
    reaching several nodes is taken as independent at each, which holds for a device that drives one node."""
    if qmax <= 0:
        raise RingNoiseError(f"qmax must be positive, got {qmax}")
    nodes = len(white)
    if not (len(noise_phases) == len(flicker) == nodes):
        raise RingNoiseError("noise phases, white and flicker parts need one entry a node")
    if len(isf_phases) and numpy.ndim(isf_phases[0]) == 0:
        isf_phases, isf = [isf_phases] * nodes, [isf] * nodes
    grid = (numpy.arange(FINE_GRID) + 0.5) / FINE_GRID
    white_terms, flicker_terms = [], []
    for k in range(nodes):
        gamma = periodic_interp(grid, isf_phases[k], isf[k])
        if numpy.any(numpy.asarray(white[k]) < 0) or numpy.any(numpy.asarray(flicker[k]) < 0):
            raise RingNoiseError("negative noise density")
        a = periodic_interp(grid, noise_phases[k], white[k])
        amplitude = periodic_interp(grid, noise_phases[k], numpy.sqrt(flicker[k]))
        white_terms.append(float(numpy.mean(gamma ** 2 * a)))
        flicker_terms.append(float(numpy.mean(gamma * amplitude)))
    scale = 4 * math.pi ** 2 * qmax ** 2
    return sum(white_terms) / scale, sum(term ** 2 for term in flicker_terms) / scale


def phase_noise(sources, offset):
    """Total S_phi at offset (Hz) of {group: (white, flicker)}."""
    return sum(white / offset ** 2 + flicker / offset ** 3 for white, flicker in sources.values())


def figure_of_merit(s_phi, f0, power, offset=OFFSET_HZ):
    """L(offset) - 20 log10(f0 / offset) + 10 log10(power / 1 mW), with L = S_phi / 2."""
    if s_phi <= 0 or f0 <= 0 or power <= 0:
        raise RingNoiseError("figure of merit needs positive phase noise, frequency and power")
    return 10 * math.log10(s_phi / 2) - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


def limit_fom(temp_c):
    """Figure of merit of the single-ended CMOS ring's limit in "Jitter and phase noise in ring oscillators"
    (Hajimiri, Limotyrakis and Lee)."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return 10 * math.log10(8 / (3 * LIMIT_ETA) * kt / 1e-3 * LIMIT_VDD_OVER_VCHAR)


# schedule on the reference run

def offsets(reference):
    """Phase of each node's rising edge within the cycle of PHASE_NODE, from the settled part of the reference."""
    base = reference[(PHASE_NODE, "rise")]
    result = {}
    for ring in NODES:
        rises = reference[(ring, "rise")]
        at = rises[numpy.searchsorted(rises, base[SETTLE_CYCLES])]
        result[ring] = phase_of(at, base)
    return result


def kick_plan(kicks, shifts):
    """[(node, phase on the node's own edges, charge in units of the kick)] in the order they are given.

    Every node is kicked at kicks phases, visited in falling phase on the cycle of PHASE_NODE, so each kick
    can follow the one before it after just under two periods. Every HALF_EVERY-th kick of PHASE_NODE is
    repeated at once at half charge, and a last kick of no charge shows the numerical floor."""
    targets = [(ring, index / kicks) for ring in NODES for index in range(kicks)]
    targets.sort(key=lambda target: (-((target[1] + shifts[target[0]]) % 1.0), NODES.index(target[0])))
    plan = []
    for ring, phase in targets:
        plan.append((ring, phase, 1.0))
        if ring == PHASE_NODE and round(phase * kicks) % HALF_EVERY == 0:
            plan.append((ring, phase, 0.5))
    plan.append((PHASE_NODE, 0.5, 0.0))
    return plan


def schedule(reference, plan, charge, period):
    """[(node, centre, charge)]: each kick at the first time, at least MIN_SPACING periods after the one
    before it (the first after SETTLE_CYCLES), at which its node is at the planned phase."""
    earliest = reference[(PHASE_NODE, "rise")][SETTLE_CYCLES]
    kicks = []
    for ring, phase, share in plan:
        rises = reference[(ring, "rise")]
        index = max(int(numpy.searchsorted(rises, earliest, side="right")) - 1, 0)
        while True:
            if index + 1 >= rises.size:
                raise RingNoiseError(f"the reference ends before kick {len(kicks) + 1} of {len(plan)}")
            centre = rises[index] + phase * (rises[index + 1] - rises[index])
            if centre >= earliest:
                break
            index += 1
        kicks.append((ring, float(centre), share * charge))
        earliest = centre + MIN_SPACING * period
    return kicks


def bias_points(time, voltages, reference, count=BIAS_POINTS):
    """Times, node voltages and each node's own phase at count points of the cycle before the first kick."""
    starts = reference[(PHASE_NODE, "rise")]
    first, second = starts[SETTLE_CYCLES - 1], starts[SETTLE_CYCLES]
    times = first + (second - first) * numpy.arange(count) / count
    volts = numpy.array([[numpy.interp(at, time, voltages[ring]) for ring in NODES] for at in times])
    phases = numpy.array([[phase_of(at, reference[(ring, "rise")]) for at in times] for ring in NODES])
    return times, volts, phases


# one ngspice run through the operating-point starts

def run_first(make, folder, name):
    """Run make(latch, direct) through the oscillator sweep's ladder of starts. Returns log, CPU and the
    (latch, direct) start that served, for the runs that follow."""
    memo = {"start": 0}
    text, cpu = vco_sweep.run_starts(lambda max_step, latch, guess, direct: make(latch, direct), folder, name,
                                     max_steps=(MAX_STEP,), memo=memo)
    _, latch, direct = vco_sweep.starts()[memo["start"]]
    return text, cpu, (latch, direct)


def read_run(folder, name, level):
    time, columns = waves.read_unique(Path(folder) / f"{name}.dat", list(NODES) + ["supply"])
    return time, columns, edges(time, columns, level)


# the estimate

def device_noise(folder, points, groups):
    """Densities (A^2/Hz) from the noise runs: frequency and {name: array[point, node, f]} for every noisy cell
    element and 'load' (the rest of the circuit)."""
    names = sorted(groups)
    vectors = [noise_vector(name) for name in names]
    frequency = None
    density = {}
    for point in range(points):
        for index in range(len(NODES)):
            found, columns = read_ascii_raw(Path(folder) / f"noise_{point:02d}_{index}.raw",
                                            ["onoise_spectrum"] + vectors)
            if frequency is None:
                frequency = found
                density = {name: numpy.zeros((points, len(NODES), found.size)) for name in names + ["load"]}
            elif found.size != frequency.size or not numpy.allclose(found, frequency, rtol=1e-9):
                raise RingNoiseError(f"noise run {point}, node {index}: frequencies differ from the first run")
            total = columns["onoise_spectrum"] ** 2
            cell = numpy.zeros_like(total)
            for name, vector in zip(names, vectors):
                density[name][point, index] = columns[vector] ** 2
                cell += columns[vector] ** 2
            if numpy.any(cell > total * (1 + 1e-6)):
                raise RingNoiseError(f"noise run {point}, node {index}: the cell's parts exceed the total")
            density["load"][point, index] = numpy.maximum(total - cell, 0.0)
    return frequency, density


def bias_referral(referral, isf_phases, isf, noise_phases, qmax):
    """Every bias element referred to vctrl through its own gains to the starving gates, in V^2/Hz.

    An element reaches the ring only through the gates, so its part of the frequency noise is |sum_j K_j T_j|^2
    S, with T_j its transfer to gate j and K_j the ring's Hz/V from gate j (modulation_gains). vctrl itself
    reaches the gates with the drive gains G_j, so sum_j K_j G_j is the ring's Kvco as the ISF sees it, and each
    element is referred to vctrl by dividing by its square."""
    weights = modulation_gains(isf_phases, isf, noise_phases, referral["gains"], qmax)
    kvco = float(weights @ referral["drive"])
    if not kvco > 0:
        raise RingNoiseError(f"the starving gates give a Kvco of {kvco:.4g} Hz/V from the ISF")
    elements = {name: frequency_density(squares, referral["differences"][name], weights) / kvco ** 2
                for name, squares in referral["squares"].items()}
    return {"weights": weights, "kvco_hz_per_v": kvco, "elements": elements}


def group_sources(frequency, density, groups, isf_phases, isf, noise_phases, qmax, kvco, referral):
    """{group: (white, flicker)} of S_phi, and the bias group's referral.

    Every element but the bias group goes through its own ISF combination, node by node. The bias group's
    noise reaches the three nodes together through the starving gates, as vctrl does, so each of its elements is
    referred to vctrl through its own gains (bias_referral) and taken through the step's Kvco:
    S_phi = Kvco^2 S_v / f^2."""
    sources, by_isf = {}, {}
    points, nodes = len(noise_phases[0]), len(noise_phases)
    for name, values in density.items():
        group = groups.get(name, "load")
        if group == "bias":
            continue
        white = numpy.zeros((nodes, points))
        flicker = numpy.zeros((nodes, points))
        for point in range(points):
            for index in range(nodes):
                white[index, point], flicker[index, point] = fit_white_flicker(frequency, values[point, index])
        part = combine(isf_phases, isf, list(noise_phases), list(white), list(flicker), qmax)
        total = by_isf.get(group, (0.0, 0.0))
        by_isf[group] = (total[0] + part[0], total[1] + part[1])
    referred = None
    if any(group == "bias" for group in groups.values()):
        referred = bias_referral(referral, isf_phases, isf, noise_phases, qmax)
        a, b = fit_white_flicker(referral["frequency"], sum(referred["elements"].values()))
        referred["fit"] = (a, b)
        referred["frequency"] = referral["frequency"]
    for group in GROUPS:
        if group == "bias" and referred:
            a, b = referred["fit"]
            sources[group] = (kvco ** 2 * a, kvco ** 2 * b)
        elif group in by_isf:
            sources[group] = by_isf[group]
    return sources, referred


def plan_length(kicks):
    return len(NODES) * kicks + len(range(0, kicks, HALF_EVERY)) + 1


def ring_noise(env, band, vctrl, folder, kicks=KICKS, guess_hz=GUESS_HZ):
    """The free-running ring's phase noise at (band, vctrl), a model estimate. See the module's first lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 8 <= kicks <= 64:
        raise RingNoiseError(f"kicks must be 8 to 64, got {kicks}")
    vdd = env["vdd"]
    level = vdd / 2
    cpu = {}

    # frequency a step up in vctrl, for Kvco and the reference's length
    short = (SETTLE_CYCLES + KVCO_CYCLES + 4) / guess_hz
    _, spent, start = run_first(
        lambda latch, direct: transient_deck(circuit(env, band, vctrl + KVCO_STEP, latch, direct), short, [],
                                             "kvco"), folder, "kvco")
    cpu["kvco"] = spent
    _, _, stepped = read_run(folder, "kvco", level)
    stepped_rises = stepped[(PHASE_NODE, "rise")]
    if stepped_rises.size < SETTLE_CYCLES + 5:
        raise RingNoiseError(f"the Kvco run has {stepped_rises.size} rising edges, the ring is far below "
                             f"{guess_hz / 1e9:g} GHz")
    period = (stepped_rises[-1] - stepped_rises[SETTLE_CYCLES]) / (stepped_rises.size - 1 - SETTLE_CYCLES)

    # reference, from the start that served the Kvco run
    body = circuit(env, band, vctrl, *start)
    recovery = start == vco_sweep.starts()[-1][1:]
    stop = (SETTLE_CYCLES + 2.05 * plan_length(kicks) + 4) * period * 1.03
    _, spent = spicerun.run(transient_deck(body, stop, [], "reference"), folder, "reference",
                            thermal_recovery=recovery)
    cpu["reference"] = spent
    time, columns, reference = read_run(folder, "reference", level)
    rises = reference[(PHASE_NODE, "rise")]
    if rises.size < SETTLE_CYCLES + 10:
        raise RingNoiseError(f"the reference has only {rises.size} rising edges")
    count = min(stepped_rises.size, rises.size) - 1
    f_step = (count - SETTLE_CYCLES) / (stepped_rises[count] - stepped_rises[SETTLE_CYCLES])
    f_here = (count - SETTLE_CYCLES) / (rises[count] - rises[SETTLE_CYCLES])
    kvco = (f_step - f_here) / KVCO_STEP
    if kvco <= 0:
        raise RingNoiseError(f"frequency does not rise with vctrl: {f_here:.6e} Hz, then {f_step:.6e} Hz")
    period = 1 / f_here

    # noise at the cycle's bias points, and qmax
    times, volts, noise_phases = bias_points(time, columns, reference)
    devices, ports = vco_devices(Path(env["netlist"]).read_text())
    groups = device_groups(devices, ports)
    gates = starving_gates(devices, groups)
    bias = sorted(name for name, group in groups.items() if group == "bias")
    vectors = " ".join(["onoise_spectrum"] + [noise_vector(name) for name in sorted(groups)])
    bias_vectors = " ".join(["onoise_spectrum"] + [noise_vector(name) for name in bias])
    deck = noise_deck(body, volts, vdd, gates).replace("{vectors}", vectors).replace("{bias}", bias_vectors)
    for stale in list(folder.glob("noise_*.raw")) + list(folder.glob("bias_*.raw")):
        stale.unlink()
    log, spent = spicerun.run(deck, folder, "noise", thermal_recovery=recovery)
    cpu["noise"] = spent
    capacitance = parse_capacitance(log, len(times))
    frequency, density = device_noise(folder, len(times), groups)
    gains, drive = parse_sides(log, len(times), gates)
    bias_frequency, squares, differences = bias_transfers(folder, gates, bias)
    referral = {"gates": gates, "gains": gains, "drive": drive, "frequency": bias_frequency, "squares": squares,
                "differences": differences}

    # kicks against the reference
    plan = kick_plan(kicks, offsets(reference))
    kicks_at = schedule(reference, plan, 1.0, period)
    end = kicks_at[-1][1] + (READ_AFTER + READ_LENGTH) * period
    if end > rises[-1]:
        raise RingNoiseError("the reference ends before the last kick has been read")
    last = int(numpy.searchsorted(rises, end))
    first = SETTLE_CYCLES
    f0 = (last - first) / (rises[last] - rises[first])
    period = 1 / f0
    inside = (time >= rises[first]) & (time <= rises[last])
    swing = float(columns[PHASE_NODE][inside].max() - columns[PHASE_NODE][inside].min())
    qmax = float(capacitance.mean() * swing)
    power = measure.average_power(time, -columns["supply"], vdd, rises[first], rises[last])
    kicks_at = [(ring, centre, share * KICK_FRACTION * qmax) for ring, centre, share in kicks_at]
    _, spent = spicerun.run(transient_deck(body, stop, kicks_at, "kicked"), folder, "kicked",
                            thermal_recovery=recovery)
    cpu["kicked"] = spent
    _, _, kicked = read_run(folder, "kicked", level)
    samples = kick_sensitivity(reference, kicked, kicks_at, period, qmax)
    isf, checks = sensitivity_checks(samples, plan)

    sources, referred = group_sources(frequency, density, groups, [isf[ring][0] for ring in NODES],
                                      [isf[ring][1] for ring in NODES], noise_phases, qmax, kvco, referral)
    grid = (numpy.arange(FINE_GRID) + 0.5) / FINE_GRID
    fine = numpy.array([periodic_interp(grid, *isf[ring]) for ring in NODES])
    s_phi = phase_noise(sources, OFFSET_HZ)
    white = {group: (pair[0], 0.0) for group, pair in sources.items()}
    chain = {group: white[group] for group in ("ring", "starving") if group in white}
    result = {
        "f0_hz": float(f0),
        "power_w": float(power),
        "gamma_rms": float(numpy.sqrt(numpy.mean(fine ** 2))),
        "gamma_dc": float(numpy.mean(fine)),
        "qmax_c": qmax,
        "sources": sources,
        "fom_db": figure_of_merit(s_phi, f0, power),
        "cpu_s": sum(cpu.values()),
        "cpu_runs_s": cpu,
        "kvco_hz_per_v": float(kvco),
        "capacitance_f": float(capacitance.mean()),
        "swing_v": swing,
        "isf": {ring: [list(map(float, isf[ring][0])), list(map(float, isf[ring][1]))] for ring in NODES},
        "gamma_by_node": {ring: (float(numpy.sqrt(numpy.mean(row ** 2))), float(numpy.mean(row)))
                          for ring, row in zip(NODES, fine)},
        "checks": checks,
        "gates": gates,
        "gate_drive": {gate: float(value) for gate, value in zip(gates, drive)},
        "gate_gains_hz_per_v": ({gate: float(value) for gate, value in zip(gates, referred["weights"])}
                                if referred else {}),
        "kvco_isf_hz_per_v": referred["kvco_hz_per_v"] if referred else math.nan,
        "bias_elements_v": (element_levels(referred["frequency"], referred["elements"], OFFSET_HZ)
                            if referred else {}),
        "fom_white_db": figure_of_merit(phase_noise(white, OFFSET_HZ), f0, power),
        "fom_chain_db": figure_of_merit(phase_noise(chain, OFFSET_HZ), f0, power),
        "limit_fom_db": limit_fom(env.get("temp", 25.0)),
    }
    report(result, env)
    if checks["linearity"] > LINEARITY_LIMIT:
        raise RingNoiseError(f"half kicks move the ISF by {checks['linearity'] * 100:.1f}% of its peak, "
                             f"more than {LINEARITY_LIMIT * 100:g}%")
    if checks["floor"] > FLOOR_LIMIT:
        raise RingNoiseError(f"a kick of no charge shifts the ring by {checks['floor'] * 100:.1f}% of the largest "
                             f"shift, more than {FLOOR_LIMIT * 100:g}%")
    if referred and abs(referred["kvco_hz_per_v"] / kvco - 1) > KVCO_AGREEMENT:
        raise RingNoiseError(f"the starving gates' gains through the ISF give a Kvco of "
                             f"{referred['kvco_hz_per_v'] / 1e9:.3f} GHz/V against {kvco / 1e9:.3f} GHz/V from the "
                             f"10 mV step, more than {KVCO_AGREEMENT * 100:g}% apart")
    return result


def element_levels(frequency, elements, offset):
    """{element: V/sqrt(Hz) at vctrl at offset} of referred densities, log-log interpolated."""
    logs = numpy.log(frequency)
    return {name: float(math.sqrt(numpy.exp(numpy.interp(math.log(offset), logs,
                                                         numpy.log(numpy.maximum(values, 1e-300))))))
            for name, values in elements.items()}


def sensitivity_checks(samples, plan):
    """Each node's ISF {node: (phases, gamma)} from the full kicks, and the checks: the half kicks against their
    full twins, the spread between the nodes' functions and the kick of no charge, each as a fraction of the
    peak of Gamma or, for the floor, of the largest shift."""
    if len(samples) != len(plan):
        raise RingNoiseError(f"{len(samples)} kick results for {len(plan)} kicks")
    isf = {}
    for ring in NODES:
        chosen = [(sample[1], sample[2]) for sample, step in zip(samples, plan) if step[0] == ring and step[2] == 1.0]
        if len(chosen) < 4:
            raise RingNoiseError(f"only {len(chosen)} kicks on {ring}")
        chosen.sort()
        isf[ring] = (numpy.array([phase for phase, _ in chosen]), numpy.array([gamma for _, gamma in chosen]))
    peak = max(float(numpy.abs(values).max()) for _, values in isf.values())
    if peak <= 0:
        raise RingNoiseError("no kick moved the ring")
    halves = [(sample[0], sample[1], sample[2]) for sample, step in zip(samples, plan) if step[2] == 0.5]
    if not halves:
        raise RingNoiseError("no half kicks")
    linearity = max(abs(gamma - float(periodic_interp(phase, *isf[ring]))) for ring, phase, gamma in halves) / peak
    grid = (numpy.arange(FINE_GRID) + 0.5) / FINE_GRID
    fine = numpy.array([periodic_interp(grid, *isf[ring]) for ring in NODES])
    spread = float(numpy.sqrt(numpy.mean((fine - fine.mean(axis=0)) ** 2))) / peak
    nulls = [sample[3] for sample, step in zip(samples, plan) if step[2] == 0.0]
    if len(nulls) != 1:
        raise RingNoiseError(f"{len(nulls)} kicks of no charge where one was expected")
    largest = max(abs(sample[3]) for sample in samples)
    return isf, {"linearity": float(linearity), "spread": spread, "floor": abs(nulls[0]) / largest}


def report(result, env, out=sys.stderr):
    """The estimate and its cross-checks, as text."""
    def line(text):
        print(text, file=out)

    line(f"ring phase noise, model estimate from the ISF and .noise (no periodic noise analysis in ngspice), "
         f"{env.get('corner', '?')}")
    line(f"  f0 {result['f0_hz'] / 1e9:.4f} GHz, power {result['power_w'] * 1e3:.3f} mW, "
         f"Kvco {result['kvco_hz_per_v'] / 1e9:.3f} GHz/V")
    line(f"  Gamma rms {result['gamma_rms']:.3f}, mean {result['gamma_dc']:+.3f}, "
         f"qmax {result['qmax_c'] * 1e15:.2f} fC ({result['capacitance_f'] * 1e15:.2f} fF x {result['swing_v']:.3f} V)")
    checks = result["checks"]
    line(f"  checks against the peak of Gamma: half kicks {checks['linearity'] * 100:.1f}%, rms spread of the "
         f"nodes' functions {checks['spread'] * 100:.1f}%; numerical floor {checks['floor'] * 100:.2f}% "
         "of the largest shift")
    for ring, (rms, mean) in result["gamma_by_node"].items():
        line(f"  {ring}: Gamma rms {rms:.3f}, mean {mean:+.3f}")
    for offset in (1e6, 10e6):
        for group, (white, flicker) in result["sources"].items():
            value = white / offset ** 2 + flicker / offset ** 3
            line(f"  {group:9s} at {offset / 1e6:4g} MHz: S_phi {value:.3e} rad^2/Hz, "
                 f"L {10 * math.log10(value / 2) if value > 0 else float('-inf'):7.1f} dBc/Hz")
        total = phase_noise(result["sources"], offset)
        line(f"  {'total':9s} at {offset / 1e6:4g} MHz: S_phi {total:.3e} rad^2/Hz, "
             f"L {10 * math.log10(total / 2):7.1f} dBc/Hz")
    if result["gates"] and math.isfinite(result["kvco_isf_hz_per_v"]):
        gains = ", ".join(f"{gate} {result['gate_gains_hz_per_v'][gate] / 1e9:+.3f} GHz/V (vctrl to {gate} "
                          f"{result['gate_drive'][gate]:+.3f} V/V)" for gate in result["gates"])
        line(f"  starving gates through the ISF: {gains}; Kvco {result['kvco_isf_hz_per_v'] / 1e9:.3f} GHz/V "
             f"against {result['kvco_hz_per_v'] / 1e9:.3f} GHz/V from the 10 mV step")
        levels = sorted(result["bias_elements_v"].items(), key=lambda item: -item[1])
        total = math.sqrt(sum(value ** 2 for _, value in levels))
        line(f"  bias group at vctrl at 1 MHz, each element through its own gains: {total * 1e9:.1f} nV/rtHz ("
             + ", ".join(f"{name} {value * 1e9:.1f}" for name, value in levels) + ")")
    limit = result["limit_fom_db"]
    line(f"  FOM at 1 MHz {result['fom_db']:.1f} dB, of the white parts alone {result['fom_white_db']:.1f} dB, "
         f"of the ring and starving devices' white parts {result['fom_chain_db']:.1f} dB, against the "
         f"single-ended ring's limit {limit:.1f} dB")
    line(f"  CPU {result['cpu_s']:.0f} s (" + ", ".join(f"{name} {value:.0f} s"
                                                    for name, value in result["cpu_runs_s"].items()) + ")")
