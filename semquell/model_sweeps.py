import math
import sys

from . import bench, model, netlist, trim
from .bench import BenchError

SIGNAL_HZ = model.SIGNAL_HZ
FREQUENCY_SWEEP = "dec 10 1e5 1e8"
AMPLITUDES_MV = (10, 20, 50, 100, 200, 300)
CHECKS_MV = (100, 300)            # amplitudes of the transistor checks at step 0; the first gives the rows
HIGH_STEP = 7
HIGH_EMFS = (0.01, 0.02, 0.04)    # V of source EMF at the high step, model and transistors alike
STEP = 0.5e-9
STOP = 12e-6
CYCLES = 10                       # taken at the end of the run, after the coupling networks settle
MINUTES = 20
SWEEP_MARKER = "semquell sweep code"
TONE_MARKER = "semquell tone"


# HARMONICS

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
        amplitudes = model.harmonics(*bench.columns(text, f"waveform {name}"), cycles=CYCLES)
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


def stepped_tones(name, tones):
    """Control lines for each (step, EMF) in turn, setting the step where it changes."""
    lines, step = [], None
    for index, (tone_step, emf) in enumerate(tones):
        lines += ["", f"echo {TONE_MARKER} {index}"]
        if tone_step != step:
            lines += model.select_step(tone_step)
            step = tone_step
        lines += [f"alter @vsrc[sin] = [ 0 {emf:.9g} {SIGNAL_HZ:g} ]", *tone_lines(f"{name}_{index}")]
    return lines


def model_tone_deck(setting, parameters, osdi, code, tones):
    """The model at one code, driven at each (step, source amplitude) in turn."""
    lines = model.sine_source(model_setup(setting, parameters, osdi, f"Semquell LNA model, distortion, corner {setting.corner}"), 1e-3)
    lines += bench.select_code(code)
    return lines + stepped_tones("model", tones) + [".endc", ".end"]


def transistor_tone_deck(setting, code, tones):
    """The transistors at one code, driven at each (step, source amplitude) in turn."""
    lines = model.sine_source(bench.testbench(setting, f"Semquell LNA transistors, distortion, corner {setting.corner}"), tones[0][1])
    lines += ["", ".control", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", *bench.select_code(code),
              "save v(outp) v(outn)"]
    return lines + stepped_tones("transistors", tones) + [".endc", ".end"]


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

        # distortion against amplitude at step 0, at the model's source EMF, then the high step's EMFs;
        # the transistors at the step-0 check amplitudes and at the high step's EMFs
        emfs = [amplitude * 1e-3 / gain for amplitude in AMPLITUDES_MV]
        model_tones = [(0, emf) for emf in emfs] + [(HIGH_STEP, emf) for emf in HIGH_EMFS]
        checked = [(0, emfs[AMPLITUDES_MV.index(mv)]) for mv in CHECKS_MV] + [(HIGH_STEP, emf) for emf in HIGH_EMFS]
        bench.run(setting, "model_tones", model_tone_deck(setting, parameters, osdi, code, model_tones), MINUTES)
        tones = [tone_figures(setting.folder / tone_file(f"model_{index}"), f"model {index}") for index in range(len(model_tones))]
        text = bench.run(setting, "transistor_tones", transistor_tone_deck(setting, code, checked), MINUTES)
        if bench.FALLBACK.search(text):
            raise BenchError("the transistors' tone fell back to ngspice's transient operating point")
        checks = [tone_figures(setting.folder / tone_file(f"transistors_{index}"), f"transistors {index}") for index in range(len(checked))]
        lines = ["source,code,step,emf_v,amplitude_mv,hd2_dbc,hd3_dbc"]
        lines += [f"model,{code},{step},{emf:.6g},{a:.3f},{h2:.3f},{h3:.3f}" for (step, emf), (a, h2, h3) in zip(model_tones, tones)]
        lines += [f"transistors,{code},{step},{emf:.6g},{a:.3f},{h2:.3f},{h3:.3f}" for (step, emf), (a, h2, h3) in zip(checked, checks)]
        (setting.folder / "model_distortion.csv").write_text("\n".join(lines) + "\n")
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    for (step, emf), check in zip(checked, checks):
        at_check = tones[model_tones.index((step, emf))]
        print(f"# step {step}, {emf * 1e3:.3g} mV EMF at the model's code {code}: transistors at {check[0]:.1f} mV, model at {at_check[0]:.1f} mV")
        print(f"# hd2: model {at_check[1]:.2f} dBc, transistors {check[1]:.2f} dBc")
        print(f"# hd3: model {at_check[2]:.2f} dBc, transistors {check[2]:.2f} dBc")
    print(f"hd2_dbc = {tones[AMPLITUDES_MV.index(CHECKS_MV[0])][1]:.3f}")
    print(f"transistor_hd2_dbc = {checks[0][1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
