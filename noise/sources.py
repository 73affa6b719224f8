"""Loop-side noise sources from .noise on the transistor cells: pump, filter resistor and the edges at the detector."""
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
# appended, so that benches/model.py never shadows the model driver in scripts/
sys.path.append(str(ROOT / "benches"))

import measure  # noqa: E402
import pump as pump_bench  # noqa: E402
import spicerun  # noqa: E402
from waves import read_unique  # noqa: E402

BOLTZMANN = 1.380649e-23
FREF = 250e6
PERIOD = 1 / FREF

# sweeps of .noise: decade start, stop, points a decade
LOOP_SWEEP = (1e3, 1e9, 10)
EDGE_SWEEP = (1e7, 1e12, 10)
# The pump's gated noise folds its density from every harmonic of the reference down into the band, and a
# window of 2% of the period reaches past 10 GHz, so its sweep goes on to 100 GHz.
PUMP_SWEEP = (1e3, 1e11, 10)
GATED_TOP_HZ = 2e8
WHITE_CHECK_HZ = 1e8

# a held stage output must sit this close to VDD/2
SWITCHING_TOLERANCE = 0.01
# DC sweeps of a held stage input
COARSE_STEP = "20m"
FINE_STEP = "1m"
# the last of the fine sweep's starts: from the bottom at half the step (at ff on the merged netlist the reference
# buffer's sweep from the bottom stopped at 0.35 V with "trouble with node xpfd.ref_inv" at 1 mV and ran at 0.5 mV)
HALF_STEP = "0.5m"
# the filter resistor against 4kTR1 through the filter, up to this offset
THERMAL_CHECK_HZ = 125e6
BAND_START_HZ = 1e6
THERMAL_TOLERANCE = 0.05

SOLVER = ["* ngspice 45 solves with KLU unless told otherwise, and KLU stops .noise on a singular matrix",
          ".options sparse"]
# Gmin stepping through vforce's open transmission gates can pass a singular matrix. A leak on every node avoids
# it, and a run that still meets one is repeated from a plain Newton start, then with the next, stronger leak in
# both ways (at tt with the bias chain at full current only the last was clean on the full netlist, and on the
# merged one the pump deck was clean only from a plain Newton start at 10 Gohm). 1 Gohm draws under 1 nA.
STARTS = ((1e10, False), (1e10, True), (1e9, False), (1e9, True))

# A fine sweep that starts near a stage's switching point can fail its operating point at ff (-40 C), and one
# that starts from the bottom reaches it by continuation, at five times the points.
START_FAILURES = ("singular matrix", "operating point could not", "op failed", "timestep too small")

# The inverting stages of each edge at the detector, in order: held input, output, edge of the output. The
# detector's NAND latch stages between its input and output inverters and the divider's dynamic flip-flop stage
# (ck to fbn) have no static switching point of their own, so they are left out. The divider's clock buffer is
# left out too, because its DC sweep through the counter's TSPC stages took almost two minutes and ended on a singular
# matrix, so the divider counts its output stage alone.
EDGE_PATHS = {
    "refbuf": [("ref_in", "xrefbuf.ref_mid", "fall"),
               ("xrefbuf.ref_mid", "ref", "rise")],
    "pfd": [("ref", "xpfd.ref_inv", "fall"),
            ("xpfd.up_low", "up", "rise"),
            ("fb", "xpfd.fb_inv", "fall"),
            ("xpfd.dn_low", "dn", "rise")],
    "mcounter": [("xmcounter.fbn", "fb", "rise")],
}
# divider codes at N = 20
MAIN_CODE = 10
CLOCK_HZ = 20 * FREF / 2
EDGE_RUN = 2 * PERIOD
# The edge run's step follows the edges. With trtol=1 the truncation error control resolves the detector's
# fastest nodes (1 ps from 40 to 60% of VDD) to within 6% of a 0.5 ps run and every output stage to within 1%,
# with 10 ps between edges, at half the CPU of a 1 ps maximum step. chgtol as in the loop decks.
EDGE_MAX_STEP = "10p"
EDGE_OPTIONS = ".option trtol=1 chgtol=1e-16"


class NoiseError(RuntimeError):
    pass


# reading .noise output

def read_noise(path, names):
    """(frequency, {name: density}) of a wrdata file written with wr_vecnames and without wr_singlescale, so that
    its header names every vector after its own frequency column. Densities are in V/sqrt(Hz) as ngspice writes
    them."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise NoiseError(f"need distinct vector names, got {names}")
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path} is empty")
    expected = [word for name in names for word in ("frequency", name)]
    header = lines[0].split()
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise NoiseError(f"{path}: header {header} where {expected} was expected")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields where {len(expected)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path} holds {len(rows)} frequencies")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise NoiseError(f"{path} holds NaN or infinity")
    frequency = data[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    for index, name in enumerate(names):
        if not numpy.array_equal(data[:, 2 * index], frequency):
            raise NoiseError(f"{path}: the frequency column of {name} differs from the first")
        if numpy.any(data[:, 2 * index + 1] < 0):
            raise NoiseError(f"{path}: {name} holds a negative density")
    return frequency, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def noise_lines(output, source, sweep, file_name, vectors, summary=False):
    """Control lines of one .noise run and its wrdata. The spectral plot is the one before the integrated one
    that the run leaves current."""
    start, stop, points = sweep
    return [f"noise {output} {source} dec {points} {start:g} {stop:g}" + (" 1" if summary else ""),
            "setplot previous", "set wr_vecnames", f"wrdata {file_name} " + " ".join(vectors)]


# integrals and conversions

def integrate(frequency, power):
    """Trapezoidal integral of a power density over its frequency points."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("a density needs two or more rising frequency points and one value each")
    return float(numpy.trapezoid(power, frequency))


def rms_voltage(frequency, density, white_at=FREF / 2):
    """rms of a stage's output noise over its own bandwidth: the white level at white_at, above the flicker
    corner, times the noise bandwidth (pi/2 times the -3 dB frequency) of a single pole. The density keeps
    falling slowly far above the pole, and we leave that tail out, since it lies beyond the edge's own speed."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("a density needs two or more rising frequency points and one value each")
    if not frequency[0] <= white_at <= frequency[-1]:
        raise NoiseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {white_at:g} Hz")
    logs = numpy.log(frequency)
    white = float(numpy.exp(numpy.interp(math.log(white_at), logs, numpy.log(numpy.maximum(density, 1e-300)))))
    if not white > 0:
        raise NoiseError("the output noise is zero")
    below = numpy.flatnonzero((frequency > white_at) & (density < white / math.sqrt(2)))
    if below.size == 0:
        raise NoiseError(f"the output noise does not fall 3 dB below its level at {white_at:g} Hz by"
                         f" {frequency[-1]:g} Hz")
    index = int(below[0])
    if index == 0 or frequency[index - 1] < white_at:
        raise NoiseError(f"the output noise is already 3 dB down just above {white_at:g} Hz")
    level = math.log(white / math.sqrt(2))
    upper, lower = math.log(density[index]), math.log(density[index - 1])
    corner = math.exp(logs[index - 1] + (lower - level) / (lower - upper) * (logs[index] - logs[index - 1]))
    return white * math.sqrt(math.pi / 2 * corner), corner


def edge_jitter(noise_rms, slew):
    """rms time error of one edge: the output noise voltage over the edge's slew in V/s."""
    if not (math.isfinite(noise_rms) and noise_rms >= 0 and math.isfinite(slew) and slew > 0):
        raise NoiseError(f"edge jitter needs a noise voltage and a positive slew, got {noise_rms} and {slew}")
    return noise_rms / slew


def gated_density(frequency, density, share, at, rate=FREF):
    """One-sided density at the frequencies at of a stationary noise (one-sided density on frequency) that is
    switched on for share of every period 1/rate. The rectangular window's Fourier coefficients are
    c_m = share sinc(m share), so the gated density is the sum over m of |c_m|^2 S(|f - m rate|). Harmonics past
    the sweep take the density at its last point, with the weight that Parseval leaves for them (share minus the
    weights summed), so a white density gives exactly share times its level."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    at = numpy.asarray(at, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("a density needs two or more rising frequency points and one value each")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise NoiseError("a density holds a zero, negative or non-finite value")
    if not 0 < share < 1:
        raise NoiseError(f"a gate open for {share} of the period")
    if at.size == 0:
        raise NoiseError("no frequency to give the gated density at")
    if at.min() < frequency[0] or at.max() > rate - frequency[0]:
        raise NoiseError(f"gated density asked for from {at.min():g} to {at.max():g} Hz, where {frequency[0]:g} to"
                         f" {rate - frequency[0]:g} Hz can be given")
    harmonics = int((frequency[-1] - at.max()) // rate)
    if harmonics < 1:
        raise NoiseError(f"the sweep ends at {frequency[-1]:g} Hz, short of the first harmonic of {rate:g} Hz")
    order = numpy.arange(-harmonics, harmonics + 1)
    weight = (share * numpy.sinc(order * share)) ** 2
    tail = share - float(weight.sum())
    offsets = numpy.abs(at[:, None] - order[None, :] * rate)
    logs = numpy.log(frequency)
    folded = numpy.exp(numpy.interp(numpy.log(offsets), logs, numpy.log(density)))
    return folded @ weight + max(tail, 0.0) * density[-1]


def sampled_phase_noise(jitter_s, rate=FREF):
    """One-sided phase noise in rad^2/Hz, flat up to rate/2, of an independent time error of jitter_s rms on
    every edge at rate, in radians of that rate."""
    if not (math.isfinite(jitter_s) and jitter_s >= 0 and rate > 0):
        raise NoiseError(f"bad edge jitter {jitter_s} or rate {rate}")
    return 8 * math.pi ** 2 * rate * jitter_s ** 2


def slew_at(time, wave, at, vdd, edge):
    """|dV/dt| of the edge through VDD/2 nearest to the time at, from its 40% and 60% crossings."""
    low = measure.crossings(time, wave, 0.4 * vdd, edge)
    high = measure.crossings(time, wave, 0.6 * vdd, edge)
    if low.size == 0 or high.size == 0:
        raise NoiseError(f"no {edge} edge through 40% and 60% of VDD")
    first, second = (low, high) if edge == "rise" else (high, low)
    before = first[first <= at]
    after = second[second >= at]
    if before.size == 0 or after.size == 0:
        raise NoiseError(f"the {edge} edge at {at:.4g} s does not pass both 40% and 60% of VDD")
    span = after[0] - before[-1]
    if not span > 0:
        raise NoiseError(f"the {edge} edge at {at:.4g} s has no width")
    return 0.2 * vdd / span


def thermal_density(frequency, r1, c1, c2, temp_c):
    """4kTR1 in V^2/Hz at vctrl through the filter alone: R1 in series with C1, C2 across both."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    shape = 1 / (1 + s * c2 * r1 + c2 / c1)
    return 4 * BOLTZMANN * (temp_c + 273.15) * r1 * numpy.abs(shape) ** 2


def thermal_error(frequency, density, r1, c1, c2, temp_c, up_to=THERMAL_CHECK_HZ):
    """Worst relative difference of the resistor's simulated V^2/Hz from 4kTR1 through the filter, up to up_to."""
    frequency = numpy.asarray(frequency, dtype=float)
    inside = frequency <= up_to
    if numpy.count_nonzero(inside) < 2:
        raise NoiseError(f"no frequency point up to {up_to:g} Hz")
    expected = thermal_density(frequency[inside], r1, c1, c2, temp_c)
    simulated = numpy.asarray(density, dtype=float)[inside] ** 2
    return float(numpy.max(numpy.abs(simulated / expected - 1)))


# decks

def _code_levels(code):
    if not 1 <= code <= 31:
        raise NoiseError(f"pump code {code} outside 1 to 31")
    return ["{vdd}" if code >> bit & 1 else "0" for bit in range(4, -1, -1)]


def _header(env, direct):
    lines = pump_bench.header(env)
    return [line for line in lines if line != ".option noopiter"] if direct else lines


def pump_deck(env, code, vctrl, leak=STARTS[0][0], direct=False):
    """bias, cp, ugb and vforce with up and dn both on and vctrl held at the lock voltage. The current into the
    holding source is the pump's Norton noise into the filter, read through a 1 V/A transresistance."""
    lines = _header(env, direct) + SOLVER + [f".option rshunt={leak:g}"]
    lines += ["vpwr vpwr 0 {vdd}", f"vhold vsweep 0 dc {vctrl:.6f} ac 1"]
    lines += pump_bench.pump_copy("n", code, 1, 1)
    lines += ["hsense sense 0 vmn 1", ".control"]
    lines += noise_lines("v(sense)", "vhold", PUMP_SWEEP, "pump_noise.txt", ["onoise_spectrum"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def filter_deck(env, code, vctrl, leak=STARTS[0][0], direct=False):
    """lpf on vctrl with the loop's other vctrl cells between edges (pump off, UGB, vforce open) and the long
    net's wire. A 1 MH choke from the lock voltage sets the DC point and leaves vctrl free above a few kHz."""
    lines = _header(env, direct) + SOLVER + [f".option rshunt={leak:g}"]
    lines += ["vpwr vpwr 0 {vdd}", f"vhold hold 0 dc {vctrl:.6f} ac 1", "lhold hold vsweep 1e6"]
    lines += pump_bench.pump_copy("f", code, 0, 0)
    lines += ["xlpf vcf 0 lpf", "cvctrl vcf 0 {10*cwire}", ".control"]
    lines += noise_lines("v(vcf)", "vhold", LOOP_SWEEP, "filter_noise.txt",
                         ["onoise_spectrum", "onoise_r.xlpf.r1"], summary=True)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def edge_circuit(env, code, vctrl, cells=tuple(EDGE_PATHS), held=None):
    """refbuf, pfd and the divider's mcounter as the loop joins them, with the pfd loading the other two and the
    pump loading the pfd. The reference arrives through 200 ohm with 30 ps edges, the mcounter's clock at N = 20
    through two inverters, as in the divider bench. With fewer cells, the pfd and its pump stay as the load.
    Without the pump, the pfd's operating point goes through a singular matrix at its output inverter."""
    clock = 1 / CLOCK_HZ
    bits = " ".join("vdd" if MAIN_CODE >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    icp = " ".join(f"c{bit}" for bit in range(4, -1, -1))
    lines = [f"* edges at the detector, corner {env['corner']}", f".include {env['header']}",
             f".include {env['netlist']}", ".option method=trap",
             "* 1 Gohm on every node gives the dynamic TSPC nodes a DC path",
             ".option rshunt=1e9 noopiter", *SOLVER,
             "vdd vdd 0 {vdd}", "vaux vaux 0 {vdd}",
             "xpfd ref fb up upb dn dnb vdd 0 pfd", "cref ref 0 {10*cwire}", "cfb fb 0 {10*cwire}"]
    if "refbuf" in cells:
        lines += [f"vrefs ref_source 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e}"
                  f" {PERIOD:.6e})",
                  "rref ref_source ref_in 200", "cref_in ref_in 0 {10*cwire}", "xrefbuf ref_in ref vdd 0 refbuf"]
    elif held != "ref":
        lines += ["vref ref 0 0"]
    if "mcounter" in cells:
        lines += [f"vclks clk_source 0 pulse(0 {{vdd}} {clock / 4:.4e} 15p 15p {clock / 2 - 15e-12:.4e} {clock:.4e})",
                  "rclk clk_source clk_in {50*rspread}",
                  "Ndrive1 clk_mid clk_in vaux vaux pmos_lvt l=20n nfin=3",
                  "Ndrive2 clk_mid clk_in 0 0 nmos_lvt l=20n nfin=3",
                  "Ndrive3 pout clk_mid vaux vaux pmos_lvt l=20n nfin=4",
                  "Ndrive4 pout clk_mid 0 0 nmos_lvt l=20n nfin=4",
                  "cclk_in clk_in 0 {cwire}", "cclk_mid clk_mid 0 {cwire}", "cpout pout 0 {cwire}",
                  f"xmcounter pout {bits} tc fb vdd 0 mcounter"]
    elif held != "fb":
        lines += ["vfb fb 0 0"]
    lines += [*[f"cload_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")],
              *[f"vc{bit} c{bit} 0 {level}" for bit, level in zip(range(4, -1, -1), _code_levels(code))],
              f"vhold hold 0 {vctrl:.6f}", "rhold hold vctrl 10",
              "xbias icp_ref vaux 0 bias",
              f"xcp up upb dn dnb vaux {icp} icp_ref vctrl dump vaux 0 cp",
              "xugb vctrl dump vaux 0 ugb", "cvctrl vctrl 0 {10*cwire}"]
    return lines


def edge_nodes():
    nodes = []
    for path in EDGE_PATHS.values():
        for held, output, _ in path:
            for node in (held, output):
                if node not in nodes:
                    nodes.append(node)
    return nodes


def edge_run_deck(env, code, vctrl):
    saves = [f"v({node})" for node in edge_nodes()]
    lines = edge_circuit(env, code, vctrl) + [EDGE_OPTIONS]
    lines += [".control", f"tran 1p {EDGE_RUN:.6e} 0 {EDGE_MAX_STEP}", "wrdata edges.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def sweep_deck(env, code, vctrl, cell, held, output, name, from_zero=False, step=FINE_STEP):
    """A DC sweep of a stage's held input finds where its output crosses VDD/2, and a finer sweep from 50 mV below
    (or from the bottom) is kept as an ASCII raw file. Holding an inner node by its hierarchical name also takes the
    noise of the stages before it out of the result."""
    vdd = env["vdd"]
    lines = edge_circuit(env, code, vctrl, (cell,), held)
    # The sweeps start at 5 mV, since a held node at exactly 0 V leaves the driving device at zero bias, and its
    # thermal node then meets a singular matrix in gmin stepping at ff. At tt the coarse sweep's 20 mV steps put
    # the crossing within 2 mV, and 1 mV steps of the fine sweep within 10 uV of those of a 250 uV sweep.
    lines += [f"vstage {held} 0 dc 0 ac 1", ".control",
              f"dc vstage 5m {vdd:.6f} {COARSE_STEP}",
              f"meas dc coarse when v({output})={vdd / 2:.6f}",
              "let low = 5m" if from_zero else "let low = coarse - 50m", f"let high = coarse + {COARSE_STEP}",
              f"dc vstage $&low $&high {step}",
              "set filetype=ascii", f"write {name}_sweep.raw"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stage_deck(env, code, vctrl, cell, held, output, name, level, voltages):
    """The stage at its switching point and .noise there. Every node starts from the sweep's voltages at that
    point, because from scratch the operating point fails at ff (-40 C): the stages after the held one sit near
    their own switching points, and the detector's latch behind them close to balance."""
    lines = edge_circuit(env, code, vctrl, (cell,), held)
    lines += [f"vstage {held} 0 dc {level:.9g} ac 1"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    lines += [".control", "op", f"print v({held}) v({output})"]
    lines += noise_lines(f"v({output})", "vstage", EDGE_SWEEP, f"{name}.txt", ["onoise_spectrum"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_raw_crossing(path, output, level):
    """(sweep value, {node: voltage}) where v(output) of an ASCII raw DC sweep first crosses level, interpolated
    between the two points around it. Device-internal nodes (with # in the name) and branch currents are left
    out."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    if points < 2 or len(values) != points * (count + 1):
        raise NoiseError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    try:
        table = numpy.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    lowered = [name.lower() for name in names]
    wanted = f"v({output})".lower()
    if wanted not in lowered:
        raise NoiseError(f"{path} has no {wanted}")
    above = table[:, lowered.index(wanted)] > level
    changes = numpy.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise NoiseError(f"{wanted} never crosses {level:.4f} V in {path}")
    index = int(changes[0])
    first, second = table[index], table[index + 1]
    column = lowered.index(wanted)
    fraction = (level - first[column]) / (second[column] - first[column])
    point = first + fraction * (second - first)
    voltages = {name[2:-1]: float(value) for name, value in zip(names[1:], point[1:])
                if name.lower().startswith("v(") and "#" not in name}
    return float(point[0]), voltages


def operating_value(log, node):
    """The value that the op's print gives for v(node)."""
    found = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise NoiseError(f"the run printed no operating value of v({node})")
    try:
        return float(found[-1])
    except ValueError:
        raise NoiseError(f"cannot read v({node}) = {found[-1]!r}") from None


# edge timing

def stage_slews(time, waves, path, vdd):
    """Slew of each stage's output at its last edge through VDD/2 in the run."""
    slews = []
    for _, output, edge in path:
        crossings = measure.crossings(time, waves[output], vdd / 2, edge)
        if crossings.size == 0:
            raise NoiseError(f"no {edge} edge of {output} in the edge run")
        slews.append(slew_at(time, waves[output], float(crossings[-1]), vdd, edge))
    return slews


# runs

def run_leaky(deck, folder, name, starts=STARTS, failures=("singular matrix",)):
    """(log, CPU seconds) of a deck made by deck(leak, direct), repeated with the next of starts after a failure
    whose message holds one of failures. Any other failure, or one at the last start, raises."""
    return spicerun.run_ladder(starts, lambda start: deck(*start), folder, name, failures,
                               lambda start: f"rerun with {start[0]:g} ohm on every node"
                               + (" from a plain Newton start" if start[1] else ""))


def run_stage(env, code, vctrl, cell, held, output, name, folder):
    """(log, CPU seconds) of one stage at its switching point: its sweep, then its operating point and .noise."""
    folder = Path(folder)
    sweep = folder / f"{name}_sweep.raw"
    sweep.unlink(missing_ok=True)
    # each run removes the last one's sweep file before it starts
    starts = ((False, FINE_STEP, ""), (True, FINE_STEP, "from the bottom"),
              (True, HALF_STEP, f"from the bottom in {HALF_STEP}V steps"))
    _, cpu = spicerun.run_ladder(
        starts, lambda start: sweep_deck(env, code, vctrl, cell, held, output, name, start[0], start[1]), folder,
        f"{name}_sweep", START_FAILURES, lambda start: f"the fine sweep starts again {start[2]}")
    level, voltages = read_raw_crossing(sweep, output, env["vdd"] / 2)
    log, spent = spicerun.run(stage_deck(env, code, vctrl, cell, held, output, name, level, voltages), folder, name)
    return log, cpu + spent


def run_pump(env, code, vctrl, reset_s, folder):
    """Pump current noise in A^2/Hz as the filter sees it, gated on for the detector's reset overlap of every
    reference period."""
    _, cpu = run_leaky(lambda leak, direct: pump_deck(env, code, vctrl, leak, direct), folder, "pump_noise")
    frequency, columns = read_noise(Path(folder) / "pump_noise.txt", ["onoise_spectrum"])
    share = reset_s / PERIOD
    if not 0 < share < 1:
        raise NoiseError(f"pump on for {reset_s} s of a {PERIOD} s period")
    stationary = columns["onoise_spectrum"] ** 2
    kept = frequency[frequency <= GATED_TOP_HZ]
    gated = gated_density(frequency, stationary, share, kept)
    near = int(numpy.argmin(numpy.abs(numpy.log(kept / WHITE_CHECK_HZ))))
    return {"frequency_hz": kept, "current_a2": gated, "on_share": share, "stationary_a2": stationary,
            "sweep_hz": frequency, "white_share": float(gated[near] / (share * stationary[near])), "cpu_s": cpu}


def run_filter(env, code, vctrl, filter_params, folder):
    """The filter resistor's noise at vctrl in V^2/Hz, open loop, checked against 4kTR1 through the filter."""
    _, cpu = run_leaky(lambda leak, direct: filter_deck(env, code, vctrl, leak, direct), folder, "filter_noise")
    names = ["onoise_spectrum", "onoise_r.xlpf.r1"]
    frequency, columns = read_noise(Path(folder) / "filter_noise.txt", names)
    r1, c1, c2 = (filter_params[key] for key in ("r1_ohm", "c1_f", "c2_f"))
    error = thermal_error(frequency, columns["onoise_r.xlpf.r1"], r1, c1, c2, env["temp"])
    if error > THERMAL_TOLERANCE:
        raise NoiseError(f"R1's noise at vctrl differs from 4kTR1 through the filter by {error * 100:.1f}%")
    inside = (frequency >= BAND_START_HZ) & (frequency <= THERMAL_CHECK_HZ)
    others = float(numpy.max(columns["onoise_spectrum"][inside] ** 2 / columns["onoise_r.xlpf.r1"][inside] ** 2) - 1)
    return {"frequency_hz": frequency, "voltage_v2": columns["onoise_r.xlpf.r1"] ** 2, "thermal_error": error,
            "other_cells_share": others, "cpu_s": cpu}


def run_edges(env, code, vctrl, folder):
    """{cell: rms time error of its edges at the detector} and the stages behind them."""
    folder = Path(folder)
    vdd = env["vdd"]
    text, saves = edge_run_deck(env, code, vctrl)
    _, cpu = spicerun.run(text, folder, "edges")
    transient = cpu
    time, columns = read_unique(folder / "edges.txt", [re.sub(r"\W", "_", save) for save in saves])
    waves = {node: columns[re.sub(r"\W", "_", f"v({node})")] for node in edge_nodes()}

    cells, stages = {}, []
    for cell, path in EDGE_PATHS.items():
        total = 0.0
        for index, ((held, output, edge), slew) in enumerate(zip(path, stage_slews(time, waves, path, vdd))):
            name = f"{cell}_{index}"
            log, spent = run_stage(env, code, vctrl, cell, held, output, name, folder)
            cpu += spent
            held_at, output_at = operating_value(log, held), operating_value(log, output)
            if abs(output_at - vdd / 2) > SWITCHING_TOLERANCE * vdd:
                raise NoiseError(f"{output} sits at {output_at:.4f} V with {held} held at {held_at:.4f} V,"
                                 " not at VDD/2")
            frequency, density = read_noise(folder / f"{name}.txt", ["onoise_spectrum"])
            noise, corner = rms_voltage(frequency, density["onoise_spectrum"])
            jitter = edge_jitter(noise, slew)
            stages.append({"cell": cell, "held": held, "output": output, "edge": edge, "switching_v": held_at,
                           "noise_v": noise, "corner_hz": corner, "slew_v_per_s": slew, "jitter_s": jitter,
                           "cpu_s": spent})
            total += jitter ** 2
        cells[cell] = math.sqrt(total)
    return {"jitter_s": cells, "stages": stages, "cpu_s": cpu, "transient_cpu_s": transient}


def loop_sources(env, params, code, vctrl, folder):
    """Every loop-side source at one band, trim code and lock voltage, one ngspice run at a time."""
    folder = Path(folder)
    pump = run_pump(env, code, vctrl, params["pump"]["reset_s"], folder / "pump")
    lpf = run_filter(env, code, vctrl, params["filter"], folder / "filter")
    edges = run_edges(env, code, vctrl, folder / "edges")
    parts = {"pump": pump["cpu_s"], "filter": lpf["cpu_s"], "edge transient": edges["transient_cpu_s"],
             "edge stages": edges["cpu_s"] - edges["transient_cpu_s"]}
    return {"pump": pump, "filter": lpf, "edges": edges, "cpu_s": sum(parts.values()), "cpu_parts_s": parts}
