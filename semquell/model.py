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
MINUTES = 20
OSDI = "build/model/lna.osdi"
MODULE = "lna"

# Each port of a measured block is cut from its net. An inductor keeps the DC path to the
# neighbours and a 1 F capacitor drives the port at AC through a 1 ohm current sense.
PORTS = {
    "cg_in": "in", "cg_dcg": "dcg",
    "cs_in": "in", "cs_dcs": "dcs",
    "ld_dcg": "dcg", "ld_dcs": "dcs",
    "fp_gin": "dcg", "fp_out": None,
    "fn_gin": "dcs", "fn_out": None,
}
TWO_PORTS = {"cg": ("cg_in", "cg_dcg"), "cs": ("cs_in", "cs_dcs"), "ld": ("ld_dcg", "ld_dcs"),
             "fp": ("fp_gin", "fp_out"), "fn": ("fn_gin", "fn_out")}
DRIVES = {"first": [ports[0] for ports in TWO_PORTS.values()], "second": [ports[1] for ports in TWO_PORTS.values()]}
# The followers share vbf and vbsink, whose filters are no AC ground at 7 MHz, so they are
# driven in antiphase as in use; in phase, the sink line moves and the gain reads 2 % low.
ANTIPHASE = ("fn_gin", "fn_out")
NOISE_PORTS = ("cg_in", "cg_dcg", "cs_in", "cs_dcs", "ld_dcg", "ld_dcs", "fp_out", "fn_out")
SUPPLIES = ("cs", "loads", "dac", "bias", "folp", "foln")
OP_NETS = {"in": "p_cg_in", "dcg": "p_cg_dcg", "dcs": "p_cs_dcs", "outp": "p_fp_out", "outn": "p_fn_out",
           "iref": "iref", "vbcs": "vbcs", "vbf": "vbf", "vdd": "vdd"}

# DC SWEEPS
SWEEP_CG = 0.02       # V either side of the op, at M1's source
SWEEP_CS = 0.02       # at M2's gate, through vbcs
SWEEP_FOLLOWER = 0.2  # at the follower gate, through vbf
SWEEP_OUTPUT = 0.03   # at the follower output, with its gate at rest
SWEEP_POINTS = 41


# FIXTURE DECK

def fixture(setting):
    """The blocks wired as in the top cell, with each measured port cut out of its net."""
    lines = [
        f"Semquell model fit, block fixture, corner {setting.corner}",
        f'.include "{setting.header}"',
        *bench.circuit_files(setting),
        "",
        "* SUPPLIES AND REFERENCE",
        ".param bit0=0 bit1=0 bit2=0 bit3=0",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ireference vdd iref dc 10u ac 0",
        *(f"vdd_{name} vdd sup_{name} 0" for name in SUPPLIES),
        "",
        "* TRIM BITS",
        *bench.trim_drive(),
        "",
        "* BLOCKS",
        "xbias sup_bias vss iref vbsrc vbcg vbunit vbp vbf vbsink vbcs bias",
        "xdac sup_dac vss vbunit trim0 trim1 trim2 trim3 vbcs trim_dac",
        "xcg p_cg_in p_cg_dcg vbcg vbsrc vss cg_stage",
        "xcs sup_cs p_cs_in p_cs_dcs vbcs vbp vss cs_stage",
        "xld sup_loads p_ld_dcg p_ld_dcs vss loads",
        "xfp sup_folp vss p_fp_gin p_fp_out vbf vbsink follower",
        "xfn sup_foln vss p_fn_gin p_fn_out vbf vbsink follower",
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
                for port in PORTS:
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


# FIXTURE LOG

@dataclasses.dataclass
class CodeData:
    code: int
    op: dict        # DC voltages and supply currents
    y: dict         # {block: {band: 2 x 2 admittance matrix}}
    noise: dict     # {port: short-circuit noise current at 7 MHz, A/sqrt(Hz)}
    noise_low: dict  # {port: (the same at 100 kHz, at 1 MHz)}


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
    parameters["tauf"] = mean(high_pass_tau(*transconductances(y[block], parameters["cff"])) for block in ("fp", "fn"))
    coupling = high_pass(SIGNAL_HZ, parameters["tauf"])
    parameters["gof"] = mean(matrix[1][1].real for matrix in (fp, fn))
    transfer = [-((matrix[1][0] + 1j * omega * parameters["cff"]) / coupling).real for matrix in (fp, fn)]
    parameters["af1"] = mean(transfer) / parameters["gof"]
    parameters["cof"] = mean(matrix[1][1].imag / omega for matrix in (fp, fn)) - parameters["cff"]
    parameters["cinf"] = mean(matrix[0][0].imag / omega for matrix in (fp, fn)) - parameters["cff"]
    parameters["ginf"] = mean(matrix[0][0].real for matrix in (fp, fn))
    parameters["voutp0"] = mean(d.op["outp"] for d in data)
    parameters["voutn0"] = mean(d.op["outn"] for d in data)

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


# DC SWEEPS

def sweep_file(name):
    return f"model_sweep_{name}.txt"


def sweep_deck(setting, data):
    """Each branch alone with its ports held at the fixture's operating point, swept about it."""
    op = data[0].op
    lines = [
        f"Semquell model fit, DC sweeps, corner {setting.corner}",
        f'.include "{setting.header}"',
        *bench.circuit_files(setting),
        "",
        "* SUPPLIES AND BIAS",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ireference vdd iref 10u",
        "xbias vdd vss iref vbsrc vbcg vbunit vbp vbf vbsink bias_vbcs bias",
        f"vhold_bias_vbcs bias_vbcs 0 dc {op['vbcs']:.9g}",
        "",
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
        "xfp vdd vss p_fp_gin p_fp_out p_fp_vbf vbsink follower",
        f"vhold_fp_gin p_fp_gin 0 dc {op['dcg']:.9g}",
        f"vforce_fp_vbf p_fp_vbf 0 dc {op['vbf']:.9g}",
        "xfn vdd vss p_fn_gin p_fn_out vbf vbsink follower",
        f"vhold_fn_gin p_fn_gin 0 dc {op['dcs']:.9g}",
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
    lines += sweep("vforce_fp_vbf", op["vbf"], SWEEP_FOLLOWER, "v(p_fp_out)", "follower")
    lines += sweep("vforce_fn_out", op["outn"], SWEEP_OUTPUT, "i(vforce_fn_out)", "output")
    lines += [".endc", ".end"]
    return lines


def read_columns(text, name):
    return bench.columns(text, f"sweep {name}", least=SWEEP_POINTS)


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
    parameters["k2b_0"], parameters["k2b_1"] = by_code(seconds, 1)
    parameters["k2c_0"], parameters["k2c_1"] = by_code(thirds, 1)

    # follower, from its gate, scaled to the drain by the coupling divider
    xs, ys = sweeps["follower"]
    first, second, third = taylor(xs, ys, data[0].op["vbf"], SWEEP_FOLLOWER)
    divider = parameters["af1"] / first
    if not 0.5 < divider < 1.05:
        raise BenchError(f"the follower's coupling divider {divider:.3f} is outside 0.5 to 1.05")
    parameters["af2"], parameters["af3"] = second * divider ** 2, third * divider ** 3

    # follower output against u = its open-circuit level less V(out), i.e. the current it pushes out
    xs, ys = sweeps["output"]
    first, second, third = taylor([-value for value in xs], ys, -data[0].op["outn"], SWEEP_OUTPUT)
    agrees(first, parameters["gof"], "follower output")
    parameters["gof2"], parameters["gof3"] = second, third
    return parameters


# MODEL DECK

PARAMETERS = ("vdd0", "iaux0", "iaux1", "iref0", "vref0", "gref", "vin0", "cin", "gsrc",
              "i1", "gm1", "gm1b", "gm1c", "go1", "cx1", "rcg", "cdcg",
              "i2_0", "i2_1", "i2_2", "k2_0", "k2_1", "k2_2", "k2b_0", "k2b_1", "k2c_0", "k2c_1",
              "go2_0", "go2_1", "go2_2", "tau2", "cx2", "ib_0", "ib_1", "rcs", "cdcs",
              "af1", "af2", "af3", "gof", "gof2", "gof3", "cof", "cff", "cinf", "ginf", "tauf", "voutp0", "voutn0",
              "sn1", "sn3", "sn2_0", "sn2_1", "snrcg", "snrcs", "snf",
              "fn1", "fn3", "fn2_0", "fn2_1", "fnrcg", "fnrcs", "fnf",
              "gn1", "gn3", "gn2_0", "gn2_1", "gnrcg", "gnrcs", "gnf")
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


def comparison_deck(setting, parameters=None, osdi=None):
    """Gain and noise at 7 MHz at the 16 codes, of the model when parameters are given, else of the transistors."""
    if parameters is None:
        lines = bench.testbench(setting, f"Semquell LNA transistors at 16 codes, corner {setting.corner}")
        lines += ["", ".control"]
    else:
        lines = bench.testbench(setting, f"Semquell LNA model at 16 codes, corner {setting.corner}", model=(card(parameters), CARD))
        lines += ["", ".control", f"pre_osdi {osdi}"]
    lines.append("set numdgt=10")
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


# MAIN

def fit(setting):
    """Fitted parameters at the run's corner, from the block fixture and the DC sweeps, also left as a card in the run folder."""
    text = bench.run(setting, "model_fixture", fixture(setting) + fixture_control(), MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("a fixture operating point fell back to ngspice's transient operating point")
    data, impedance = parse_fixture(text)
    parameters = fit_small_signal(data, impedance)
    bench.run(setting, "model_sweeps", sweep_deck(setting, data), MINUTES)
    sweeps = {name: read_columns(bench.written(setting.folder / sweep_file(name)), name)
              for name in ["cg", "follower", "output", *(f"cs_{code}" for code in bench.CODES)]}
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
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    worst = comparison.worst_code
    print(f"# worst gain at code {worst}: model {model[worst].gain_db:.3f} dB, transistors {transistors[worst].gain_db:.3f} dB")
    print(f"# chosen code: transistors {comparison.chosen}, model {comparison.model_chosen}")
    print(f"code_match = {int(comparison.chosen == comparison.model_chosen)}")
    print(f"nf_error_db = {comparison.nf_error_db:.4f}")
    print(f"gain_error_db = {comparison.gain_error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
