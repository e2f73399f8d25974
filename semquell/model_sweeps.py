import math
import sys

from . import bench, model, netlist, trim
from .bench import BenchError

SIGNAL_HZ = model.SIGNAL_HZ
FREQUENCY_SWEEP = "dec 10 1e5 1e8"
AMPLITUDES_MV = (10, 20, 50, 100, 200, 300)
CHECK_MV = 100                    # amplitude of the transistor check
STEP = 0.5e-9
STOP = 12e-6
CYCLES = 10                       # taken at the end of the run, after the coupling networks settle
MINUTES = 20
SWEEP_MARKER = "semquell sweep code"
TONE_MARKER = "semquell tone"


# HARMONICS

def harmonics(times, values, hertz=SIGNAL_HZ, cycles=CYCLES, orders=3):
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


def distortion_dbc(amplitudes):
    """HD2 and HD3 in dBc from the amplitudes of the first three harmonics."""
    first, second, third = amplitudes
    if not first > 0:
        raise ValueError("the fundamental is zero")
    return [20 * math.log10(max(value, 1e-30) / first) for value in (second, third)]


def tone_figures(path, name):
    """Output amplitude in mV and HD2, HD3 in dBc from a wrdata waveform of the differential output."""
    text = bench.written(path)
    try:
        amplitudes = harmonics(*bench.columns(text, f"waveform {name}"))
        hd2, hd3 = distortion_dbc(amplitudes)
    except ValueError as error:
        raise BenchError(f"waveform {name}: {error}") from None
    return amplitudes[0] * 1e3, hd2, hd3


# DECKS

def model_setup(setting, parameters, osdi, title):
    lines = bench.testbench(setting, title, model=(model.card(parameters), model.CARD))
    return lines + ["", ".control", f"pre_osdi {osdi}", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]


def frequency_deck(setting, parameters, osdi):
    """Gain and NF of the model from 100 kHz to 100 MHz at every code."""
    lines = model_setup(setting, parameters, osdi, f"Semquell LNA model, frequency sweeps, corner {setting.corner}")
    for code in bench.CODES:
        lines += [
            "",
            f"echo {SWEEP_MARKER} {code}",
            *bench.select_code(code),
            f"ac {FREQUENCY_SWEEP}",
            "let sweep_gain = mag(v(outp) - v(outn)) / mag(v(src))",
            f"wrdata {gain_file(code)} sweep_gain",
            f"noise v(outp,outn) vsrc {FREQUENCY_SWEEP}",
            "setplot previous",
            "let sweep_noise = onoise_spectrum",
            f"wrdata {noise_file(code)} sweep_noise",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def gain_file(code):
    return f"model_gain_{code}.txt"


def noise_file(code):
    return f"model_noise_{code}.txt"


def tone_file(name):
    return f"tone_{name}.txt"


def tone_lines(name):
    return [f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "linearize", "let tone_out = v(outp) - v(outn)",
            f"wrdata {tone_file(name)} tone_out", "destroy all"]


def sine_source(lines, emf):
    source = "vsrc src 0 dc 0 ac 1"
    if source not in lines:
        raise BenchError("the testbench has no source line to drive")
    return [f"{source} sin(0 {emf:.9g} {SIGNAL_HZ:g})" if line == source else line for line in lines]


def model_tone_deck(setting, parameters, osdi, code, emfs):
    """The model at one code, driven at each source amplitude in turn."""
    lines = sine_source(model_setup(setting, parameters, osdi, f"Semquell LNA model, distortion, corner {setting.corner}"), 1e-3)
    lines += bench.select_code(code)
    for index, emf in enumerate(emfs):
        lines += ["", f"echo {TONE_MARKER} {index}", f"alter @vsrc[sin] = [ 0 {emf:.9g} {SIGNAL_HZ:g} ]", *tone_lines(f"model_{index}")]
    return lines + [".endc", ".end"]


def transistor_tone_deck(setting, code, emf):
    lines = sine_source(bench.testbench(setting, f"Semquell LNA transistors, distortion, corner {setting.corner}"), emf)
    lines += ["", ".control", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", *bench.select_code(code),
              "save v(outp) v(outn)", *tone_lines("transistors")]
    return lines + [".endc", ".end"]


# SWEEP TABLES

def read_sweep(path, name):
    return bench.columns(bench.written(path), name)


def frequency_table(setting):
    """Rows of code, frequency, gain and NF; the NF takes the source's 290 K noise by formula."""
    rows = []
    for code in bench.CODES:
        frequencies, gains = read_sweep(setting.folder / gain_file(code), f"gain {code}")
        noise_frequencies, noises = read_sweep(setting.folder / noise_file(code), f"noise {code}")
        if len(frequencies) != len(noise_frequencies) or any(abs(a / b - 1) > 1e-9 for a, b in zip(frequencies, noise_frequencies)):
            raise BenchError(f"code {code}: the gain and noise sweeps have different frequencies")
        for frequency, gain, noise in zip(frequencies, gains, noises):
            if not gain > 0:
                raise BenchError(f"code {code}: no gain at {frequency:g} Hz")
            rows.append((code, frequency, 20 * math.log10(gain), trim.noise_figure_db(noise ** 2, gain)))
    return rows


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        osdi = model.osdi_file(setting)
        parameters = model.fit(setting)

        # code chosen by the model, and its gain
        points = model.parse_model(bench.run(setting, "model", model.comparison_deck(setting, parameters, osdi), MINUTES))
        code = trim.choose(points.values()).code
        gain = 10 ** (points[code].gain_db / 20)

        # frequency sweeps at every code
        bench.run(setting, "model_frequency", frequency_deck(setting, parameters, osdi), MINUTES)
        rows = frequency_table(setting)
        lines = ["code,frequency_hz,gain_db,nf_db"] + [f"{c},{f:.6g},{g:.4f},{n:.4f}" for c, f, g, n in rows]
        (setting.folder / "model_frequency.csv").write_text("\n".join(lines) + "\n")

        # distortion against amplitude, and the transistors at 100 mV
        emfs = [amplitude * 1e-3 / gain for amplitude in AMPLITUDES_MV]
        bench.run(setting, "model_tones", model_tone_deck(setting, parameters, osdi, code, emfs), MINUTES)
        tones = [tone_figures(setting.folder / tone_file(f"model_{index}"), f"model {index}") for index in range(len(emfs))]
        bench.run(setting, "transistor_tone", transistor_tone_deck(setting, code, CHECK_MV * 1e-3 / gain), MINUTES)
        check = tone_figures(setting.folder / tone_file("transistors"), "transistors")
        lines = ["source,code,amplitude_mv,hd2_dbc,hd3_dbc"]
        lines += [f"model,{code},{a:.3f},{h2:.3f},{h3:.3f}" for a, h2, h3 in tones]
        lines.append(f"transistors,{code},{check[0]:.3f},{check[1]:.3f},{check[2]:.3f}")
        (setting.folder / "model_distortion.csv").write_text("\n".join(lines) + "\n")
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    at_check = tones[AMPLITUDES_MV.index(CHECK_MV)]
    print(f"# model's code {code}; transistors at {check[0]:.1f} mV, model at {at_check[0]:.1f} mV")
    print(f"hd2_dbc = {at_check[1]:.3f}")
    print(f"transistor_hd2_dbc = {check[1]:.3f}")
    print(f"# hd3: model {at_check[2]:.2f} dBc, transistors {check[2]:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
