import cmath
import math
from pathlib import Path

import pytest

from semquell import bench, model, model_sweeps, netlist
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * model.SIGNAL_HZ

# A common-gate stage and the other blocks with known elements, as the fixture would measure them
GM1, GO1, GSRC, CX1, CIN, CD1 = 2.2e-3, 2.0e-5, 1.0e-5, 30e-15, 0.6e-12, 0.12e-12
RCG, RCS = 9.1e3, 2.6e3
TAU2 = 7e-6


high_pass = model.high_pass


def two_ports(code, hertz):
    s = 2j * math.pi * hertz
    k2 = 6e-3 + 4e-4 * code
    go2 = 9e-5 + 6e-6 * code + 3e-7 * code * code
    return {
        "cg": [[GM1 + GO1 + GSRC + s * (CIN + CX1), -GO1 - s * CX1], [-(GM1 + GO1) - s * CX1, GO1 + s * (CX1 + CD1)]],
        "cs": [[5e-6 + s * 1.5e-12, -s * 0.15e-12], [k2 * high_pass(hertz, TAU2) - s * 0.15e-12, go2 + s * 0.45e-12]],
        "ld": [[1 / RCG, 0], [0, 1 / RCS]],
        "fp": [[s * 70e-15, -s * 30e-15], [-4.4e-3 - s * 30e-15, 5.2e-3 + s * 150e-15]],
        "fn": [[s * 70e-15, -s * 30e-15], [-4.4e-3 - s * 30e-15, 5.2e-3 + s * 150e-15]],
    }


def word(value):
    value = complex(value)
    return f"{value.real:.12e},{value.imag:.12e}"


def fixture_log(codes=range(16), skip=None):
    """A fixture log whose ports are driven through a 1 ohm sense, as the deck does."""
    lines = ["Circuit: fixture", f"z_iref = {word(5000 - 4000j)}"]
    for code in codes:
        lines.append(f"{model.MARKER} {code}")
        op = {"in": 0.45, "dcg": 1.8 - RCG * 88e-6, "dcs": 1.8 - RCS * (300e-6 + 20e-6 * code - 150e-6),
              "outp": 0.63, "outn": 0.62, "iref": 0.72, "vbcs": 0.6 + 0.003 * code, "op": 1.51, "on": 1.5, "vdd": 1.8}
        lines += [f"op_{name} = {value:.10e}" for name, value in op.items()]
        supplies = {"cs": 150e-6 + 5e-6 * code, "loads": 0, "dac": 72e-6, "bias": 80e-6, "tgc": 199e-6,
                    "folp": 240e-6, "foln": 260e-6}
        lines += [f"op_sup_{name} = {value:.10e}" for name, value in supplies.items()]
        for band, hertz in model.FREQUENCIES.items():
            matrices = two_ports(code, hertz)
            for drive_index, drive in enumerate(model.DRIVES):
                for block, ports in model.TWO_PORTS.items():
                    y = matrices[block]
                    # the driven port sees 1 V less its current through the sense
                    drives = [1.0 if index == drive_index else 0.0 for index in range(2)]
                    # solve v = drive - i, i = y v
                    a = [[(1 if r == c else 0) + y[r][c] for c in range(2)] for r in range(2)]
                    det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
                    v0 = (drives[0] * a[1][1] - a[0][1] * drives[1]) / det
                    v1 = (a[0][0] * drives[1] - a[1][0] * drives[0]) / det
                    for port, voltage in zip(ports, (v0, v1)):
                        index = ports.index(port)
                        current = y[index][0] * v0 + y[index][1] * v1
                        name = f"{band}_{drive}_{port}"
                        if name != skip:
                            lines.append(f"v_{name} = {word(voltage)}")
                        lines.append(f"i_{name} = {word(current)}")
        noise = {"cg_in": 8e-12, "cg_dcg": 7e-12, "cs_in": 1e-13, "cs_dcs": math.sqrt(4e-22 + 4e-24 * code),
                 "ld_dcg": 1.35e-12, "ld_dcs": math.sqrt(shape(model.SIGNAL_HZ)), "fp_out": 1.9e-11, "fn_out": 2.1e-11}
        lines += [f"n_{port} = {value:.10e}" for port, value in noise.items()]
        low = {port: (value, value) for port, value in noise.items()}
        low["ld_dcs"] = tuple(math.sqrt(shape(hertz)) for hertz in model.NOISE_HZ)
        low["cg_dcg"] = (1e-10, 7e-12)     # correlated bias noise can make the in-port difference negative
        lines += [f"nlow_{port} = {values[0]:.10e}\nnmid_{port} = {values[1]:.10e}" for port, values in low.items()]
    return "\n".join(lines) + "\n"


def shape(hertz):
    """A load's noise with known white, 1/f and 1/f^2 parts, A^2/Hz."""
    return 6.25e-24 + 2e-17 / hertz + 3e-12 / hertz ** 2


# SMALL-SIGNAL FIT

def test_fit_recovers_known_elements():
    data, impedance = model.parse_fixture(fixture_log())
    fitted = model.fit_small_signal(data, impedance)
    assert fitted["gm1"] == pytest.approx(GM1, rel=1e-6, abs=0)
    assert fitted["go1"] == pytest.approx(GO1, rel=1e-6, abs=0)
    assert fitted["cx1"] == pytest.approx(CX1, rel=1e-6, abs=0)
    assert fitted["rcg"] == pytest.approx(RCG, rel=1e-6, abs=0)
    assert fitted["rcs"] == pytest.approx(RCS, rel=1e-6, abs=0)
    assert fitted["cdcg"] == pytest.approx(CD1, rel=1e-6, abs=0)
    assert fitted["cin"] == pytest.approx(CIN + 1.5e-12 - 0.15e-12, rel=1e-6, abs=0)
    assert fitted["gsrc"] == pytest.approx(GSRC + 5e-6, rel=1e-6, abs=0)
    assert [fitted[f"k2_{k}"] for k in range(3)] == pytest.approx([6e-3, 4e-4, 0], abs=1e-9)
    assert [fitted[f"go2_{k}"] for k in range(3)] == pytest.approx([9e-5, 6e-6, 3e-7], rel=1e-6, abs=0)
    assert fitted["tau2"] == pytest.approx(TAU2, rel=1e-9, abs=0)
    assert fitted["gof"] == pytest.approx(5.2e-3, rel=1e-6, abs=0)
    assert fitted["af1"] == pytest.approx(4.4e-3 / 5.2e-3, rel=1e-9, abs=0)
    assert fitted["cff"] == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert fitted["cinf"] == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert fitted["cof"] == pytest.approx(120e-15, rel=1e-6, abs=0)


def test_fit_of_dc_levels_and_noise():
    data, impedance = model.parse_fixture(fixture_log())
    fitted = model.fit_small_signal(data, impedance)
    assert fitted["i1"] == pytest.approx(88e-6, rel=1e-6, abs=0)
    assert [fitted["i2_0"], fitted["i2_1"]] == pytest.approx([300e-6, 25e-6], rel=1e-6, abs=0)
    assert [fitted["ib_0"], fitted["ib_1"]] == pytest.approx([150e-6, 5e-6], rel=1e-6, abs=0)
    assert fitted["iaux0"] == pytest.approx(652e-6, rel=1e-6, abs=0)
    assert fitted["vin0"] == pytest.approx(0.45, rel=1e-9, abs=0)
    assert (fitted["voutp0"], fitted["voutn0"]) == pytest.approx((0.63, 0.62), rel=1e-9, abs=0)
    assert fitted["isf"] == pytest.approx(250e-6, rel=1e-9, abs=0)
    assert fitted["vdd0"] == pytest.approx(1.8, rel=1e-9, abs=0)
    assert fitted["gref"] == pytest.approx((1 / (5000 - 4000j)).real, rel=1e-9, abs=0)
    assert fitted["sn1"] + fitted["fn1"] / 7e6 + fitted["gn1"] / 49e12 == pytest.approx(49e-24, rel=1e-6, abs=0)
    assert fitted["gn1"] > 0
    assert fitted["snrcg"] == pytest.approx(1.35e-12 ** 2, rel=1e-6, abs=0)
    assert (fitted["fnrcg"], fitted["gnrcg"]) == (0, 0)
    assert (fitted["snrcs"], fitted["fnrcs"], fitted["gnrcs"]) == pytest.approx((6.25e-24, 2e-17, 3e-12), rel=1e-6, abs=0)
    # M2's density is linear in the code, and the follower's is the mean of the two outputs
    assert (fitted["sn2_0"], fitted["sn2_1"]) == pytest.approx((4e-22, 4e-24), rel=1e-6, abs=0)
    assert (fitted["fn2_0"], fitted["fn2_1"], fitted["gn2_0"], fitted["gn2_1"]) == pytest.approx((0, 0, 0, 0), abs=1e-30)
    assert fitted["snf"] == pytest.approx((1.9e-11 ** 2 + 2.1e-11 ** 2) / 2, rel=1e-6, abs=0)
    assert (fitted["fnf"], fitted["gnf"]) == (0, 0)
    # the in-port difference is negative at 100 kHz, so that point is left out, and 7 MHz still holds
    assert fitted["sn3"] + fitted["fn3"] / 7e6 + fitted["gn3"] / 49e12 == pytest.approx(64e-24 - 49e-24 + 1e-26, rel=1e-6, abs=0)


def test_noise_shape_keeps_the_signal_point_and_no_negative_term():
    falling = [(1e5, 1e-21), (1e6, 5e-23), (7e6, 4e-23)]
    white, flicker, steep = model.noise_shape(falling)
    assert min(white, flicker, steep) >= 0
    assert white + flicker / 7e6 + steep / 49e12 == pytest.approx(4e-23, rel=1e-9, abs=0)
    rising = [(1e5, 1e-23), (1e6, 2e-23), (7e6, 4e-23)]
    assert model.noise_shape(rising) == pytest.approx([4e-23, 0, 0], rel=1e-9, abs=0)
    with pytest.raises(BenchError):
        model.noise_shape([(1e5, 1e-21), (1e6, 5e-23), (7e6, -4e-23)])


def test_admittance_solve_undoes_the_sense():
    y = [[1e-3 + 2e-4j, -3e-5], [-2e-3, 4e-5 + 1e-5j]]
    voltages = [[0.99, -0.01], [0.002, 0.98]]
    currents = [[sum(y[r][k] * voltages[k][c] for k in range(2)) for c in range(2)] for r in range(2)]
    found = model.solve2(voltages, currents)
    for r in range(2):
        for c in range(2):
            assert found[r][c] == pytest.approx(y[r][c], rel=1e-12, abs=1e-18)


def test_high_pass_needs_a_leading_low_point():
    assert model.high_pass_tau(high_pass(1e5, 2e-6), high_pass(7e6, 2e-6)) == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert model.high_pass_tau(high_pass(1e5, 5e-6), high_pass(7e6, 5e-6)) == pytest.approx(5e-6, rel=1e-9, abs=0)
    low_pass = 1 / (1 + 2j * math.pi * 1e5 * 2e-6)
    with pytest.raises(ValueError):
        model.high_pass_tau(low_pass, 1 / (1 + 2j * math.pi * 7e6 * 2e-6))


def test_missing_and_garbled_fixture_logs_fail():
    with pytest.raises(BenchError):
        model.parse_fixture(fixture_log(codes=range(15)))
    with pytest.raises(BenchError):
        model.parse_fixture(fixture_log(skip="signal_first_cg_in"))
    garbled = fixture_log().replace("op_dcg = ", "op_dcg = 1.2.3e", 1)
    with pytest.raises(BenchError):
        model.parse_fixture(garbled)
    with pytest.raises(BenchError):
        model.parse_fixture("")


# DC SWEEPS

def test_taylor_terms_of_a_known_cubic():
    xs = [0.5 + 0.001 * k for k in range(-20, 21)]
    ys = [1 + 2 * (x - 0.5) - 30 * (x - 0.5) ** 2 + 400 * (x - 0.5) ** 3 for x in xs]
    assert model.taylor(xs, ys, 0.5, 0.02) == pytest.approx([2, -30, 400], rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.taylor(xs[:3], ys[:3], 0.5, 0.02)


def test_sweep_columns_garbled_and_short_fail():
    good = "v-sweep sweep_out\n" + "".join(f"{0.4 + 0.001 * k} {1e-4 * k}\n" for k in range(model.SWEEP_POINTS))
    xs, ys = model.read_columns(good, "cg")
    assert len(xs) == model.SWEEP_POINTS and ys[3] == pytest.approx(3e-4, rel=1e-9, abs=0)
    with pytest.raises(BenchError):
        model.read_columns(good.replace("0.403 ", "0.403 nan x "), "cg")
    with pytest.raises(BenchError):
        model.read_columns("\n".join(good.splitlines()[:10]), "cg")


def test_dc_slope_must_agree_with_small_signal():
    model.agrees(2.1e-3, 2.2e-3, "M1")
    with pytest.raises(BenchError):
        model.agrees(-2.2e-3, 2.2e-3, "M1")
    with pytest.raises(BenchError):
        model.agrees(1.1e-3, 2.2e-3, "M1")


# MODEL LOG AND COMPARISON

M1_SHARES = (math.sqrt(0.5), math.sqrt(0.3), math.sqrt(0.2))   # white, 1/f and 1/f^2 parts of M1's noise


def model_log(gains, m1=None, garble=None):
    lines = ["Circuit: model"]
    for code, gain in gains.items():
        lines += [f"{model.MARKER} {code}", f"point_outp = {word(gain / 2)}", f"point_outn = {word(-gain / 2)}",
                  "point_src = 1.000000e+00,0.000000e+00", "onoise_spectrum = 1.0e-07",
                  *(f"{name} = {(m1 or {}).get(code, 1e-9) * share:.9e}" for name, share in zip(model.M1_NOISE, M1_SHARES))]
    text = "\n".join(lines) + "\n"
    return text.replace("point_src = 1.0", f"point_src = {garble}", 1) if garble else text


def transistors(gains, m1):
    return {code: model.ModelResult(code, 20 * math.log10(gain), 3.0, m1[code]) for code, gain in gains.items()}


def test_model_log_gives_gain_noise_figure_and_m1_noise():
    results = model.parse_model(model_log({code: 10.0 for code in range(16)}, m1={4: 3e-9}))
    assert results[4].gain_db == pytest.approx(20.0, rel=1e-9, abs=0)
    assert results[4].m1_noise == pytest.approx(9e-18, rel=1e-9, abs=0)
    source = 4 * 1.380649e-23 * 290 * 500 * 100
    assert results[0].nf_db == pytest.approx(10 * math.log10(1 + 1e-14 / source), abs=1e-9)


def test_transistor_log_sums_the_m1_generators():
    device = "m.xdut.xcg.x1.msky130_fd_pr__nfet_01v8"
    text = model_log({code: 10.0 for code in range(16)}).replace(
        f"{model.M1_NOISE[0]} =", f"onoise.{device}.1overf = 4e-9\nonoise.{device}.id =")
    results = model.parse_transistors(text, [device])
    assert results[7].m1_noise == pytest.approx(0.5e-18 + 16e-18, rel=1e-9, abs=0)
    with pytest.raises(BenchError):
        model.parse_transistors(text, ["m.xdut.xcg.x2.msky130_fd_pr__nfet_01v8"])


def test_missing_and_garbled_model_logs_fail():
    with pytest.raises(BenchError):
        model.parse_model(model_log({code: 10.0 for code in range(15)}))
    with pytest.raises(BenchError):
        model.parse_model(model_log({code: 10.0 for code in range(16)}, garble="x1"))
    with pytest.raises(BenchError):
        model.parse_model(model_log({code: 10.0 for code in range(16)}).replace(model.M1_NOISE[2], "onoise_other", 1))


def test_worst_gain_error_in_both_orders():
    m1 = {code: (code - 6) ** 2 + 1.0 for code in range(16)}
    base = {code: 10.0 for code in range(16)}
    for worst, other in ((3, 12), (12, 3)):
        shifted = dict(base)
        shifted[worst] = 10.0 * 10 ** (0.3 / 20)        # 0.3 dB high
        shifted[other] = 10.0 * 10 ** (-0.2 / 20)       # 0.2 dB low
        found = model.parse_model(model_log(shifted, m1={c: math.sqrt(v) for c, v in m1.items()}))
        comparison = model.compare(found, transistors(base, m1))
        assert comparison.worst_code == worst
        assert comparison.gain_error_db == pytest.approx(0.3, abs=1e-9)
        assert comparison.chosen == 6 and comparison.model_chosen == 6
    low = dict(base)
    low[9] = 10.0 * 10 ** (-0.45 / 20)
    comparison = model.compare(model.parse_model(model_log(low)), transistors(base, m1))
    assert comparison.worst_code == 9 and comparison.gain_error_db == pytest.approx(0.45, abs=1e-9)


def test_model_code_is_its_own_m1_minimum():
    m1 = {code: (code - 6) ** 2 + 1.0 for code in range(16)}
    shifted = {code: math.sqrt((code - 8) ** 2 + 1.0) for code in range(16)}
    found = model.parse_model(model_log({code: 10.0 for code in range(16)}, m1=shifted))
    comparison = model.compare(found, transistors({code: 10.0 for code in range(16)}, m1))
    assert (comparison.chosen, comparison.model_chosen) == (6, 8)


def test_codes_must_match():
    found = model.parse_model(model_log({code: 10.0 for code in range(16)}))
    with pytest.raises(BenchError):
        model.compare(found, transistors({code: 10.0 for code in range(15)}, {code: 1.0 for code in range(15)}))


def test_card_refuses_a_missing_or_bad_parameter():
    data, impedance = model.parse_fixture(fixture_log())
    fitted = model.fit_small_signal(data, impedance)
    fitted.update({name: 0.0 for name in model.PARAMETERS if name not in fitted})
    lines = model.card(fitted)
    assert lines[0] == f".model {model.CARD} {model.MODULE}" and len(lines) == len(model.PARAMETERS) + 1
    del fitted["gm1"]
    with pytest.raises(BenchError):
        model.card(fitted)
    fitted["gm1"] = float("nan")
    with pytest.raises(BenchError):
        model.card(fitted)


THIRD_TERMS = (-0.07, -0.005, -0.0012, -0.0001)    # M2's third-order term at the gate, cubic in the code


def THIRD(code):
    return sum(term * code ** order for order, term in enumerate(THIRD_TERMS))


# The pair at its gates at step 7: the first- to seventh-order terms, its largest current and
# where that is reached. Step s is the same curve squeezed by STAGE_SQUEEZE ** (7 - s) along x.
STAGE_TERMS = (2.8e-5, 1e-6, 2e-5, -3e-6, 4e-5, 5e-6, -1e-5)
STAGE_LARGEST, STAGE_PLATEAU = 5.7e-5, 1.0
STAGE_SQUEEZE = 1.2
STAGE_DIVIDER = 0.97


def clip(u):
    return u / (1 + u ** 8) ** 0.125


def stage_sweep(terms=STAGE_TERMS, largest=STAGE_LARGEST, plateau=STAGE_PLATEAU):
    """The pair's current over the sweep: the polynomial through the model's limiter, flat at the largest beyond the plateau."""
    count = round(model.STAGE_SWEEP / model.STAGE_GRID)
    xs = [model.STAGE_GRID * k for k in range(-count, count + 1)]
    ys = [math.copysign(largest, x) if abs(x) >= plateau else
          largest * clip(sum(term * x ** order for order, term in enumerate(terms, 1)) / largest) for x in xs]
    return xs, ys


def squeezed(step):
    factor = STAGE_SQUEEZE ** (7 - step)
    return [term * factor ** order for order, term in enumerate(STAGE_TERMS, 1)], STAGE_PLATEAU / factor


def test_stage_curve_recovers_known_terms():
    for step in (0, 7):
        terms, plateau = squeezed(step)
        first, rest, edge, largest = model.stage_curve(*stage_sweep(terms, plateau=plateau))
        assert [first, *rest] == pytest.approx(terms, rel=1e-6, abs=0)
        assert largest == STAGE_LARGEST
        # the reach is the first grid point past 0.8 of the largest current, on either side
        xs, ys = stage_sweep(terms, plateau=plateau)
        assert edge == min(abs(x) for x, y in zip(xs, ys) if abs(y) > 0.8 * STAGE_LARGEST)
        assert 0.5 * plateau < edge < plateau
    # the even terms keep their sign when the curve is mirrored about zero
    mirrored = [-term if order % 2 == 0 else term for order, term in enumerate(STAGE_TERMS, 1)]
    first, rest, _, _ = model.stage_curve(*stage_sweep(mirrored))
    assert [first, *rest] == pytest.approx(mirrored, rel=1e-6, abs=0)


def test_unclip_undoes_the_limiter():
    for u in (-1.7, -0.4, 0.05, 0.8, 2.5):
        assert model.unclip(clip(u)) == pytest.approx(u, rel=1e-9)
    for ratio in (1.0, -1.0, 1.2):
        with pytest.raises(ValueError):
            model.unclip(ratio)


def test_stage_curve_refuses_bad_sweeps():
    xs, ys = stage_sweep()
    with pytest.raises(ValueError):
        model.stage_curve(xs, [-y for y in ys])
    with pytest.raises(ValueError):
        model.stage_curve(xs, [0.0 for _ in ys])
    with pytest.raises(ValueError):
        model.stage_curve(xs, ys[:-1])
    # a sweep that reaches its largest current within a few points has too little to fit
    with pytest.raises(ValueError):
        model.stage_curve(xs, [math.copysign(STAGE_LARGEST, x) if abs(x) > 0.05 else 1e-3 * x for x in xs])


def test_stage_sweep_file_needs_the_whole_sweep():
    xs, ys = stage_sweep()
    text = "v-sweep sweep_out\n" + "\n".join(f"{x:.10e} {y:.10e}" for x, y in zip(xs, ys)) + "\n"
    read_xs, read_ys = model.read_columns(text, "stage_3")
    assert read_xs == pytest.approx(xs, rel=1e-9, abs=1e-15) and read_ys == pytest.approx(ys, rel=1e-9, abs=1e-15)
    short = "\n".join(text.splitlines()[:model.SWEEP_POINTS + 1]) + "\n"
    model.read_columns(short, "follower")
    with pytest.raises(BenchError):
        model.read_columns(short, "stage_3")
    with pytest.raises(BenchError):
        model.read_columns(text.replace("e-05", "e-0x5", 1), "stage_3")


def test_curvatures_come_back_through_the_load_and_dividers():
    data, impedance = model.parse_fixture(fixture_log())
    fitted = model.fit_small_signal(data, impedance)
    points = [k / 20 for k in range(-20, 21)]
    sweeps = {}
    for step in model.STEPS:
        terms, plateau = squeezed(step)
        sweeps[f"stage_{step}"] = stage_sweep(terms, plateau=plateau)
        fitted[f"gt{step}"] = terms[0] * STAGE_DIVIDER
    centre = data[0].op["in"]
    xs = [centre + model.SWEEP_CG * p for p in points]
    sweeps["cg"] = (xs, [88e-6 + (GM1 + GO1) * (centre - x) + 0.03 * (centre - x) ** 2 + 0.2 * (centre - x) ** 3 for x in xs])
    divider = 0.85
    for d in data:
        k2 = fitted["k2_0"] + fitted["k2_1"] * d.code + fitted["k2_2"] * d.code ** 2
        go2 = fitted["go2_0"] + fitted["go2_1"] * d.code + fitted["go2_2"] * d.code ** 2
        load = 1 + go2 * fitted["rcs"]
        gate = d.op["vbcs"]
        xs = [gate + model.SWEEP_CS * p for p in points]
        third = THIRD(d.code)
        sweeps[f"cs_{d.code}"] = (xs, [(k2 / divider * (x - gate) + 0.05 * (x - gate) ** 2 + third * (x - gate) ** 3) / load for x in xs])
    xs = [data[0].op["op"] + model.SWEEP_FOLLOWER * p for p in points]
    sweeps["follower"] = (xs, [0.63 + fitted["af1"] * (x - 1.51) + 0.02 * (x - 1.51) ** 2 - 0.01 * (x - 1.51) ** 3 for x in xs])
    xs = [data[0].op["outn"] + model.SWEEP_OUTPUT * p for p in points]
    sweeps["output"] = (xs, [fitted["gof"] * (0.62 - x) + 0.04 * (0.62 - x) ** 2 + 0.1 * (0.62 - x) ** 3 for x in xs])
    found = model.fit_nonlinear(dict(fitted), data, sweeps)
    assert (found["gm1b"], found["gm1c"]) == pytest.approx((0.03, 0.2), rel=1e-6, abs=0)
    assert found["k2b_0"] == pytest.approx(0.05 * divider ** 2, rel=1e-6, abs=0)
    assert found["k2b_1"] == pytest.approx(0, abs=1e-9)
    thirds = [found[f"k2c_{order}"] / divider ** 3 for order in range(4)]
    assert thirds == pytest.approx(THIRD_TERMS, rel=1e-5, abs=1e-9)
    assert [found[f"k2b_{order}"] for order in (2, 3)] == pytest.approx([0, 0], abs=1e-9)
    assert (found["span1"], found["span2"], found["spano"]) == pytest.approx((0.06, 0.06, 0.09), rel=1e-9, abs=0)
    assert found["spanf"] == pytest.approx(0.6, rel=1e-6, abs=0)
    assert (found["af2"], found["af3"]) == pytest.approx((0.02, -0.01), rel=1e-6, abs=0)
    assert (found["gof2"], found["gof3"]) == pytest.approx((0.04, 0.1), rel=1e-6, abs=0)
    for step in model.STEPS:
        terms, plateau = squeezed(step)
        found_terms = [found[f"gt{letter}{step}"] for letter in model.STAGE_TERMS]
        assert found_terms == pytest.approx([term * STAGE_DIVIDER ** order for order, term in enumerate(terms[1:], 2)], rel=1e-6, abs=0)
        _, _, edge, _ = model.stage_curve(*sweeps[f"stage_{step}"])
        assert found[f"spant{step}"] == pytest.approx(edge / STAGE_DIVIDER, rel=1e-9, abs=0)
        assert found[f"imax{step}"] == STAGE_LARGEST
    assert found["spant7"] == pytest.approx(STAGE_SQUEEZE ** 7 * found["spant0"], rel=0.03)
    reversed_stage = dict(sweeps)
    reversed_stage["stage_4"] = (sweeps["stage_4"][0], [-value for value in sweeps["stage_4"][1]])
    with pytest.raises(BenchError):
        model.fit_nonlinear(dict(fitted), data, reversed_stage)
    reversed_stage["stage_4"] = (sweeps["stage_4"][0], [1e-6 for value in sweeps["stage_4"][1]])
    with pytest.raises(BenchError):
        model.fit_nonlinear(dict(fitted), data, reversed_stage)
    halved = dict(fitted)
    halved["gt6"] = fitted["gt6"] / 2
    with pytest.raises(BenchError):
        model.fit_nonlinear(halved, data, sweeps)
    flipped = dict(sweeps)
    flipped["output"] = (sweeps["output"][0], [-value for value in sweeps["output"][1]])
    with pytest.raises(BenchError):
        model.fit_nonlinear(dict(fitted), data, flipped)


# NOISE FIGURE ERROR

def results(nf, m1):
    return {code: model.ModelResult(code, 20.0, nf[code], m1[code]) for code in range(16)}


def test_nf_error_is_taken_at_the_transistors_code():
    m1 = {code: (code - 6) ** 2 + 1.0 for code in range(16)}
    model_m1 = {code: (code - 8) ** 2 + 1.0 for code in range(16)}
    transistor_nf = {code: 3.0 + 0.05 * abs(code - 6) for code in range(16)}
    for step in (0.2, -0.2):
        model_nf = dict(transistor_nf)
        model_nf[6] = transistor_nf[6] + step       # the chosen code
        model_nf[0] = transistor_nf[0] + 0.9        # worse elsewhere, so the worst code is not the answer
        model_nf[8] = transistor_nf[8] - 0.4        # the model's own code
        comparison = model.compare(results(model_nf, model_m1), results(transistor_nf, m1))
        assert (comparison.chosen, comparison.model_chosen) == (6, 8)
        assert comparison.nf_error_db == pytest.approx(0.2, abs=1e-9)


def test_nf_error_follows_the_chosen_code():
    transistor_nf = {code: 2.5 + 0.1 * code for code in range(16)}
    model_nf = {code: value + 0.01 * code for code, value in transistor_nf.items()}
    for chosen in (3, 11):
        m1 = {code: (code - chosen) ** 2 + 1.0 for code in range(16)}
        comparison = model.compare(results(model_nf, m1), results(transistor_nf, m1))
        assert comparison.chosen == chosen
        assert comparison.nf_error_db == pytest.approx(0.01 * chosen, abs=1e-9)


def test_nf_error_from_the_logs():
    m1 = {code: math.sqrt((code - 6) ** 2 + 1.0) for code in range(16)}
    found = model.parse_model(model_log({code: 10.0 for code in range(16)}, m1=m1))
    transistor = transistors({code: 10.0 for code in range(16)}, {code: value ** 2 for code, value in m1.items()})
    comparison = model.compare(found, transistor)
    assert comparison.nf_error_db == pytest.approx(abs(found[6].nf_db - 3.0), abs=1e-9)
    assert comparison.nf_error_db > 1


# LARGE-SIGNAL TONES

def waveform(path, amplitude, cycles=model.TONE_CYCLES + 1, step=model.TONE_STEP, harmonic=0.0):
    stop = model.TONE_STOP
    count = int(round(cycles / model.SIGNAL_HZ / step))
    times = [stop - (count - k) * step for k in range(count + 1)]
    omega = 2 * math.pi * model.SIGNAL_HZ
    rows = [f"{time:.12e} {amplitude * math.sin(omega * time + 0.3) + harmonic * math.sin(3 * omega * time):.12e}" for time in times]
    path.write_text("time tone_out\n" + "\n".join(rows) + "\n")


def test_tones_are_the_steps_and_emfs_in_order():
    assert model.tones() == [(0, 0.05), (0, 0.1), (0, 0.2), (7, 0.01), (7, 0.02), (7, 0.04)]


def test_tone_gains_of_known_waveforms(tmp_path):
    gains_db = (23.7, 21.9, 17.1, 8.2, 8.6, 11.3)
    for index, ((_, emf), gain) in enumerate(zip(model.tones(), gains_db)):
        waveform(tmp_path / model.tone_file("transistors", index), emf * 10 ** (gain / 20), harmonic=0.05 * emf)
    assert model.tone_gains(tmp_path, "transistors") == pytest.approx(gains_db, abs=0.01)


def test_missing_short_and_garbled_tones_fail(tmp_path):
    for index, (_, emf) in enumerate(model.tones()):
        waveform(tmp_path / model.tone_file("model", index), emf * 10)
    model.tone_gains(tmp_path, "model")
    (tmp_path / model.tone_file("model", 1)).unlink()
    with pytest.raises(BenchError):
        model.tone_gains(tmp_path, "model")
    waveform(tmp_path / model.tone_file("model", 1), 1.0, cycles=model.TONE_CYCLES - 2)
    with pytest.raises(BenchError):
        model.tone_gains(tmp_path, "model")
    waveform(tmp_path / model.tone_file("model", 1), 1.0)
    path = tmp_path / model.tone_file("model", 1)
    path.write_text(path.read_text().replace("e-06 ", "e-06 nan ", 1))
    with pytest.raises(BenchError):
        model.tone_gains(tmp_path, "model")
    waveform(tmp_path / model.tone_file("model", 1), 0.0)
    with pytest.raises(BenchError):
        model.tone_gains(tmp_path, "model")


TONE_GAINS = [23.7, 21.9, 17.1, 8.2, 8.6, 11.3]


def test_compression_error_in_both_orders():
    transistors_db = list(TONE_GAINS)
    for worst, other in ((1, 5), (5, 1), (3, 4), (4, 3)):
        model_db = list(transistors_db)
        model_db[worst] += 0.6
        model_db[other] -= 0.4
        assert model.compression_error(model_db, transistors_db) == pytest.approx((0.6, worst), abs=1e-9)
        assert model.compression_error(transistors_db, model_db) == pytest.approx((0.6, worst), abs=1e-9)
    assert model.compression_error(transistors_db, transistors_db) == (0, 0)


def test_compression_error_of_each_step():
    model_db = list(TONE_GAINS)
    model_db[1] += 0.3
    model_db[5] -= 2.9          # step 7 at 40 mV, as the step-0 scaling of the stage gave
    assert model.compression_error(model_db, TONE_GAINS) == pytest.approx((2.9, 5), abs=1e-9)
    assert model.compression_error(model_db, TONE_GAINS, [0, 1, 2]) == pytest.approx((0.3, 1), abs=1e-9)
    assert model.compression_error(model_db, TONE_GAINS, [3, 4, 5]) == pytest.approx((2.9, 5), abs=1e-9)
    with pytest.raises(BenchError):
        model.compression_error(model_db, TONE_GAINS, [])


def test_compression_error_needs_every_tone():
    with pytest.raises(BenchError):
        model.compression_error(TONE_GAINS[:3], TONE_GAINS)
    with pytest.raises(BenchError):
        model.compression_error(TONE_GAINS[:-1] + [float("nan")], TONE_GAINS)


def test_tone_deck_steps_the_emf_at_one_code():
    setting = bench.Setting(Path("."), Path("run"), Path("header.spice"), Path("cells.spice"), "tt")
    lines = model.tone_deck(setting, 6, "transistors")
    assert "vsrc src 0 dc 0 ac 1 sin(0 0.05 7e+06)" in lines
    assert [line for line in lines if line.startswith("alter @vsrc")] == [
        f"alter @vsrc[sin] = [ 0 {emf:g} 7e+06 ]" for emf in (0.05, 0.1, 0.2, 0.01, 0.02, 0.04)]
    assert "alterparam bit1=1" in lines and "alterparam bit2=1" in lines and "alterparam bit0=0" in lines
    assert sum(line.startswith("tran ") for line in lines) == 6
    assert "save v(outp) v(outn)" in lines
    # each step is set once, ahead of its first tone
    for step, tone in ((0, 0), (7, 3)):
        marker = lines.index(f"echo {model.TONE_MARKER} {tone}")
        assert lines[marker + 1:marker + 9] == model.select_step(step)
    assert sum(line == "reset" for line in lines) == 3


# TIME-GAIN STAGE

STAGE = {"taug": 1.5e-6, "gint": 1.9e-6, "cint": 65e-15, "cinx": 12e-15, "gcm": 1.7e-5, "ccm": 0.87e-12,
         "got": 3.45e-4, "cot": 19e-15}
STAGE_GAINS = [3.3e-4 / 2 ** (step / 2) for step in model.STEPS]     # 3 dB a step
STAGE_NOISE = [math.sqrt(4 * (1.2e-23 + 4e-17 / model.SIGNAL_HZ) * (1 - 0.06 * step)) for step in model.STEPS]


def stage_matrix(step, hertz, gains=STAGE_GAINS, common=None):
    """The four-port (dcg, dcs, op, on) of a stage with the model's own elements."""
    s = 2j * math.pi * hertz
    coupling = high_pass(hertz, STAGE["taug"])
    inputs = STAGE["gint"] * coupling + s * (STAGE["cint"] + STAGE["cinx"])
    differential = -gains[step] * coupling
    common = (STAGE["gcm"] + s * STAGE["ccm"]) * coupling if common is None else common * coupling
    output = STAGE["got"] + s * STAGE["cot"]
    return [[inputs, -s * STAGE["cinx"], 0, 0],
            [-s * STAGE["cinx"], inputs, 0, 0],
            [differential + common / 2, -differential + common / 2, output, 0],
            [-differential + common / 2, differential + common / 2, 0, output]]


def stage_log(steps=model.STEPS, skip=None, **matrix_options):
    """A stage log whose ports are driven one at a time through a 1 ohm sense, as the deck does."""
    lines = ["Circuit: stage"]
    for step in steps:
        lines.append(f"{model.STEP_MARKER} {step}")
        bands = model.FREQUENCIES.items() if step == 0 else [("signal", model.SIGNAL_HZ)]
        for band, hertz in bands:
            y = stage_matrix(step, hertz, **matrix_options)
            system = [[(1 if row == column else 0) + y[row][column] for column in range(4)] for row in range(4)]
            for index, driven in enumerate(model.STAGE_PORTS):
                voltages = model.solve(system, [1.0 if port == index else 0.0 for port in range(4)])
                for row, port in enumerate(model.STAGE_PORTS):
                    name = f"{band}_{driven}_{port}"
                    if name != skip:
                        lines.append(f"sv_{name} = {word(voltages[row])}")
                    lines.append(f"si_{name} = {word(sum(y[row][k] * voltages[k] for k in range(4)))}")
        lines.append(f"sn_diff = {STAGE_NOISE[step]:.10e}")
        if step == 0:
            lines += [f"snlow_diff = {math.sqrt(4 * (1.2e-23 + 4e-17 / 1e5)):.10e}",
                      f"snmid_diff = {math.sqrt(4 * (1.2e-23 + 4e-17 / 1e6)):.10e}"]
    return "\n".join(lines) + "\n"


def test_stage_gain_per_step_and_elements():
    fitted = model.fit_stage(model.parse_stage(stage_log()), 99e-6)
    assert [fitted[f"gt{step}"] for step in model.STEPS] == pytest.approx(STAGE_GAINS, rel=1e-6, abs=0)
    for name, value in STAGE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert fitted["itl"] == 99e-6


def test_stage_gain_follows_its_own_step():
    halved = [gain / 2 if step == 5 else gain for step, gain in enumerate(STAGE_GAINS)]
    fitted = model.fit_stage(model.parse_stage(stage_log(gains=halved)), 99e-6)
    assert fitted["gt5"] == pytest.approx(STAGE_GAINS[5] / 2, rel=1e-6, abs=0)
    assert fitted["gt4"] == pytest.approx(STAGE_GAINS[4], rel=1e-6, abs=0)


def test_stage_with_a_swapped_sign_fails():
    with pytest.raises(BenchError):
        model.fit_stage(model.parse_stage(stage_log(gains=[-gain for gain in STAGE_GAINS])), 99e-6)
    flipped = [-gain if step == 3 else gain for step, gain in enumerate(STAGE_GAINS)]
    with pytest.raises(BenchError):
        model.fit_stage(model.parse_stage(stage_log(gains=flipped)), 99e-6)
    with pytest.raises(BenchError):
        model.fit_stage(model.parse_stage(stage_log()), 0.0)


def test_stage_common_mode_gain():
    for common in (2.4e-5, -2.4e-5):
        fitted = model.fit_stage(model.parse_stage(stage_log(common=common)), 99e-6)
        assert (fitted["gcm"], fitted["ccm"]) == pytest.approx((common, 0), rel=1e-6, abs=1e-20)
    modes = model.stage_modes(stage_matrix(0, model.SIGNAL_HZ, common=3e-5))
    coupling = high_pass(model.SIGNAL_HZ, STAGE["taug"])
    assert modes["common"] == pytest.approx(3e-5 * coupling, rel=1e-9, abs=0)
    assert modes["differential"] == pytest.approx(-STAGE_GAINS[0] * coupling, rel=1e-9, abs=0)


def test_stage_noise_per_step():
    fitted = model.fit_stage(model.parse_stage(stage_log()), 99e-6)
    assert (fitted["snt"], fitted["fnt"], fitted["gnt"]) == pytest.approx((1.2e-23, 4e-17, 0), rel=1e-6, abs=1e-30)
    assert [fitted[f"rnt{step}"] for step in model.STEPS[1:]] == pytest.approx(
        [1 - 0.06 * step for step in model.STEPS[1:]], rel=1e-9, abs=0)


def test_missing_and_garbled_stage_logs_fail():
    with pytest.raises(BenchError):
        model.parse_stage(stage_log(steps=range(7)))
    with pytest.raises(BenchError):
        model.parse_stage(stage_log(skip="signal_tg_op_tg_dcs"))
    with pytest.raises(BenchError):
        model.parse_stage(stage_log(skip="low_tg_dcg_tg_dcg"))
    with pytest.raises(BenchError):
        model.parse_stage(stage_log().replace("sn_diff = ", "sn_diff = 1.2.3e", 1))
    with pytest.raises(BenchError):
        model.parse_stage(stage_log().replace("snlow_diff", "snother_diff"))
    with pytest.raises(BenchError):
        model.parse_stage(stage_log() + f"{model.STEP_MARKER} 8\n")
    with pytest.raises(BenchError):
        model.parse_stage("")
    with pytest.raises(BenchError):
        model.fit_stage(model.parse_stage(stage_log())[1:], 99e-6)


def test_step_decode_is_a_thermometer():
    for step in model.STEPS:
        lines = model.select_step(step)
        high = [line for line in range(1, 8) if f"alterparam line{line}=1" in lines]
        low = [line for line in range(1, 8) if f"alterparam line{line}=0" in lines]
        assert high == list(range(1, step + 1)) and low == list(range(step + 1, 8))
        assert lines[-1] == "reset"
    for step in (-1, 8):
        with pytest.raises(BenchError):
            model.select_step(step)


def step_log(gains, garble=None):
    lines = ["Circuit: steps"]
    for step, gain in gains.items():
        lines += [f"{model.STEP_MARKER} {step}", f"point_outp = {word(gain / 2)}", f"point_outn = {word(-gain / 2)}",
                  "point_src = 1.000000e+00,0.000000e+00"]
    text = "\n".join(lines) + "\n"
    return text.replace("point_outp = ", f"point_outp = {garble}", 1) if garble else text


def test_step_gains_from_the_log():
    gains = model.parse_steps(step_log({step: 30.0 / 2 ** (step / 2) for step in model.STEPS}))
    assert [gains[step] for step in model.STEPS] == pytest.approx(
        [20 * math.log10(30.0) - 3.0103 * step for step in model.STEPS], abs=1e-3)
    with pytest.raises(BenchError):
        model.parse_steps(step_log({step: 30.0 for step in range(7)}))
    with pytest.raises(BenchError):
        model.parse_steps(step_log({step: 30.0 for step in model.STEPS}, garble="x"))
    with pytest.raises(BenchError):
        model.parse_steps(step_log({**{step: 30.0 for step in model.STEPS}, 3: 0.0}))


def test_step_error_worst_in_both_orders():
    transistors_db = {step: 29.5 - 3.0 * step for step in model.STEPS}
    for worst, other in ((2, 6), (6, 2)):
        model_db = dict(transistors_db)
        model_db[worst] += 0.3
        model_db[other] -= 0.2
        assert model.step_error(model_db, transistors_db) == pytest.approx((0.3, worst), abs=1e-9)
        assert model.step_error(transistors_db, model_db) == pytest.approx((0.3, worst), abs=1e-9)
    assert model.step_error(transistors_db, transistors_db) == (0, 0)


def test_step_error_needs_every_step():
    transistors_db = {step: 29.5 - 3.0 * step for step in model.STEPS}
    with pytest.raises(BenchError):
        model.step_error({step: value for step, value in transistors_db.items() if step != 7}, transistors_db)
    with pytest.raises(BenchError):
        model.step_error({**transistors_db, 4: float("nan")}, transistors_db)


def test_step_deck_steps_the_lines_at_one_code():
    setting = bench.Setting(Path("."), Path("run"), Path("header.spice"), Path("cells.spice"), "tt")
    lines = model.step_deck(setting, 6)
    assert "alterparam bit1=1" in lines and "alterparam bit2=1" in lines and "alterparam bit0=0" in lines
    assert sum(line.startswith("ac ") for line in lines) == len(model.STEPS)
    markers = [index for index, line in enumerate(lines) if line.startswith(f"echo {model.STEP_MARKER} ")]
    assert [lines[index].split()[-1] for index in markers] == [str(step) for step in model.STEPS]
    for step, index in zip(model.STEPS, markers):
        assert lines[index + 1:index + 9] == model.select_step(step)


# FIXTURE WIRING

def test_fixture_instances_match_the_block_ports():
    """Every block in the fixture and the DC sweeps takes as many nodes as its schematic has ports."""
    root = Path(__file__).resolve().parent.parent
    blocks = {}
    for path in sorted((root / "spice").glob("*.spice")):
        blocks.update(netlist.read(path))
    setting = bench.Setting(root, Path("run"), Path("header.spice"), Path("cells.spice"), "tt")
    data, _ = model.parse_fixture(fixture_log())
    found = set()
    for deck in (model.fixture(setting), model.sweep_deck(setting, data), model.stage_sweep_deck(setting, data)):
        for line in deck:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                cell = words[-1].lower()
                assert cell in blocks, line
                assert len(words) - 2 == len(blocks[cell].ports), line
                found.add(cell)
    assert found == {"bias", "trim_dac", "cg_stage", "cs_stage", "loads", "tgc_stage", "follower"}
    top = blocks["lna"]
    assert [port.lower() for port in top.ports] == [net.lower() for net in bench.TOP_NETS]


# MODEL SWEEPS

def test_sweep_tones_set_each_step_once():
    tones = [(0, 0.003), (0, 0.009), (7, 0.01), (7, 0.02), (7, 0.04)]
    lines = model_sweeps.stepped_tones("model", tones)
    assert [line for line in lines if line.startswith("alter @vsrc")] == [
        f"alter @vsrc[sin] = [ 0 {emf:g} 7e+06 ]" for _, emf in tones]
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata {model_sweeps.tone_file(f'model_{index}')} tone_out" for index in range(5)]
    for step, tone in ((0, 0), (7, 2)):
        marker = lines.index(f"echo {model_sweeps.TONE_MARKER} {tone}")
        assert lines[marker + 1:marker + 9] == model.select_step(step)
    assert sum(line == "reset" for line in lines) == 2
