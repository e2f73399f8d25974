import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from . import bench, cells, model, netlist, steptone
from .bench import BenchError

COSIM = Path("build/rtl/tgc_sequencer_cosim.vvp")
COSIM_COPY = "sequencer.vvp"
CELL_NETLIST = Path("build/rtl/tgc_sequencer_gl.v")
CELL_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SEQUENCER_INPUTS = ["clk", "rst_n", "start", *(f"dwell{bit}" for bit in range(9, -1, -1)), *(f"first{bit}" for bit in range(2, -1, -1))]
LINES = list(bench.STEP_LINES)
NOMINAL_CODE = 6
CLOCK_NS = 25.0
DWELL = 40
FIRST = 7
EDGE = 0.2e-9             # logic edges into the stage's drivers
LOGIC_DELAY = 5e-9        # the netlist's unit delays and the bridge's edge, beyond the load's clock edge
STEP = 0.5e-9
SEQUENCE_EMF = 3e-3       # about 55 mV differential at the stage's gates at step 0, inside its linear range
SEQUENCE_START = 2e-6
SEQUENCE_STOP = 10.2e-6
GLITCH_EMF = 1e-3
GLITCH_START = 2e-6       # every line rises at once: step 0 to step 7
GLITCH_SPACING = 1e-6     # seven periods, then t7 falls, and so on down to t1
GLITCH_STOP = GLITCH_START + (FIRST + 1) * GLITCH_SPACING
GLITCH_SEQUENCE = [0, *range(FIRST, -1, -1)]
WAVE = "tgc_wave.txt"
QUIET_WAVE = "tgc_quiet_wave.txt"
WAVE_COLUMNS = ["out", *(f"line{line}" for line in LINES)]   # after the time column
MINUTES = {"sequence": 20, "glitch": 10, "cells": 60}


# WAVEFORMS

def read_wave(text, names, where="waveform"):
    """{name: values} of a wrdata file with wr_singlescale and wr_vecnames: a time column, then one column a name."""
    columns = bench.named_columns(text, ["time", *names], where)
    if len(columns["time"]) < 100:
        raise BenchError(f"{where}: {len(columns['time'])} points are too few")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise BenchError(f"{where}: the times do not rise")
    return columns


def step_figures(columns, threshold):
    """(errors by step, worst step, worst error, steps, (load, lengths) in clocks) from a waveform of the output and the seven lines."""
    lines = [columns[f"line{line}"] for line in LINES]
    try:
        sequence = steptone.intervals(columns["time"], lines, threshold)
        timing = steptone.check_sequence(sequence, SEQUENCE_START + EDGE / 2, FIRST, DWELL, CLOCK_NS * 1e-9, LOGIC_DELAY)
        steps = steptone.step_tones(columns["time"], columns["out"], sequence)
        if sorted(each.step for each in steps) != list(range(FIRST + 1)):
            raise ValueError(f"the steps seen are {[each.step for each in steps]}, not {FIRST} down to 0")
        errors = steptone.step_errors_db(steps)
        worst_step, worst = steptone.worst_error(errors)
    except ValueError as error:
        raise BenchError(f"step sequence: {error}") from None
    return errors, worst_step, worst, steps, timing


def glitch_figures(columns, threshold):
    """{(from step, to step): glitch in volts} at every change of step that the lines show.

    The lines must go from step 0 to 7 and then down one step at a time to 0, and each step
    must last long enough for the fit of the tone that it settles to.
    """
    lines = [columns[f"line{line}"] for line in LINES]
    least = steptone.FIT_DELAY + steptone.FIT_CYCLES / steptone.SIGNAL_HZ
    try:
        sequence = steptone.intervals(columns["time"], lines, threshold)
        steps = [step for step, _, _ in sequence]
        if steps != GLITCH_SEQUENCE:
            raise ValueError(f"the steps seen are {steps}, not {GLITCH_SEQUENCE}")
        found = {}
        for (before, _, _), (after, start, stop) in zip(sequence, sequence[1:]):
            if stop - start < least:
                raise ValueError(f"step {after} lasts {(stop - start) * 1e9:.0f} ns, less than the fit needs")
            found[before, after] = steptone.glitch(columns["time"], columns["out"], start)
    except ValueError as error:
        raise BenchError(f"glitch: {error}") from None
    return found


def worst_glitch(glitches):
    """The start's glitch, and (step pair, glitch) of the worst single step; of equal glitches the higher step."""
    start = glitches[0, FIRST]
    singles = sorted((pair for pair in glitches if pair != (0, FIRST)), reverse=True)
    pair = max(singles, key=lambda each: glitches[each])
    return start, pair, glitches[pair]


# DECKS

def channel(setting, title, emf):
    """The amplifier at the nominal code with a tone, and the time-gain lines left for the caller to drive."""
    lines = model.sine_source(bench.testbench(setting, title, code=NOMINAL_CODE), emf)
    driven = [line for line in lines if line.startswith("vstep")]
    if len(driven) != len(LINES):
        raise BenchError("the testbench does not drive the seven time-gain lines")
    return [line for line in lines if not line.startswith("vstep")]


def input_levels(vdd):
    """Sources of the sequencer's inputs: a 40 MHz clock, reset released at 100 ns, start, and static dwell and first."""
    high = f"{vdd:g}"
    rise = f"{EDGE:g}"
    half = CLOCK_NS / 2 * 1e-9 - EDGE
    lines = [f"vclk clk 0 pulse(0 {high} 10n {rise} {rise} {half:g} {CLOCK_NS:g}n)",
             f"vrst rst_n 0 pwl(0 0 100n 0 {100e-9 + EDGE:g} {high})",
             f"vstart start 0 pwl(0 0 {SEQUENCE_START:g} 0 {SEQUENCE_START + EDGE:g} {high})"]
    lines += [f"vdwell{bit} dwell{bit} 0 {high if DWELL >> bit & 1 else 0}" for bit in range(10)]
    lines += [f"vfirst{bit} first{bit} 0 {high if FIRST >> bit & 1 else 0}" for bit in range(3)]
    return lines


def cosim_lines(root, vdd, folder):
    """The sequencer in Icarus through d_cosim, on a copy of its program in the run folder.

    ngspice lowercases the model card, sim_args too, so the card names the copy by a lowercase
    name relative to the run folder, where ngspice runs, and not by its path.
    """
    vvp = root / COSIM
    if not vvp.is_file():
        raise BenchError(f"{vvp} does not exist; make rtl builds it")
    shutil.copyfile(vvp, folder / COSIM_COPY)
    digital = [f"{name}_d" for name in SEQUENCER_INPUTS]
    outputs = [f"line{line}_d" for line in reversed(LINES)]
    return [
        "* SEQUENCER, SYNTHESISED NETLIST IN ICARUS",
        *input_levels(vdd),
        f"abridge [{' '.join(SEQUENCER_INPUTS)}] [{' '.join(digital)}] logic_in",
        f"asequencer [{' '.join(digital)}] [{' '.join(outputs)}] sequencer",
        f"adrive [{' '.join(outputs)}] [{' '.join(f'step_drive{line}' for line in reversed(LINES))}] logic_out",
        f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g}",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={EDGE:g} t_fall={EDGE:g}",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{COSIM_COPY}"]',
    ]


def tie_both_pins(verilog):
    """The netlist with a net of its own on each unused pin of a tie cell (conb_1), because the cell
    converter refuses an open pin and the flow's synthesis leaves one of the two open."""
    def tie(match):
        body = match[2]
        for pin in ("HI", "LO"):
            if not re.search(rf"\.{pin}\s*\(\s*\S", body):
                body = f"{body.rstrip()},\n    .{pin}({match[1]}_{pin.lower()}_open)\n  "
        return f"sky130_fd_sc_hd__conb_1 {match[1]} ({body});"
    return re.sub(r"sky130_fd_sc_hd__conb_1\s+(\S+)\s*\((.*?)\);", tie, verilog, flags=re.S)


def cell_lines(root, vdd, folder):
    """The sequencer's cells as transistors, from the kit's cell netlists."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY
    verilog = root / CELL_NETLIST
    for path in (library, verilog):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    try:
        subcircuit = cells.convert(tie_both_pins(verilog.read_text()), library.read_text(), "tgc_sequencer_cells")
    except cells.CellError as error:
        raise BenchError(f"sequencer cells: {error}") from None
    (folder / "sequencer_cells.spice").write_text("\n".join(subcircuit) + "\n")
    ports = subcircuit[0].split()[2:]
    names = {**{f"dwell_{bit}": f"dwell{bit}" for bit in range(10)}, **{f"first_{bit}": f"first{bit}" for bit in range(3)},
             **{f"t_{line}": f"step_drive{line}" for line in LINES}}
    return ["* SEQUENCER, KIT CELLS AS TRANSISTORS", *input_levels(vdd), f'.include "{library}"',
            f'.include "{folder / "sequencer_cells.spice"}"', f"xsequencer {' '.join(names.get(port, port) for port in ports)} tgc_sequencer_cells"]


def record(stop, name=WAVE, prelude=(), linear=True):
    """Control lines of the transient. linear=False keeps ngspice's own time points, which crowd at
    the edges, so that a glitch of a nanosecond or two is not sampled on the 0.5 ns grid."""
    saves = " ".join(["v(outp)", "v(outn)", *(f"v(t{line})" for line in LINES)])
    lets = [f"let line{line} = v(t{line})" for line in LINES]
    return [".control", *prelude, f"save {saves}", f"tran {STEP:g} {stop:g} 0 {STEP:g}", *(["linearize"] if linear else []),
            "let out = v(outp) - v(outn)", *lets,
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(WAVE_COLUMNS)}", ".endc", ".end"]


def sequence_deck(setting, vdd, transistors=False):
    kind = "cells as transistors" if transistors else "synthesised netlist in Icarus"
    lines = channel(setting, f"Semquell channel with its time-gain sequencer ({kind}), corner {setting.corner}", SEQUENCE_EMF)
    lines += ["", *(cell_lines(setting.root, vdd, setting.folder) if transistors else cosim_lines(setting.root, vdd, setting.folder)), ""]
    return lines + record(SEQUENCE_STOP)


def glitch_lines():
    """The seven lines: all rise at the start, then t7 to t1 fall one at a time.

    Each level at time zero is vdd times its line parameter, so that alterparam can set a step
    for the AC points, and each instant is a parameter, so that it can be moved to a zero crossing.
    """
    rise = f"{EDGE:g}"
    lines = [f".param glitch_start={GLITCH_START:g} {' '.join(f'glitch_fall{line}={glitch_instant(line):g}' for line in LINES)}"]
    for line in LINES:
        level = f"{{vdd*line{line}}}"
        lines.append(f"vline{line} step_drive{line} 0 pwl(0 {level} {{glitch_start}} {level} {{glitch_start+{rise}}} {{vdd}} "
                     f"{{glitch_fall{line}}} {{vdd}} {{glitch_fall{line}+{rise}}} 0)")
    return lines


def glitch_instant(line):
    """Nominal time at which line falls, a whole number of periods after the start."""
    return GLITCH_START + (FIRST + 1 - line) * GLITCH_SPACING


def glitch_pairs():
    """(name of the instant, step before, step after, nominal instant): the start, then t7 to t1 falling."""
    return [("instant_start", 0, FIRST, GLITCH_START),
            *((f"instant{line}", line, line - 1, glitch_instant(line)) for line in reversed(LINES))]


def crossing_shift(before, after, hertz=steptone.SIGNAL_HZ):
    """Seconds from a zero crossing of step 0's tone to the nearest instant where the settled tones
    before and after a step are equal, so that the change of gain itself leaves no departure there.

    before and after are (amplitude, phase in radians) of the output at the signal frequency, each
    phase taken from step 0's. The tones' difference is Im(D exp(i w t)) with
    D = A_b exp(i p_b) - A_a exp(i p_a), which is zero where w t = -arg D, modulo half a period.
    """
    (a_b, p_b), (a_a, p_a) = before, after
    if a_b <= 0 or a_a <= 0:
        raise ValueError("a tone's amplitude is not positive")
    real = a_b * math.cos(p_b) - a_a * math.cos(p_a)
    imaginary = a_b * math.sin(p_b) - a_a * math.sin(p_a)
    if abs(real) <= 1e-9 * (a_b + a_a):
        raise ValueError("the tones before and after differ by a quarter period, so no crossing is nearest")
    return -math.atan(imaginary / real) / (2 * math.pi * hertz)


def glitch_control():
    """AC amplitude and phase at every step, and each instant moved to where the settled tones before and
    after it are equal."""
    lines = ["set numdgt=10"]
    for step in range(FIRST + 1):
        lines += [*(f"alterparam line{line}={int(line <= step)}" for line in LINES), "reset",
                  f"ac lin 1 {steptone.SIGNAL_HZ:g} {steptone.SIGNAL_HZ:g}", "let phase_now = cph(v(outp) - v(outn))",
                  "let mag_now = mag(v(outp) - v(outn))",
                  f"set phase{step} = $&phase_now", f"set mag{step} = $&mag_now", "destroy all"]

    # The source is phased so that step 0 crosses zero a whole number of half periods from time zero.
    # Each instant then moves to where the tones before and after it are equal (crossing_shift): the
    # output lags up to 20 degrees more at step 0 than at step 7, so at step 0's own zero crossing
    # the change of gain alone would show as a departure of the step-7 tone, and at the mean phase
    # of the two it would show as a departure of the step-0 tone, 11 times larger.
    lines += [*(f"alterparam line{line}=0" for line in LINES), f"let omega = {2 * math.pi * steptone.SIGNAL_HZ:.12g}",
              *(f"let phase{step} = $phase{step}" for step in range(FIRST + 1)),
              *(f"let mag{step} = $mag{step}" for step in range(FIRST + 1)), "let lag = -180 / pi * phase0"]
    for name, before, after, nominal in glitch_pairs():
        real = f"mag{before} * cos(phase{before} - phase0) - mag{after} * cos(phase{after} - phase0)"
        imaginary = f"mag{before} * sin(phase{before} - phase0) - mag{after} * sin(phase{after} - phase0)"
        parameter = "glitch_start" if after == FIRST else f"glitch_fall{before}"
        lines += [f"let {name} = {nominal:g} - atan(({imaginary}) / ({real})) / omega", f"alterparam {parameter} = $&{name}"]
    lines += ["reset", f"print {' '.join(f'phase{step}' for step in range(FIRST + 1))}",
              f"print {' '.join(f'mag{step}' for step in range(FIRST + 1))}",
              f"print {' '.join(name for name, _, _, _ in glitch_pairs())}",
              f"alter @vsrc[sin] = [ 0 {GLITCH_EMF:g} {steptone.SIGNAL_HZ:g} 0 0 $&lag ]"]
    return lines


def check_instants(text):
    """Each instant that ngspice set, against crossing_shift from the amplitudes and phases it printed.

    Returns the phase change of the output from step 0 to step FIRST in degrees.
    """
    pairs = glitch_pairs()
    names = [*(f"phase{step}" for step in range(FIRST + 1)), *(f"mag{step}" for step in range(FIRST + 1)), *(name for name, *_ in pairs)]
    found = bench.assignments(text, "glitch", set(names))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"glitch: the log does not print {', '.join(missing)}")
    value = {name: bench.number(found[name], name) for name in names}
    if any(isinstance(each, complex) for each in value.values()):
        raise BenchError("glitch: an amplitude, phase or instant is complex")
    phases = [value[f"phase{step}"] for step in range(FIRST + 1)]
    amplitudes = [value[f"mag{step}"] for step in range(FIRST + 1)]
    for name, before, after, nominal in pairs:
        try:
            shift = crossing_shift((amplitudes[before], phases[before] - phases[0]), (amplitudes[after], phases[after] - phases[0]))
        except ValueError as error:
            raise BenchError(f"glitch: {name}: {error}") from None
        if abs(value[name] - (nominal + shift)) > 1e-12:
            raise BenchError(f"glitch: ngspice set {name} at {value[name]:.6g} s, not {nominal + shift:.6g} s")
    return math.degrees(phases[FIRST] - phases[0])


def glitch_deck(setting):
    lines = channel(setting, f"Semquell channel, glitch of a start and of every single step, corner {setting.corner}", GLITCH_EMF)
    lines += ["", "* TIME-GAIN LINES: ALL RISE, THEN T7 TO T1 FALL IN TURN", *glitch_lines()]
    toned = record(GLITCH_STOP, prelude=glitch_control(), linear=False)
    quiet = ["destroy all", f"alter @vsrc[sin] = [ 0 0 {steptone.SIGNAL_HZ:g} 0 0 0 ]", *record(GLITCH_STOP, QUIET_WAVE, linear=False)[1:-2]]
    return lines + ["", *toned[:-2], *quiet, *toned[-2:]]


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m semquell.tgc", allow_abbrev=False)
    parser.add_argument("run", choices=("sequence", "glitch", "cells"))
    return parser.parse_known_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        found, rest = arguments(argv)
        setting = bench.setting_from_environment(cells=bench.arguments(rest).cells)
        bench.read_circuit(setting)
        vdd = bench.number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
        if found.run == "glitch":
            text = bench.run(setting, "glitch", glitch_deck(setting), MINUTES["glitch"])
            if bench.FALLBACK.search(text):
                raise BenchError("an operating point fell back to ngspice's transient operating point")
            phase_change = check_instants(text)
            toned, quiet = (glitch_figures(read_wave(bench.written(setting.folder / name), WAVE_COLUMNS), vdd / 2)
                            for name in (WAVE, QUIET_WAVE))
        else:
            deck = sequence_deck(setting, vdd, transistors=found.run == "cells")
            text = bench.run(setting, found.run, deck, MINUTES[found.run])
            if "mismatched" in text.lower():
                raise BenchError("d_cosim reports mismatched input or output counts")
            columns = read_wave(bench.written(setting.folder / WAVE), WAVE_COLUMNS)
            errors, worst_step, worst, steps, (load, lengths) = step_figures(columns, vdd / 2)
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"tgc: {error}", file=sys.stderr)
        return 1
    except SystemExit as error:
        return error.code
    if found.run == "glitch":
        for before, after in toned:
            print(f"# step {before} to {after}: {toned[before, after] * 1e3:.4f} mV, {quiet[before, after] * 1e3:.4f} mV with no tone")
        for suffix, glitches in (("", toned), ("_quiet", quiet)):
            start, (before, after), step = worst_glitch(glitches)
            print(f"# worst single step{suffix.replace('_', ' ')}: {before} to {after}")
            print(f"glitch_start{suffix}_mv = {start * 1e3:.4f}")
            print(f"glitch_step{suffix}_mv = {step * 1e3:.4f}")
        print(f"phase_change_deg = {phase_change:.3f}")
        return 0
    print(f"# step {FIRST} loaded {load:.2f} clocks after the start edge, steps {FIRST} to 1 of "
          f"{min(lengths):.2f} to {max(lengths):.2f} clocks")
    for each in sorted(steps, key=lambda each: each.step):
        print(f"# step {each.step}: {each.amplitude * 1e3:.3f} mV peak, error {errors[each.step]:+.3f} dB")
    print(f"# worst at step {worst_step}, {worst:+.3f} dB")
    print(f"worst_step_error_db = {abs(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
