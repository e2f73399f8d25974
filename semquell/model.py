import dataclasses
import math
import sys

from . import bench, netlist, trim
from .bench import BenchError

SIGNAL_HZ = trim.SIGNAL_HZ
LOW_HZ = 1e5
NOISE_HZ = (1e5, 1e6)  # more noise points, for the 1/f and 1/f^2 parts of each density
FREQUENCIES = {"low": LOW_HZ, "signal": SIGNAL_HZ}
MARKER = "semquell model code"
STEP_MARKER = "semquell model step"
STEPS = range(8)
MINUTES = 20
OSDI = "build/model/lna.osdi"
MODULE = "lna"

# Each port of a measured block is cut from its net. An inductor keeps the DC path to the
# neighbours and a 1 F capacitor drives the port at AC through a 1 ohm current sense.
PORTS = {
    "cg_in": "in", "cg_dcg": "dcg",
    "cs_in": "in", "cs_dcs": "dcs",
    "ld_dcg": "dcg", "ld_dcs": "dcs",
    "tg_dcg": "dcg", "tg_dcs": "dcs", "tg_op": "op", "tg_on": "on",
    "fp_gin": "op", "fp_out": None,
    "fn_gin": "on", "fn_out": None,
}
TWO_PORTS = {"cg": ("cg_in", "cg_dcg"), "cs": ("cs_in", "cs_dcs"), "ld": ("ld_dcg", "ld_dcs"),
             "fp": ("fp_gin", "fp_out"), "fn": ("fn_gin", "fn_out")}
DRIVES = {"first": [ports[0] for ports in TWO_PORTS.values()], "second": [ports[1] for ports in TWO_PORTS.values()]}
# The followers share vbsink, whose filter is no AC ground at 7 MHz, so they are driven in
# antiphase as in use; in phase, the sink line moves and the gain reads low.
ANTIPHASE = ("fn_gin", "fn_out")
NOISE_PORTS = ("cg_in", "cg_dcg", "cs_in", "cs_dcs", "ld_dcg", "ld_dcs", "fp_out", "fn_out")
SUPPLIES = ("cs", "loads", "dac", "bias", "tgc", "folp", "foln")
OP_NETS = {"in": "p_cg_in", "dcg": "p_cg_dcg", "dcs": "p_cs_dcs", "op": "p_tg_op", "on": "p_tg_on",
           "outp": "p_fp_out", "outn": "p_fn_out", "iref": "iref", "vbcs": "vbcs", "vdd": "vdd"}

# The stage is one four-port, each port driven alone, at each step. It is AC-coupled from
# the drains, so code 0 serves every code.
STAGE_PORTS = ("tg_dcg", "tg_dcs", "tg_op", "tg_on")

# DC SWEEPS
SWEEP_CG = 0.02       # V either side of the op, at M1's source
SWEEP_CS = 0.02       # at M2's gate, through vbcs
SWEEP_FOLLOWER = 0.2  # at the follower gate
SWEEP_OUTPUT = 0.03   # at the follower output, with its gate at rest
SWEEP_POINTS = 41
REACH = 3             # each fitted cubic holds out to this many sweep spans, and runs on at its slope beyond

# The time-gain pair is swept differentially at its gates at every step, wide enough to reach
# the largest current at each. Its polynomial is fitted where the current is within STAGE_SHARE
# of that largest, in relative error, so that the small-signal HD3 is kept beside the onset.
STAGE_SWEEP = 1.2     # V either side of zero
STAGE_GRID = 0.01
STAGE_ORDER = 7
STAGE_SHARE = 0.8
STAGE_TERMS = "bcdefg"  # the letters of the second- to seventh-order terms, as in gtb0 to gtg7

# TONES
# V of source EMF through 500 ohm at each step; the high step's tones give the gates about the
# same swing as the step-0 tones give the drains
TONE_EMFS = {0: (0.05, 0.1, 0.2), 7: (0.01, 0.02, 0.04)}
TONE_STEP = 1e-9
TONE_STOP = 6e-6      # 8 us moves the gains by 0.05 dB or less and costs half as long again
TONE_CYCLES = 10      # taken at the end of the run
TONE_MARKER = "semquell model tone"


# FIXTURE DECK

def fixture(setting):
    """The blocks wired as in the top cell, with each measured port cut out of its net."""
    lines = [
        f"Semquell model fit, block fixture, corner {setting.corner}",
        f'.include "{setting.header}"',
        *bench.circuit_files(setting),
        "",
        "* Without a shunt of 1 Tohm at every node each operating point at ff_cold needs gmin",
        "* stepping, which triples the fixture's run time there. The shunt moves the outputs by about 1 uV.",
        ".option rshunt=1e12",
        "",
        "* SUPPLIES AND REFERENCE",
        ".param bit0=0 bit1=0 bit2=0 bit3=0",
        f".param {' '.join(f'line{line}=0' for line in bench.STEP_LINES)}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ireference vdd iref dc 10u ac 0",
        *(f"vdd_{name} vdd sup_{name} 0" for name in SUPPLIES),
        "",
        "* TRIM BITS",
        *bench.trim_drive(),
        "",
        "* TIME-GAIN LINES",
        *bench.step_drive(),
        "",
        "* BLOCKS",
        "xbias sup_bias vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt bias",
        "xdac sup_dac vss vbunit trim0 trim1 trim2 trim3 vbcs trim_dac",
        "xcg p_cg_in p_cg_dcg vbcg vbsrc vss cg_stage",
        "xcs sup_cs p_cs_in p_cs_dcs vbcs vbp vss cs_stage",
        "xld sup_loads p_ld_dcg p_ld_dcs vss loads",
        f"xtg sup_tgc vss p_tg_dcg p_tg_dcs p_tg_op p_tg_on vbg vbt {' '.join(f't{line}' for line in bench.STEP_LINES)} tgc_stage",
        "xfp sup_folp vss p_fp_gin p_fp_out vbsink follower",
        "xfn sup_foln vss p_fn_gin p_fn_out vbsink follower",
        "",
        "* PORT FEEDS",
    ]
    for port, net in PORTS.items():
        if net:
            lines.append(f"lfeed_{port} p_{port} {net} 1e6")
        lines += [f"cfeed_{port} p_{port} a_{port} 1", f"rsense_{port} a_{port} b_{port} 1 noisy=0",
                  f"vdrive_{port} b_{port} 0 dc 0 ac 0"]
    return lines


def fixture_control():
    lines = ["", ".control", "set numdgt=10"]
    lines += ["", "alter @ireference[acmag] = 1", f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
              "let z_iref = v(iref)", "print z_iref", "alter @ireference[acmag] = 0", "destroy all"]
    for code in bench.CODES:
        lines += ["", f"echo {MARKER} {code}", *bench.select_code(code), "op"]
        lines += [f"let op_{name} = v({net})" for name, net in OP_NETS.items()]
        lines += [f"let op_sup_{name} = i(vdd_{name})" for name in SUPPLIES]
        lines += ["let op_supply = -i(vsupply)",
                  f"print {' '.join(f'op_{name}' for name in OP_NETS)} {' '.join(f'op_sup_{name}' for name in SUPPLIES)} op_supply",
                  "destroy all"]
        for band, hertz in FREQUENCIES.items():
            for drive, driven in DRIVES.items():
                lines += [f"alter @vdrive_{port}[acmag] = 1" for port in driven]
                lines += [f"alter @vdrive_{port}[acphase] = 180" for port in driven if port in ANTIPHASE]
                lines.append(f"ac lin 1 {hertz:g} {hertz:g}")
                names = []
                for port in (port for ports in TWO_PORTS.values() for port in ports):
                    lines += [f"let v_{band}_{drive}_{port} = v(p_{port})",
                              f"let i_{band}_{drive}_{port} = v(b_{port}) - v(a_{port})"]
                    names += [f"v_{band}_{drive}_{port}", f"i_{band}_{drive}_{port}"]
                lines += [f"print {' '.join(names)}", "destroy all"]
                lines += [f"alter @vdrive_{port}[acmag] = 0" for port in driven]
        for port in NOISE_PORTS:
            # the two-point run makes a second plot of integrated noise, so its spectra are one plot back
            lines += [f"noise v(a_{port},b_{port}) vdrive_{port} lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
                      f"let n_{port} = onoise_spectrum", f"print n_{port}", "destroy all",
                      f"noise v(a_{port},b_{port}) vdrive_{port} dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}", "setplot previous",
                      f"let nlow_{port} = onoise_spectrum[0]", f"let nmid_{port} = onoise_spectrum[1]",
                      f"print nlow_{port} nmid_{port}", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def select_step(step):
    """Control lines that raise t1 to t(step), lower the others and rebuild the circuit."""
    if step not in STEPS:
        raise BenchError(f"step {step} is outside 0 to 7")
    return [*(f"alterparam line{line}={int(line <= step)}" for line in bench.STEP_LINES), "reset"]


def stage_control():
    """The stage's four-port at every step (at 100 kHz too at step 0), and its differential output noise."""
    lines = ["", ".control", "set numdgt=10"]
    for step in STEPS:
        lines += ["", f"echo {STEP_MARKER} {step}", *select_step(step)]
        bands = FREQUENCIES.items() if step == 0 else [("signal", SIGNAL_HZ)]
        for band, hertz in bands:
            for driven in STAGE_PORTS:
                lines += [f"alter @vdrive_{driven}[acmag] = 1", f"ac lin 1 {hertz:g} {hertz:g}"]
                names = []
                for port in STAGE_PORTS:
                    lines += [f"let sv_{band}_{driven}_{port} = v(p_{port})",
                              f"let si_{band}_{driven}_{port} = v(b_{port}) - v(a_{port})"]
                    names += [f"sv_{band}_{driven}_{port}", f"si_{band}_{driven}_{port}"]
                lines += [f"print {' '.join(names)}", "destroy all", f"alter @vdrive_{driven}[acmag] = 0"]
        # The b nodes sit on the drive sources, so v(a_tg_op, a_tg_on) is the differential current.
        lines += [f"noise v(a_tg_op,a_tg_on) vdrive_tg_op lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
                  "let sn_diff = onoise_spectrum", "print sn_diff", "destroy all"]
        if step == 0:
            lines += [f"noise v(a_tg_op,a_tg_on) vdrive_tg_op dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}", "setplot previous",
                      "let snlow_diff = onoise_spectrum[0]", "let snmid_diff = onoise_spectrum[1]",
                      "print snlow_diff snmid_diff", "destroy all"]
    lines += [".endc", ".end"]
    return lines


# FIXTURE LOG

@dataclasses.dataclass
class CodeData:
    code: int
    op: dict        # DC voltages and supply currents
    y: dict         # {block: {band: 2 x 2 admittance matrix}}
    noise: dict     # {port: short-circuit noise current at 7 MHz, A/sqrt(Hz)}
    noise_low: dict  # {port: (the same at 100 kHz, at 1 MHz)}


@dataclasses.dataclass
class StepData:
    step: int
    y: dict         # {band: 4 x 4 admittance matrix over STAGE_PORTS}; 100 kHz at step 0 alone
    noise: float    # differential short-circuit output noise current at 7 MHz, A/sqrt(Hz)
    noise_low: tuple  # the same at 100 kHz and 1 MHz, step 0 alone


def solve2(matrix, right):
    """right . matrix^-1 for 2 x 2 complex matrices, as lists of rows."""
    (a, b), (c, d) = matrix
    determinant = a * d - b * c
    if abs(determinant) < 1e-30:
        raise BenchError("a port drive matrix is singular")
    inverse = [[d / determinant, -b / determinant], [-c / determinant, a / determinant]]
    return [[sum(right[row][k] * inverse[k][column] for k in range(2)) for column in range(2)] for row in range(2)]


def admittances(words, code):
    """{block: {band: Y}} from the port voltages and currents of the two drives."""
    found = {}
    for block, ports in TWO_PORTS.items():
        found[block] = {}
        for band in FREQUENCIES:
            voltages = [[complex(bench.need(words, f"v_{band}_{drive}_{port}", code)) for drive in DRIVES] for port in ports]
            currents = [[complex(bench.need(words, f"i_{band}_{drive}_{port}", code)) for drive in DRIVES] for port in ports]
            found[block][band] = solve2(voltages, currents)
    return found


def port_admittances(voltages, currents, what):
    """Y of an n-port from [port][drive] voltages and currents: Y . V = I, one row at a time."""
    transposed = [list(row) for row in zip(*voltages)]
    try:
        return [solve(transposed, list(row)) for row in currents]
    except ValueError:
        raise BenchError(f"{what}: the port drive matrix is singular") from None


def parse_stage(text):
    """[StepData] for the eight steps from the stage's log."""
    found = bench.blocks(text, STEP_MARKER, label="step")
    data = []
    for step in STEPS:
        if step not in found:
            raise BenchError(f"step {step} is missing from the stage log")
        words = bench.values(found[step])
        y = {}
        for band in (FREQUENCIES if step == 0 else ["signal"]):
            voltages = [[complex(bench.need(words, f"sv_{band}_{driven}_{port}", step, label="step")) for driven in STAGE_PORTS]
                        for port in STAGE_PORTS]
            currents = [[complex(bench.need(words, f"si_{band}_{driven}_{port}", step, label="step")) for driven in STAGE_PORTS]
                        for port in STAGE_PORTS]
            y[band] = port_admittances(voltages, currents, f"step {step}")
        noise = bench.need(words, "sn_diff", step, real=True, label="step")
        low = tuple(bench.need(words, name, step, real=True, label="step") for name in ("snlow_diff", "snmid_diff")) if step == 0 else ()
        data.append(StepData(step, y, noise, low))
    unknown = sorted(set(found) - set(STEPS))
    if unknown:
        raise BenchError(f"the stage log holds steps outside 0 to 7: {unknown}")
    return data


def parse_fixture(text):
    """([CodeData] for the 16 codes, iref impedance) from the fixture log."""
    head = text.split(f"{MARKER} 0", 1)[0]
    impedance = complex(bench.need(bench.values(head.splitlines()), "z_iref", "before 0"))
    found = bench.blocks(text, MARKER)
    data = []
    for code in bench.CODES:
        if code not in found:
            raise BenchError(f"code {code} is missing from the fixture log")
        words = bench.values(found[code])
        op = {name: bench.need(words, f"op_{name}", code, real=True) for name in OP_NETS}
        op.update({f"sup_{name}": bench.need(words, f"op_sup_{name}", code, real=True) for name in SUPPLIES})
        noise = {port: bench.need(words, f"n_{port}", code, real=True) for port in NOISE_PORTS}
        noise_low = {port: (bench.need(words, f"nlow_{port}", code, real=True), bench.need(words, f"nmid_{port}", code, real=True))
                     for port in NOISE_PORTS}
        data.append(CodeData(code, op, admittances(words, code), noise, noise_low))
    unknown = sorted(set(found) - set(bench.CODES))
    if unknown:
        raise BenchError(f"the fixture log holds codes outside 0 to 15: {unknown}")
    return data, impedance


# FITS

def polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients, lowest order first."""
    if len(xs) != len(ys) or len(xs) <= degree:
        raise ValueError(f"a fit of degree {degree} needs more than {degree} points, one y for each x")
    size = degree + 1
    normal = [[sum(x ** (row + column) for x in xs) for column in range(size)] for row in range(size)]
    right = [sum(y * x ** row for x, y in zip(xs, ys)) for row in range(size)]
    return solve(normal, right)


def solve(matrix, right):
    """x of matrix . x = right, by Gaussian elimination with partial pivoting."""
    size = len(right)
    normal, right = [list(row) for row in matrix], list(right)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(normal[row][pivot]))
        if abs(normal[best][pivot]) < 1e-300:
            raise ValueError("the fit is singular")
        normal[pivot], normal[best] = normal[best], normal[pivot]
        right[pivot], right[best] = right[best], right[pivot]
        for row in range(pivot + 1, size):
            factor = normal[row][pivot] / normal[pivot][pivot]
            normal[row] = [value - factor * top for value, top in zip(normal[row], normal[pivot])]
            right[row] -= factor * right[pivot]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        coefficients[row] = (right[row] - sum(normal[row][k] * coefficients[k] for k in range(row + 1, size))) / normal[row][row]
    return coefficients


def taylor(xs, ys, centre, span):
    """First, second and third derivative terms of y about centre, from a quartic over +-span (scaled for conditioning)."""
    points = [((x - centre) / span, y) for x, y in zip(xs, ys) if abs(x - centre) <= span * (1 + 1e-9)]
    if len(points) < 7:
        raise ValueError(f"only {len(points)} sweep points lie within {span:g} of {centre:g}")
    coefficients = polyfit([p[0] for p in points], [p[1] for p in points], 4)
    return [coefficients[order] / span ** order for order in (1, 2, 3)]


def high_pass_tau(low, signal, hertz=LOW_HZ, signal_hertz=SIGNAL_HZ):
    """Time constant of a first-order high-pass s*tau/(1 + s*tau) from its responses at two frequencies."""
    ratio = low / signal
    # 1/H = 1 + 1/(s*tau) at both frequencies, so ratio*(1 - j*u/w1) = 1 - j*u/w2 with u = 1/tau
    rate = (ratio - 1) / (1j * (ratio / (2 * math.pi * hertz) - 1 / (2 * math.pi * signal_hertz)))
    if not rate.real > 0 or abs(rate.imag) > 0.2 * rate.real:
        raise ValueError(f"the response at {hertz:g} Hz against {signal_hertz:g} Hz ({ratio:.4g}) is no first-order high-pass")
    return 1 / rate.real


def high_pass(hertz, tau):
    s = 2j * math.pi * hertz * tau
    return s / (1 + s)


def noise_shape(points):
    """(white, 1/f, 1/f^2) coefficients, none negative, of a density through (frequency, A^2/Hz) points.

    The last point, at the signal frequency, is met exactly; the others as closely as the shape
    allows, by relative error. A lower point that is not positive (a difference of correlated
    port noises) is left out.
    """
    if not points or not points[-1][1] > 0:
        raise BenchError(f"a noise density needs a positive value at the signal frequency, not {points}")
    points = [point for point in points[:-1] if point[1] > 0] + [points[-1]]
    best = None
    for terms in ((0, 1, 2), (0, 1), (0, 2), (1, 2), (0,), (1,), (2,)):
        if len(terms) > len(points):
            continue
        coefficients = shape_fit(points, terms)
        if coefficients is None or min(coefficients) < 0:
            continue
        error = sum((shape_value(coefficients, frequency) / value - 1) ** 2 for frequency, value in points)
        if best is None or error < best[0] - 1e-12:
            best = (error, coefficients)
    return best[1]


def shape_value(coefficients, frequency):
    return sum(coefficient / frequency ** order for order, coefficient in enumerate(coefficients))


def shape_fit(points, terms):
    """Coefficients of the chosen terms through the last point exactly, least squares in relative error elsewhere."""
    (last_frequency, last_value), others = points[-1], points[:-1]
    if len(terms) == 1:
        order = terms[0]
        coefficients = [0.0, 0.0, 0.0]
        coefficients[order] = last_value * last_frequency ** order
        return coefficients
    # write the first term from the exact condition, and fit the others in relative error
    head, rest = terms[0], terms[1:]
    rows, right = [], []
    for frequency, value in others:
        rows.append([(frequency ** -order - last_frequency ** -order * (last_frequency / frequency) ** head) / value for order in rest])
        right.append(1 - (last_value * (last_frequency / frequency) ** head) / value)
    size = len(rest)
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, right)) for i in range(size)]
    try:
        solution = solve(normal, vector)
    except ValueError:
        return None
    coefficients = [0.0, 0.0, 0.0]
    for order, value in zip(rest, solution):
        coefficients[order] = value
    coefficients[head] = (last_value - sum(coefficients[order] * last_frequency ** -order for order in rest)) * last_frequency ** head
    return coefficients


def transconductances(two_port, feedthrough):
    """Forward transfer at both frequencies with the feedthrough capacitance taken out."""
    return [two_port[band][1][0] + 2j * math.pi * hertz * feedthrough for band, hertz in (("low", LOW_HZ), ("signal", SIGNAL_HZ))]


def by_code(values, degree):
    return polyfit([float(code) for code in bench.CODES], values, degree)


def at_code(parameters, name, code):
    """A parameter fitted as a polynomial in the code (name_0, name_1, ...), at one code."""
    total, order = 0.0, 0
    while f"{name}_{order}" in parameters:
        total += parameters[f"{name}_{order}"] * code ** order
        order += 1
    return total


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def fit_small_signal(data, impedance):
    """Model parameters from the fixture: admittances at 7 MHz, high-pass corners from 100 kHz, noise and DC."""
    omega = 2 * math.pi * SIGNAL_HZ
    first = data[0]
    y = {block: {band: [[mean(d.y[block][band][r][c] for d in data) for c in range(2)] for r in range(2)]
                 for band in FREQUENCIES} for block in TWO_PORTS if block != "cs"}
    cg, loads, fp, fn = (y[block]["signal"] for block in ("cg", "ld", "fp", "fn"))
    parameters = {}

    # SUPPLY AND REFERENCE
    parameters["vdd0"] = first.op["vdd"]
    auxiliary = [d.op["sup_dac"] + d.op["sup_bias"] + d.op["sup_folp"] + d.op["sup_foln"] for d in data]
    parameters["iaux0"], parameters["iaux1"] = by_code(auxiliary, 1)
    parameters["iref0"] = 10e-6
    parameters["vref0"] = mean(d.op["iref"] for d in data)
    parameters["gref"] = (1 / impedance).real

    # LOADS
    parameters["rcg"] = 1 / loads[0][0].real
    parameters["rcs"] = 1 / loads[1][1].real

    # COMMON-GATE BRANCH
    parameters["vin0"] = mean(d.op["in"] for d in data)
    parameters["i1"] = mean((d.op["vdd"] - d.op["dcg"]) for d in data) / parameters["rcg"]
    parameters["go1"] = -cg[0][1].real
    parameters["gm1"] = -cg[1][0].real - parameters["go1"]
    parameters["cx1"] = -cg[0][1].imag / omega
    cin_cg = cg[0][0].imag / omega - parameters["cx1"]
    gsrc_cg = cg[0][0].real - parameters["gm1"] - parameters["go1"]
    parameters["cdcg"] = cg[1][1].imag / omega - parameters["cx1"] + loads[0][0].imag / omega

    # CANCELLING BRANCH
    cs = [d.y["cs"]["signal"] for d in data]
    parameters["ib_0"], parameters["ib_1"] = by_code([d.op["sup_cs"] for d in data], 1)
    current2 = [(d.op["vdd"] - d.op["dcs"]) / parameters["rcs"] + d.op["sup_cs"] for d in data]
    parameters["i2_0"], parameters["i2_1"], parameters["i2_2"] = by_code(current2, 2)
    parameters["cx2"] = mean(-matrix[0][1].imag / omega for matrix in cs)
    parameters["tau2"] = mean(high_pass_tau(*transconductances(d.y["cs"], parameters["cx2"])) for d in data)
    coupling = high_pass(SIGNAL_HZ, parameters["tau2"])
    transfer = [((matrix[1][0] + 1j * omega * parameters["cx2"]) / coupling).real for matrix in cs]
    parameters["k2_0"], parameters["k2_1"], parameters["k2_2"] = by_code(transfer, 2)
    parameters["go2_0"], parameters["go2_1"], parameters["go2_2"] = by_code([matrix[1][1].real for matrix in cs], 2)
    cin_cs = mean(matrix[0][0].imag / omega for matrix in cs) - parameters["cx2"]
    gsrc_cs = mean(matrix[0][0].real for matrix in cs)
    parameters["cdcs"] = mean(matrix[1][1].imag / omega for matrix in cs) - parameters["cx2"] + loads[1][1].imag / omega
    parameters["cin"] = cin_cg + cin_cs
    parameters["gsrc"] = gsrc_cg + gsrc_cs

    # FOLLOWERS
    parameters["cff"] = mean(-matrix[0][1].imag / omega for matrix in (fp, fn))
    parameters["gof"] = mean(matrix[1][1].real for matrix in (fp, fn))
    transfer = [-(matrix[1][0] + 1j * omega * parameters["cff"]).real for matrix in (fp, fn)]
    parameters["af1"] = mean(transfer) / parameters["gof"]
    parameters["cof"] = mean(matrix[1][1].imag / omega for matrix in (fp, fn)) - parameters["cff"]
    parameters["cinf"] = mean(matrix[0][0].imag / omega for matrix in (fp, fn)) - parameters["cff"]
    parameters["voutp0"] = mean(d.op["outp"] for d in data)
    parameters["voutn0"] = mean(d.op["outn"] for d in data)
    parameters["isf"] = mean(d.op[f"sup_{name}"] for d in data for name in ("folp", "foln"))

    # NOISE
    # Each density is white plus 1/f plus 1/f^2 (R_b2 and R_f seen through their coupling
    # capacitors), through its values at 100 kHz, 1 MHz and 7 MHz.
    def density(code_data, ports):
        def power(pick):
            return sum(sign * pick(d, port) ** 2 for d in code_data for sign, port in ports) / len(code_data)
        found = [power(lambda d, port: d.noise_low[port][0]), power(lambda d, port: d.noise_low[port][1]),
                 power(lambda d, port: d.noise[port])]
        return noise_shape(list(zip((*NOISE_HZ, SIGNAL_HZ), found)))

    m1, source = [(1, "cg_dcg")], [(1, "cg_in"), (-1, "cg_dcg"), (1, "cs_in")]
    for suffix, ports in (("1", m1), ("3", source), ("rcg", [(1, "ld_dcg")]), ("rcs", [(1, "ld_dcs")]),
                          ("f", [(0.5, "fp_out"), (0.5, "fn_out")])):
        parameters[f"sn{suffix}"], parameters[f"fn{suffix}"], parameters[f"gn{suffix}"] = density(data, ports)
    shapes = [density([d], [(1, "cs_dcs")]) for d in data]
    for index, prefix in enumerate(("sn2", "fn2", "gn2")):
        parameters[f"{prefix}_0"], parameters[f"{prefix}_1"] = by_code([shape[index] for shape in shapes], 1)
    return parameters


def stage_modes(y):
    """Per-side elements of the stage's four-port (dcg, dcs, op, on), averaged over its two halves.

    differential is the current into op per volt of dcg - dcs, and common the current into
    op and on together per volt of the inputs' mean.
    """
    return {
        "input": (y[0][0] + y[1][1]) / 2,
        "input_cross": (y[0][1] + y[1][0]) / 2,
        "output": (y[2][2] + y[3][3]) / 2,
        "differential": (y[2][0] - y[2][1] - y[3][0] + y[3][1]) / 4,
        "common": (y[2][0] + y[2][1] + y[3][0] + y[3][1]) / 2,
    }


def fit_stage(steps, tail_current):
    """The stage's parameters: coupling, input, one transconductance and noise ratio per step, output and noise."""
    omega = 2 * math.pi * SIGNAL_HZ
    if [d.step for d in steps] != list(STEPS):
        raise BenchError(f"the stage fit needs steps 0 to 7 in order, not {[d.step for d in steps]}")
    first = steps[0]
    signal, low = stage_modes(first.y["signal"]), stage_modes(first.y["low"])
    parameters = {}

    # COUPLING AND INPUT
    # The side driven from dcs drains op, so the current into op falls as dcg - dcs rises.
    if not signal["differential"].real < 0:
        raise BenchError(f"step 0: the stage's differential transconductance {-signal['differential']:.4g} S has the wrong sign")
    parameters["taug"] = high_pass_tau(low["differential"], signal["differential"])
    coupling = high_pass(SIGNAL_HZ, parameters["taug"])
    parameters["cinx"] = -signal["input_cross"].imag / omega
    parameters["gint"] = signal["input"].real / coupling.real
    parameters["cint"] = (signal["input"].imag - parameters["gint"] * coupling.imag) / omega - parameters["cinx"]

    # GAIN PER STEP, COMMON MODE AND OUTPUT
    for d in steps:
        forward = -stage_modes(d.y["signal"])["differential"] / coupling
        if not forward.real > 0:
            raise BenchError(f"step {d.step}: the stage's differential transconductance {forward:.4g} S has the wrong sign")
        parameters[f"gt{d.step}"] = abs(forward)
    common = signal["common"] / coupling
    parameters["gcm"], parameters["ccm"] = common.real, common.imag / omega
    parameters["got"] = signal["output"].real
    parameters["cot"] = signal["output"].imag / omega
    if not tail_current > 0:
        raise BenchError(f"the stage's tail current {tail_current:.4g} A is not positive")
    parameters["itl"] = tail_current

    # NOISE
    # A source from op to on of density S gives 4 S of differential short-circuit current.
    points = list(zip((*NOISE_HZ, SIGNAL_HZ), [value ** 2 / 4 for value in (*first.noise_low, first.noise)]))
    parameters["snt"], parameters["fnt"], parameters["gnt"] = noise_shape(points)
    for d in steps[1:]:
        parameters[f"rnt{d.step}"] = (d.noise / first.noise) ** 2
    return parameters


# DC SWEEPS

def sweep_file(name):
    return f"model_sweep_{name}.txt"


def biased(setting, title, op):
    """Title, models, cells, supplies and the bias block, with vbcs held at the fixture's operating point."""
    return [
        title,
        f'.include "{setting.header}"',
        *bench.circuit_files(setting),
        "",
        "* SUPPLIES AND BIAS",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ireference vdd iref 10u",
        "xbias vdd vss iref vbsrc vbcg vbunit vbp vbsink bias_vbcs vbg vbt bias",
        f"vhold_bias_vbcs bias_vbcs 0 dc {op['vbcs']:.9g}",
        "",
    ]


def sweep_deck(setting, data):
    """Each branch alone with its ports held at the fixture's operating point, swept about it."""
    op = data[0].op
    lines = [
        *biased(setting, f"Semquell model fit, DC sweeps, corner {setting.corner}", op),
        "* COMMON-GATE BRANCH",
        "xcg p_cg_in p_cg_dcg vbcg vbsrc vss cg_stage",
        f"vforce_cg_in p_cg_in 0 dc {op['in']:.9g}",
        f"vhold_cg_dcg p_cg_dcg 0 dc {op['dcg']:.9g}",
        "",
        "* CANCELLING BRANCH",
        "* The DAC is replaced by a source on vbcs, which sets M2's gate through R_b2. The bleed's",
        "* tracking input has its own source, held at the code's vbcs, so that the sweep moves M2 alone.",
        "* M2 drives R_CS as in use, so that its curvature includes the drain's own swing.",
        "xcs vdd p_cs_in p_cs_dcs p_cs_vbcs vbp vss cs_stage",
        f"vhold_cs_in p_cs_in 0 dc {op['in']:.9g}",
        f"vforce_cs_vbcs p_cs_vbcs 0 dc {op['vbcs']:.9g}",
        "xld vdd p_ld_dcg p_ld_dcs vss loads",
        f"vhold_ld_dcg p_ld_dcg 0 dc {op['dcg']:.9g}",
        "vmeter_cs_dcs p_ld_dcs p_cs_dcs 0",
        "",
        "* FOLLOWER",
        "xfp vdd vss p_fp_gin p_fp_out vbsink follower",
        f"vforce_fp_gin p_fp_gin 0 dc {op['op']:.9g}",
        "xfn vdd vss p_fn_gin p_fn_out vbsink follower",
        f"vhold_fn_gin p_fn_gin 0 dc {op['on']:.9g}",
        f"vforce_fn_out p_fn_out 0 dc {op['outn']:.9g}",
        "",
        ".control",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    def sweep(source, centre, span, vector, name):
        step = 2 * span / (SWEEP_POINTS - 1)
        return [f"dc {source} {centre - span:.9g} {centre + span + step / 2:.9g} {step:.9g}",
                f"let sweep_out = {vector}", f"wrdata {sweep_file(name)} sweep_out", "destroy all"]

    lines += sweep("vforce_cg_in", op["in"], SWEEP_CG, "-i(vhold_cg_dcg)", "cg")
    for d in data:
        lines += [f"alter vforce_cs_vbcs dc = {d.op['vbcs']:.9g}", f"alter vhold_bias_vbcs dc = {d.op['vbcs']:.9g}"]
        lines += sweep("vforce_cs_vbcs", d.op["vbcs"], SWEEP_CS, "i(vmeter_cs_dcs)", f"cs_{d.code}")
    lines += sweep("vforce_fp_gin", op["op"], SWEEP_FOLLOWER, "v(p_fp_out)", "follower")
    lines += sweep("vforce_fn_out", op["outn"], SWEEP_OUTPUT, "i(vforce_fn_out)", "output")
    lines += [".endc", ".end"]
    return lines


def stage_sweep_deck(setting, data):
    """The time-gain pair swept differentially at its gates, at every step in turn."""
    op = data[0].op
    lines = [
        *biased(setting, f"Semquell model fit, time-gain pair sweeps, corner {setting.corner}", op),
        "* TIME-GAIN STAGE",
        "* The coupling capacitors block a DC sweep from dcg and dcs, so the gates are forced by",
        "* their names inside the stage, about vbg. op and on are held, and their currents measured.",
        "* Forced gates need gmin stepping at every point at ff_cold, which costs about 50 s in",
        "* the deck of the other sweeps and 3 s in a deck of its own.",
        f".param {' '.join(f'line{line}=0' for line in bench.STEP_LINES)}",
        *bench.step_drive(),
        f"xtg vdd vss p_tg_dcg p_tg_dcs p_tg_op p_tg_on vbg vbt {' '.join(f't{line}' for line in bench.STEP_LINES)} tgc_stage",
        f"vhold_tg_dcg p_tg_dcg 0 dc {op['dcg']:.9g}",
        f"vhold_tg_dcs p_tg_dcs 0 dc {op['dcs']:.9g}",
        f"vmeter_tg_op p_tg_op 0 dc {op['op']:.9g}",
        f"vmeter_tg_on p_tg_on 0 dc {op['on']:.9g}",
        "vforce_tg_gates tg_split 0 dc 0",
        "bforce_tg_gate_g xtg.gate_g 0 v = v(vbg) + v(tg_split) / 2",
        "bforce_tg_gate_s xtg.gate_s 0 v = v(vbg) - v(tg_split) / 2",
        "",
        ".control",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for step in STEPS:
        lines += ["", *select_step(step),
                  f"dc vforce_tg_gates {-STAGE_SWEEP:.9g} {STAGE_SWEEP + STAGE_GRID / 2:.9g} {STAGE_GRID:.9g}",
                  "let sweep_out = (i(vmeter_tg_op) - i(vmeter_tg_on)) / 2",
                  f"wrdata {sweep_file(f'stage_{step}')} sweep_out", "destroy all"]
    return lines + [".endc", ".end"]


def read_columns(text, name):
    least = round(2 * STAGE_SWEEP / STAGE_GRID) + 1 if name.startswith("stage") else SWEEP_POINTS
    return bench.columns(text, f"sweep {name}", least=least)


def agrees(dc, ac, what, tolerance=0.1):
    if not (dc * ac > 0 and abs(dc / ac - 1) <= tolerance):
        raise BenchError(f"{what}: the DC sweep's slope {dc:.4g} disagrees with the small-signal value {ac:.4g}")


def fit_nonlinear(parameters, data, sweeps):
    """Second- and third-order terms of each branch, referred to the model's own control voltages."""
    # M1 against x = vin0 - V(in), which raises its current
    xs, ys = sweeps["cg"]
    first, second, third = taylor([-value for value in xs], ys, -data[0].op["in"], SWEEP_CG)
    agrees(first, parameters["gm1"] + parameters["go1"], "M1")
    parameters["gm1b"], parameters["gm1c"] = second, third
    parameters["span1"] = REACH * SWEEP_CG

    # M2 against its gate along its load line. The model's drain term is linear, so
    # (1 + go2 R_CS) takes the load line's curvature back to M2's own; kc scales it to the input.
    seconds, thirds = [], []
    for d in data:
        xs, ys = sweeps[f"cs_{d.code}"]
        load = 1 + at_code(parameters, "go2", d.code) * parameters["rcs"]
        first, second, third = (value * load for value in taylor(xs, ys, d.op["vbcs"], SWEEP_CS))
        small = at_code(parameters, "k2", d.code)
        if not 0.5 < small / first < 1.0:
            raise BenchError(f"code {d.code}: the input divider kc = {small / first:.3f} is outside 0.5 to 1")
        divider = small / first
        seconds.append(second * divider ** 2)
        thirds.append(third * divider ** 3)
    # M2's third-order term bends with the code as dcs falls, so a straight line misses it by 0.1 A/V^3.
    for name, values in (("k2b", seconds), ("k2c", thirds)):
        for order, value in enumerate(by_code(values, 3)):
            parameters[f"{name}_{order}"] = value
    parameters["span2"] = REACH * SWEEP_CS

    # time-gain pair at each step, against dcg - dcs through the coupling divider
    for step in STEPS:
        try:
            first, terms, edge, largest = stage_curve(*sweeps[f"stage_{step}"])
        except ValueError as error:
            raise BenchError(f"step {step}: {error}; are the stage's gates still named gate_g and gate_s?") from None
        divider = parameters[f"gt{step}"] / first
        if not 0.8 < divider < 1.05:
            raise BenchError(f"step {step}: the stage's coupling divider {divider:.3f} is outside 0.8 to 1.05")
        for order, (letter, term) in enumerate(zip(STAGE_TERMS, terms), 2):
            parameters[f"gt{letter}{step}"] = term * divider ** order
        parameters[f"spant{step}"] = edge / divider
        parameters[f"imax{step}"] = largest

    # follower, from its gate
    xs, ys = sweeps["follower"]
    first, second, third = taylor(xs, ys, data[0].op["op"], SWEEP_FOLLOWER)
    agrees(first, parameters["af1"], "follower gain")
    parameters["af2"], parameters["af3"] = second, third
    parameters["spanf"] = REACH * SWEEP_FOLLOWER

    # follower output against u = its open-circuit level less V(out), i.e. the current it pushes out
    xs, ys = sweeps["output"]
    first, second, third = taylor([-value for value in xs], ys, -data[0].op["outn"], SWEEP_OUTPUT)
    agrees(first, parameters["gof"], "follower output")
    parameters["gof2"], parameters["gof3"] = second, third
    parameters["spano"] = REACH * SWEEP_OUTPUT
    return parameters


def unclip(ratio):
    """The inverse of the model's limiter u / (1 + u^8)^(1/8), for a ratio within +-1."""
    if not abs(ratio) < 1:
        raise ValueError(f"{ratio:.6g} of the largest current cannot be unclipped")
    return ratio / (1 - ratio ** 8) ** 0.125


def stage_curve(xs, ys):
    """(slope, [second- to seventh-order terms], reach, largest current) of one step's sweep about zero.

    The current is first taken back through the model's limiter, so that the polynomial and the
    limiter together give the sweep. The polynomial is fitted within the reach, the least |x| at
    which the current passes STAGE_SHARE of its largest, in error relative to x^2. The sweep's
    centre is left out, because ngspice leaves it a rounding error away from zero.
    """
    if len(xs) != len(ys) or not xs:
        raise ValueError("the stage's sweep needs one current for each voltage")
    largest = max(abs(y) for y in ys)
    if not largest > 0:
        raise ValueError("the stage's sweep carries no current")
    edge = min(abs(x) for x, y in zip(xs, ys) if abs(y) > STAGE_SHARE * largest)
    points = [(x / edge, largest * unclip(y / largest)) for x, y in zip(xs, ys) if 1e-6 * edge < abs(x) < edge]
    if len(points) < 4 * STAGE_ORDER or min(u for u, _ in points) > -0.5 or max(u for u, _ in points) < 0.5:
        raise ValueError(f"only {len(points)} points of the sweep lie within {edge:g} V on both sides of zero")
    orders = range(1, STAGE_ORDER + 1)
    rows = [[u ** (order - 2) for order in orders] for u, _ in points]
    right = [y / u ** 2 for u, y in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(len(orders))] for i in range(len(orders))]
    vector = [sum(row[i] * value for row, value in zip(rows, right)) for i in range(len(orders))]
    first, *terms = (value / edge ** order for order, value in zip(orders, solve(normal, vector)))
    if not first > 0:
        raise ValueError(f"the slope is {first:.4g} A/V")
    return first, terms, edge, largest


# MODEL DECK

PARAMETERS = ("vdd0", "iaux0", "iaux1", "iref0", "vref0", "gref", "vin0", "cin", "gsrc",
              "i1", "gm1", "gm1b", "gm1c", "go1", "cx1", "rcg", "cdcg", "span1",
              "i2_0", "i2_1", "i2_2", "k2_0", "k2_1", "k2_2", "k2b_0", "k2b_1", "k2b_2", "k2b_3",
              "k2c_0", "k2c_1", "k2c_2", "k2c_3", "span2",
              "go2_0", "go2_1", "go2_2", "tau2", "cx2", "ib_0", "ib_1", "rcs", "cdcs",
              "taug", "gint", "cint", "cinx", *(f"gt{step}" for step in STEPS),
              *(f"gt{letter}{step}" for letter in STAGE_TERMS for step in STEPS),
              *(f"spant{step}" for step in STEPS), *(f"imax{step}" for step in STEPS),
              "gcm", "ccm", "itl", "got", "cot",
              "af1", "af2", "af3", "gof", "gof2", "gof3", "isf", "spanf", "spano",
              "cof", "cff", "cinf", "voutp0", "voutn0",
              "sn1", "sn3", "sn2_0", "sn2_1", "snrcg", "snrcs", "snf", "snt",
              "fn1", "fn3", "fn2_0", "fn2_1", "fnrcg", "fnrcs", "fnf", "fnt",
              "gn1", "gn3", "gn2_0", "gn2_1", "gnrcg", "gnrcs", "gnf", "gnt",
              *(f"rnt{step}" for step in STEPS[1:]))
CARD = "lna_fit"
M1_NOISE = tuple(f"onoise_{bench.MODEL_INSTANCE}_m1{part}" for part in ("", "_flicker", "_low"))


def card(parameters, name=CARD):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"the fit gave no {', '.join(missing)}")
    for key in PARAMETERS:
        if not math.isfinite(parameters[key]):
            raise BenchError(f"the fitted {key} is {parameters[key]}")
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in PARAMETERS]
    return lines


@dataclasses.dataclass
class ModelResult:
    code: int
    gain_db: float
    nf_db: float
    m1_noise: float


def subject(setting, what, parameters=None, osdi=None):
    """Testbench and the start of its control block, around the model when parameters are given, else the transistors."""
    if parameters is None:
        lines = bench.testbench(setting, f"Semquell LNA transistors {what}, corner {setting.corner}") + ["", ".control"]
    else:
        lines = bench.testbench(setting, f"Semquell LNA model {what}, corner {setting.corner}", model=(card(parameters), CARD))
        lines += ["", ".control", f"pre_osdi {osdi}"]
    return lines + ["set numdgt=10"]


def comparison_deck(setting, parameters=None, osdi=None):
    """Gain and noise at 7 MHz at the 16 codes, of the model when parameters are given, else of the transistors."""
    lines = subject(setting, "at 16 codes", parameters, osdi)
    for code in bench.CODES:
        lines += [
            *trim.signal_point(code, MARKER),
            f"noise v(outp,outn) vsrc lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g} 1",
            "print all",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return lines


def parse_comparison(text, m1_noise):
    """{code: ModelResult} from a comparison log; m1_noise(words, code) gives M1's output noise power."""
    found = bench.blocks(text, MARKER)
    results = {}
    for code in bench.CODES:
        if code not in found:
            raise BenchError(f"code {code} is missing from the log")
        words = bench.values(found[code])
        outp, outn, emf = (bench.need(words, name, code) for name in ("point_outp", "point_outn", "point_src"))
        output_noise = bench.need(words, "onoise_spectrum", code, real=True) ** 2
        gain = abs(outp - outn) / abs(emf)
        if not gain > 0:
            raise BenchError(f"code {code}: there is no differential gain")
        results[code] = ModelResult(code, trim.gain_db(outp, outn, emf), trim.noise_figure_db(output_noise, gain),
                                    m1_noise(words, code))
    unknown = sorted(set(found) - set(bench.CODES))
    if unknown:
        raise BenchError(f"the log holds codes outside 0 to 15: {unknown}")
    return results


def parse_model(text):
    return parse_comparison(text, lambda words, code: sum(bench.need(words, name, code, real=True) ** 2 for name in M1_NOISE))


def parse_transistors(text, devices):
    return parse_comparison(text, lambda words, code: trim.m1_noise(words, devices, code))


# COMPARISON

@dataclasses.dataclass
class Comparison:
    gain_error_db: float
    worst_code: int
    nf_error_db: float
    chosen: int           # by the trim search on the transistors
    model_chosen: int


def compare(model, transistors):
    """Worst gain difference over the codes, and the NF error and code choice at the transistors' chosen code."""
    codes = sorted(transistors)
    if sorted(model) != codes or not codes:
        raise BenchError(f"the model gives codes {sorted(model)} and the transistors {codes}")
    errors = {code: abs(model[code].gain_db - transistors[code].gain_db) for code in codes}
    if not all(math.isfinite(value) for value in errors.values()):
        raise BenchError("a gain difference is not a number")
    worst = max(codes, key=lambda code: (errors[code], -code))
    chosen = trim.choose(transistors.values()).code
    model_chosen = trim.choose(model.values()).code
    return Comparison(errors[worst], worst, abs(model[chosen].nf_db - transistors[chosen].nf_db), chosen, model_chosen)


def write_codes(path, model, transistors):
    lines = ["code,model_gain_db,transistor_gain_db,model_nf_db,transistor_nf_db,model_m1_noise,transistor_m1_noise"]
    for code in sorted(transistors):
        m, t = model[code], transistors[code]
        lines.append(f"{code},{m.gain_db:.4f},{t.gain_db:.4f},{m.nf_db:.4f},{t.nf_db:.4f},{m.m1_noise:.4e},{t.m1_noise:.4e}")
    path.write_text("\n".join(lines) + "\n")


# STEPS

def step_deck(setting, code, parameters=None, osdi=None):
    """Gain at 7 MHz at each step and one code, of the model when parameters are given, else of the transistors."""
    lines = subject(setting, "at eight steps", parameters, osdi) + bench.select_code(code)
    for step in STEPS:
        lines += ["", f"echo {STEP_MARKER} {step}", *select_step(step), f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
                  "let point_outp = v(outp)", "let point_outn = v(outn)", "let point_src = v(src)",
                  "print point_outp point_outn point_src", "destroy all"]
    return lines + [".endc", ".end"]


def parse_steps(text):
    """{step: differential gain in dB} from a step deck's log."""
    found = bench.blocks(text, STEP_MARKER, label="step")
    gains = {}
    for step in STEPS:
        if step not in found:
            raise BenchError(f"step {step} is missing from the log")
        words = bench.values(found[step])
        outp, outn, emf = (bench.need(words, name, step, label="step") for name in ("point_outp", "point_outn", "point_src"))
        if not abs(outp - outn) > 0 or not abs(emf) > 0:
            raise BenchError(f"step {step}: there is no differential gain")
        gains[step] = trim.gain_db(outp, outn, emf)
    unknown = sorted(set(found) - set(STEPS))
    if unknown:
        raise BenchError(f"the log holds steps outside 0 to 7: {unknown}")
    return gains


def step_error(model_gains, transistor_gains):
    """(largest |model - transistors| in dB, its step) over the eight steps. Equal errors go to the lower step."""
    if sorted(model_gains) != list(STEPS) or sorted(transistor_gains) != list(STEPS):
        raise BenchError(f"the model gives steps {sorted(model_gains)} and the transistors {sorted(transistor_gains)}")
    errors = {step: abs(model_gains[step] - transistor_gains[step]) for step in STEPS}
    if not all(math.isfinite(error) for error in errors.values()):
        raise BenchError("a step's gain difference is not a number")
    worst = max(STEPS, key=lambda step: (errors[step], -step))
    return errors[worst], worst


# TONES

def harmonics(times, values, hertz=SIGNAL_HZ, cycles=TONE_CYCLES, orders=3):
    """Peak amplitudes of the first harmonics over the last whole cycles, by correlation (trapezoids)."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs two or more points, one value for each time")
    start = times[-1] - cycles / hertz
    if times[0] > start + 1e-15:
        raise ValueError(f"the waveform is shorter than {cycles} cycles")
    points = [(t, v) for t, v in zip(times, values) if t >= start - 1e-15]
    if len(points) < 20 * cycles * orders:
        raise ValueError(f"{len(points)} points are too few for harmonic {orders}")
    span = points[-1][0] - points[0][0]
    amplitudes = []
    for order in range(1, orders + 1):
        omega = 2 * math.pi * hertz * order
        sine = cosine = 0.0
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            width = (t1 - t0) / 2
            sine += width * (v0 * math.sin(omega * t0) + v1 * math.sin(omega * t1))
            cosine += width * (v0 * math.cos(omega * t0) + v1 * math.cos(omega * t1))
        amplitudes.append(2 / span * math.hypot(sine, cosine))
    return amplitudes


def sine_source(lines, emf):
    source = "vsrc src 0 dc 0 ac 1"
    if source not in lines:
        raise BenchError("the testbench has no source line to drive")
    return [f"{source} sin(0 {emf:.9g} {SIGNAL_HZ:g})" if line == source else line for line in lines]


def tones():
    """(step, EMF) of every tone, in the order of the decks and the figures."""
    return [(step, emf) for step, emfs in TONE_EMFS.items() for emf in emfs]


def tone_file(name, index):
    return f"tone_{name}_{index}.txt"


def tone_deck(setting, code, name, parameters=None, osdi=None):
    """The amplifier at one code, driven by a 7 MHz tone at each step and EMF in turn; the model when parameters are given."""
    title = f"Semquell LNA {name}, large-signal tones, corner {setting.corner}"
    first = tones()[0][1]
    if parameters is None:
        lines = sine_source(bench.testbench(setting, title), first) + ["", ".control"]
    else:
        lines = sine_source(bench.testbench(setting, title, model=(card(parameters), CARD)), first)
        lines += ["", ".control", f"pre_osdi {osdi}"]
    lines += ["set numdgt=10", "set wr_singlescale", "set wr_vecnames", *bench.select_code(code), "save v(outp) v(outn)"]
    start = TONE_STOP - (TONE_CYCLES + 1) / SIGNAL_HZ
    step = None
    for index, (tone_step, emf) in enumerate(tones()):
        lines += ["", f"echo {TONE_MARKER} {index}"]
        if tone_step != step:
            lines += select_step(tone_step)
            step = tone_step
        lines += [f"alter @vsrc[sin] = [ 0 {emf:.9g} {SIGNAL_HZ:g} ]",
                  f"tran {TONE_STEP:g} {TONE_STOP:g} {start:.9g} {TONE_STEP:g}", "linearize",
                  "let tone_out = v(outp) - v(outn)", f"wrdata {tone_file(name, index)} tone_out", "destroy all"]
    return lines + [".endc", ".end"]


def tone_gains(folder, name):
    """Gain of the fundamental in dB of every tone, from the waveforms that a tone deck wrote."""
    gains = []
    for index, (_, emf) in enumerate(tones()):
        path = folder / tone_file(name, index)
        try:
            fundamental = harmonics(*bench.columns(bench.written(path), f"tone {path.name}"), orders=1)[0]
        except ValueError as error:
            raise BenchError(f"tone {path.name}: {error}") from None
        if not fundamental > 0:
            raise BenchError(f"tone {path.name}: the fundamental is zero")
        gains.append(20 * math.log10(fundamental / emf))
    return gains


def compression_error(model_gains, transistor_gains, picked=None):
    """(largest |model - transistors| in dB, index of its tone) over the tones whose indices are picked, else over all."""
    count = len(tones())
    if len(model_gains) != count or len(transistor_gains) != count:
        raise BenchError(f"{len(model_gains)} model and {len(transistor_gains)} transistor tones, not {count}")
    picked = range(count) if picked is None else list(picked)
    if not picked:
        raise BenchError("no tone is picked")
    errors = {index: abs(model_gains[index] - transistor_gains[index]) for index in picked}
    if not all(math.isfinite(error) for error in errors.values()):
        raise BenchError("a tone's gain difference is not a number")
    worst = max(picked, key=lambda index: (errors[index], -index))
    return errors[worst], worst


# MAIN

def fit(setting):
    """Fitted parameters at the run's corner, from the block fixture and the DC sweeps, also left as a card in the run folder."""
    text = bench.run(setting, "model_fixture", fixture(setting) + fixture_control(), MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("a fixture operating point fell back to ngspice's transient operating point")
    data, impedance = parse_fixture(text)
    parameters = fit_small_signal(data, impedance)
    text = bench.run(setting, "model_stage", fixture(setting) + stage_control(), MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("a stage operating point fell back to ngspice's transient operating point")
    parameters.update(fit_stage(parse_stage(text), mean(d.op["sup_tgc"] for d in data) / 2))
    bench.run(setting, "model_sweeps", sweep_deck(setting, data), MINUTES)
    bench.run(setting, "model_stage_sweep", stage_sweep_deck(setting, data), MINUTES)
    sweeps = {name: read_columns(bench.written(setting.folder / sweep_file(name)), name)
              for name in ["cg", "follower", "output", *(f"cs_{code}" for code in bench.CODES), *(f"stage_{step}" for step in STEPS)]}
    parameters = fit_nonlinear(parameters, data, sweeps)
    (setting.folder / f"{CARD}.model").write_text("\n".join(card(parameters)) + "\n")
    return parameters


def osdi_file(setting):
    path = setting.root / OSDI
    if not path.is_file():
        raise BenchError(f"{path} does not exist; run make model")
    return path


def transistor_results(setting):
    subcircuits, _ = bench.read_circuit(setting)
    devices = trim.m1_devices(subcircuits)
    text = bench.run(setting, "transistors", comparison_deck(setting), MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("an operating point fell back to ngspice's transient operating point")
    return parse_transistors(text, devices)


def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        osdi = osdi_file(setting)
        parameters = fit(setting)
        model = parse_model(bench.run(setting, "model", comparison_deck(setting, parameters, osdi), MINUTES))
        transistors = transistor_results(setting)
        comparison = compare(model, transistors)
        write_codes(setting.folder / "model_codes.csv", model, transistors)

        # steps and large-signal tones at the trim search's code
        code = comparison.chosen
        step_gains = {}
        for name, arguments in (("model", (parameters, osdi)), ("transistors", ())):
            text = bench.run(setting, f"{name}_steps", step_deck(setting, code, *arguments), MINUTES)
            if bench.FALLBACK.search(text):
                raise BenchError(f"an operating point of {name} steps fell back to ngspice's transient operating point")
            step_gains[name] = parse_steps(text)
        stepped, worst_step = step_error(step_gains["model"], step_gains["transistors"])
        for name, arguments in (("model", (parameters, osdi)), ("transistors", ())):
            text = bench.run(setting, f"{name}_tones", tone_deck(setting, code, name, *arguments), MINUTES)
            if bench.FALLBACK.search(text):
                raise BenchError(f"an operating point of {name} tones fell back to ngspice's transient operating point")
        model_tones = tone_gains(setting.folder, "model")
        transistor_tones = tone_gains(setting.folder, "transistors")
        compression, worst_tone = compression_error(model_tones, transistor_tones)
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    worst = comparison.worst_code
    print(f"# worst gain at code {worst}: model {model[worst].gain_db:.3f} dB, transistors {transistors[worst].gain_db:.3f} dB")
    print(f"# chosen code: transistors {comparison.chosen}, model {comparison.model_chosen}")
    print(f"code_match = {int(comparison.chosen == comparison.model_chosen)}")
    for (step, emf), m, t in zip(tones(), model_tones, transistor_tones):
        print(f"# tone at code {code}, step {step}, {emf:g} V EMF: model {m:.3f} dB, transistors {t:.3f} dB, difference {m - t:+.3f} dB")
    for step in TONE_EMFS:
        part, index = compression_error(model_tones, transistor_tones, [i for i, tone in enumerate(tones()) if tone[0] == step])
        print(f"# compression difference at step {step}: {part:.4f} dB, at {tones()[index][1]:g} V EMF")
    print(f"# largest compression difference at step {tones()[worst_tone][0]}, {tones()[worst_tone][1]:g} V EMF")
    for step in STEPS:
        print(f"# step {step} at code {code}: model {step_gains['model'][step]:.3f} dB, "
              f"transistors {step_gains['transistors'][step]:.3f} dB")
    print(f"# largest step difference at step {worst_step}")
    print(f"nf_error_db = {comparison.nf_error_db:.4f}")
    print(f"compression_error_db = {compression:.4f}")
    print(f"step_error_db = {stepped:.4f}")
    print(f"gain_error_db = {comparison.gain_error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
