import math
from pathlib import Path

import pytest

from semquell import tgc
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "tgc"
NAMES = ["out", *(f"line{line}" for line in range(1, 8))]
HZ = 7e6


CLOCK = 25e-9
START = tgc.SEQUENCE_START + tgc.EDGE / 2
LOAD = START + 60e-9          # the edge after the start samples it, the load is two edges later


def staircase(gains_db, first=7, dwell=40 * CLOCK, step=1e-9, start=LOAD, peak=0.08, order=None, lengths=None):
    """Columns of a run: step 0 until start, then first down to 0 (or the steps of order), each a dwell
    (or its entry in lengths) long, with the given gain at each step."""
    order = list(range(first, -1, -1)) if order is None else order
    lengths = [dwell] * len(order) if lengths is None else lengths
    changes = [start + sum(lengths[:index]) for index in range(len(order))]
    columns = {name: [] for name in ["time", *NAMES]}
    count = round((changes[-1] + dwell) / step)
    for index in range(count + 1):
        t = index * step
        current = 0
        for change, each in zip(changes, order):
            if t >= change - step / 2:
                current = each
        columns["time"].append(t)
        columns["out"].append(peak * 10 ** (gains_db[current] / 20) * math.sin(2 * math.pi * HZ * t))
        for line in range(1, 8):
            columns[f"line{line}"].append(1.8 if line <= current else 0.0)
    return columns


EXACT = [-3 * step for step in range(8)]


def test_exact_steps_give_no_error():
    errors, worst_step, worst, steps, (load, lengths) = tgc.step_figures(staircase(EXACT), 0.9)
    assert abs(worst) < 0.02
    assert len(steps) == 8
    assert load == pytest.approx(2.4, abs=0.05)
    assert lengths == pytest.approx([40] * 7, abs=0.05)


def test_a_step_off_is_found_with_its_size():
    gains = list(EXACT)
    gains[5] -= 0.8
    errors, worst_step, worst, *_ = tgc.step_figures(staircase(gains), 0.9)
    assert worst_step == 5
    assert worst == pytest.approx(-0.8, abs=0.02)


def test_a_sequence_that_stops_short_fails():
    columns = staircase(EXACT)
    stop = round(7e-6 / 1e-9)
    short = {name: values[:stop] for name, values in columns.items()}
    with pytest.raises(BenchError, match="steps run"):
        tgc.step_figures(short, 0.9)


# ORDER AND LENGTH OF THE STEPS
# Each gain is exact for its own step, so only the sequence check can refuse these.

def test_a_shuffled_order_fails():
    with pytest.raises(BenchError, match=r"steps run \[0, 3, 7, 1, 5, 2, 6, 4, 0\], not 0 and then 7 down to 0"):
        tgc.step_figures(staircase(EXACT, order=[3, 7, 1, 5, 2, 6, 4, 0]), 0.9)


def test_a_rising_order_fails():
    with pytest.raises(BenchError, match="steps run"):
        tgc.step_figures(staircase(EXACT, order=[1, 2, 3, 4, 5, 6, 7, 0]), 0.9)


def test_a_step_one_clock_long_fails():
    lengths = [40 * CLOCK] * 8
    lengths[3] += CLOCK
    with pytest.raises(BenchError, match="step 4 lasts 41.00 clocks, not 40"):
        tgc.step_figures(staircase(EXACT, lengths=lengths), 0.9)


def test_a_step_short_by_more_than_a_clock_fails():
    lengths = [40 * CLOCK] * 8
    lengths[6] -= 2 * CLOCK
    with pytest.raises(BenchError, match="step 1 lasts 38.00 clocks, not 40"):
        tgc.step_figures(staircase(EXACT, lengths=lengths), 0.9)


def test_a_step_one_clock_short_fails():
    lengths = [40 * CLOCK] * 8
    lengths[0] -= CLOCK
    with pytest.raises(BenchError, match="step 7 lasts 39.00 clocks, not 40"):
        tgc.step_figures(staircase(EXACT, lengths=lengths), 0.9)


def test_steps_within_the_sampling_pass():
    lengths = [40 * CLOCK] * 8
    lengths[2] += 0.3 * CLOCK
    lengths[5] -= 0.3 * CLOCK
    assert abs(tgc.step_figures(staircase(EXACT, lengths=lengths), 0.9)[2]) < 0.02


def test_a_load_outside_two_to_three_clocks_fails():
    with pytest.raises(BenchError, match="loads 1.00 clocks after the start edge"):
        tgc.step_figures(staircase(EXACT, start=START + CLOCK), 0.9)
    with pytest.raises(BenchError, match="loads 3.40 clocks after the start edge"):
        tgc.step_figures(staircase(EXACT, start=START + 3.4 * CLOCK), 0.9)
    tgc.step_figures(staircase(EXACT, start=START + 2.05 * CLOCK), 0.9)
    tgc.step_figures(staircase(EXACT, start=START + 2.95 * CLOCK), 0.9)


def test_a_recorded_shuffle_fails():
    columns = tgc.read_wave((CASES / "shuffled_wave.txt").read_text(), NAMES)
    with pytest.raises(BenchError, match=r"steps run \[0, 3, 7, 1, 5, 2, 6, 4, 0\]"):
        tgc.step_figures(columns, 0.9)


def glitch_run(pulses, gains_db=(0, -21, -18, -15, -12, -9, -6, -3, 0), spacing=tgc.GLITCH_SPACING, step=0.5e-9, peak=0.03):
    """Columns of the glitch transient: steps 0, 7, 6, ... 0 from GLITCH_START, a tone crossing zero at each
    instant, and a pulse of the given height a quarter period after each instant."""
    columns = {name: [] for name in ["time", *NAMES]}
    instants = [tgc.GLITCH_START + index * spacing for index in range(len(tgc.GLITCH_SEQUENCE) - 1)]
    stop = instants[-1] + spacing
    for index in range(round(stop / step) + 1):
        t = index * step
        slot = sum(t >= instant for instant in instants)
        current = tgc.GLITCH_SEQUENCE[slot]
        value = peak * 10 ** (gains_db[slot] / 20) * math.sin(2 * math.pi * HZ * t)
        if slot:
            value += pulses[slot - 1] if abs(t - instants[slot - 1] - 0.25 / HZ) < 1.5e-9 else 0
        columns["time"].append(t)
        columns["out"].append(value)
        for line in range(1, 8):
            columns[f"line{line}"].append(1.8 if line <= current else 0.0)
    return columns


def test_every_glitch_is_found_with_its_size():
    pulses = [4e-3, 0.2e-3, -0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.7e-3, -1.6e-3]
    glitches = tgc.glitch_figures(glitch_run(pulses), 0.9)
    assert list(glitches) == list(zip(tgc.GLITCH_SEQUENCE, tgc.GLITCH_SEQUENCE[1:]))
    for pulse, pair in zip(pulses, glitches):
        assert glitches[pair] == pytest.approx(abs(pulse), rel=0.05), pair
    start, pair, worst = tgc.worst_glitch(glitches)
    assert start == pytest.approx(4e-3, rel=0.05)
    assert pair == (1, 0)
    assert worst == pytest.approx(1.6e-3, rel=0.05)


def test_the_worst_single_step_is_found_in_either_order():
    pulses = [0.1e-3, 1.2e-3, 0.9e-3, 0.8e-3, 0.7e-3, 0.6e-3, 0.5e-3, 0.4e-3]
    start, pair, worst = tgc.worst_glitch(tgc.glitch_figures(glitch_run(pulses), 0.9))
    assert start == pytest.approx(0.1e-3, rel=0.05)
    assert pair == (7, 6)
    assert worst == pytest.approx(1.2e-3, rel=0.05)


def test_with_no_tone_the_level_is_the_reference():
    pulses = [0.5e-3] * 7 + [0.9e-3]
    columns = glitch_run(pulses, peak=0.0)
    columns["out"] = [value + 0.02 for value in columns["out"]]
    start, pair, worst = tgc.worst_glitch(tgc.glitch_figures(columns, 0.9))
    assert start == pytest.approx(0.5e-3, rel=0.05)
    assert (pair, worst) == ((1, 0), pytest.approx(0.9e-3, rel=0.05))


def test_a_missing_step_fails():
    columns = glitch_run([0.1e-3] * 8)
    columns["line3"] = [1.8 if line2 > 0.9 else 0.0 for line2 in columns["line2"]]
    with pytest.raises(BenchError, match="steps seen"):
        tgc.glitch_figures(columns, 0.9)


def test_a_step_too_short_for_the_fit_fails():
    with pytest.raises(BenchError, match="less than the fit needs"):
        tgc.glitch_figures(glitch_run([0.1e-3] * 8, spacing=0.9e-6), 0.9)


def test_the_glitch_instants_leave_room_for_the_fit():
    least = tgc.steptone.FIT_DELAY + tgc.steptone.FIT_CYCLES / HZ
    assert tgc.GLITCH_SPACING > least + 20e-9
    assert round(tgc.GLITCH_SPACING * HZ * 2, 9) == round(tgc.GLITCH_SPACING * HZ * 2)
    assert [tgc.glitch_instant(line) for line in (7, 1)] == [pytest.approx(3e-6), pytest.approx(9e-6)]
    assert tgc.GLITCH_STOP == pytest.approx(10e-6)


def test_a_wave_file_is_read_by_its_header():
    columns = tgc.read_wave((CASES / "short_wave.txt").read_text(), NAMES)
    assert len(columns["time"]) == 120
    assert columns["out"][5] == pytest.approx(0.01 * math.sin(2 * math.pi * HZ * 5e-9))


def test_a_wrong_header_fails():
    with pytest.raises(BenchError, match="header"):
        tgc.read_wave((CASES / "short_wave.txt").read_text(), list(reversed(NAMES)))


def test_a_garbled_wave_fails():
    with pytest.raises(BenchError):
        tgc.read_wave((CASES / "garbled_wave.txt").read_text(), NAMES)


def test_a_missing_or_short_wave_fails(tmp_path):
    text = (CASES / "short_wave.txt").read_text()
    with pytest.raises(BenchError, match="too few"):
        tgc.read_wave("\n".join(text.splitlines()[:50]), NAMES)
    with pytest.raises(BenchError):
        tgc.read_wave("", NAMES)


def test_times_that_do_not_rise_fail():
    lines = (CASES / "short_wave.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(BenchError, match="rise"):
        tgc.read_wave("\n".join(lines), NAMES)


def test_cosim_card_names_a_lowercase_copy_in_the_run_folder(tmp_path):
    # ngspice lowercases the card, so a root with capitals must not reach sim_args.
    root, folder = tmp_path / "Clone.X", tmp_path / "run"
    (root / tgc.COSIM).parent.mkdir(parents=True)
    (root / tgc.COSIM).write_bytes(b"program")
    folder.mkdir()
    card = [line for line in tgc.cosim_lines(root, 1.8, folder) if "d_cosim" in line]
    assert card == ['.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]']
    assert (folder / "sequencer.vvp").read_bytes() == b"program"


def test_cosim_without_its_program_fails(tmp_path):
    with pytest.raises(BenchError, match="make rtl builds it"):
        tgc.cosim_lines(tmp_path, 1.8, tmp_path)


def test_an_open_pin_of_a_tie_cell_gets_a_net_of_its_own():
    verilog = "  sky130_fd_sc_hd__conb_1 _234_ (\n    .HI(_124_)\n  );\n  sky130_fd_sc_hd__conb_1 _235_ (\n    .LO(_125_)\n  );\n"
    tied = tgc.tie_both_pins(verilog)
    assert ".HI(_124_),\n    .LO(_234__lo_open)" in tied
    assert ".LO(_125_),\n    .HI(_235__hi_open)" in tied
    assert tgc.tie_both_pins(tied) == tied


# INSTANTS OF THE GLITCH BENCH

def tone_switch(before, after, at, delay=0.5e-9, step=0.05e-9, span=2e-6):
    """Times and values of a tone that changes from before to after, each (amplitude, phase), a driver's
    delay after the step's instant at."""
    times = [index * step for index in range(round(span / step) + 1)]
    values = [(before if t < at + delay else after)[0] * math.sin(2 * math.pi * HZ * t + (before if t < at + delay else after)[1])
              for t in times]
    return times, values


def gap(before, after, t):
    """Difference of the two settled tones at time t."""
    return abs(before[0] * math.sin(2 * math.pi * HZ * t + before[1]) - after[0] * math.sin(2 * math.pi * HZ * t + after[1]))


def test_the_shift_puts_the_step_where_both_tones_are_equal():
    before, after = (0.03, 0.0), (0.003, 0.34)      # step 0 and step 7 of the extracted stage, roughly
    shift = tgc.crossing_shift(before, after)
    assert shift == pytest.approx(0.0368 / (2 * math.pi * HZ), rel=0.02)
    at = 1e-6 + shift
    values = [a * math.sin(2 * math.pi * HZ * at + p) for a, p in (before, after)]
    assert values[0] == pytest.approx(values[1], abs=1e-9)


def test_the_shift_does_not_depend_on_the_order_of_the_two_tones():
    for one, other in (((0.03, 0.0), (0.003, 0.34)), ((0.021, -0.05), (0.015, 0.02))):
        assert tgc.crossing_shift(one, other) == pytest.approx(tgc.crossing_shift(other, one), abs=1e-15)
    assert tgc.crossing_shift((0.02, 0.0), (0.01, 0.0)) == pytest.approx(0.0, abs=1e-15)


def test_a_start_at_the_shifted_instant_leaves_only_the_drivers_delay_and_at_the_mean_phase_the_change_of_gain():
    before, after = (0.03, 0.0), (0.003, 0.34)
    mean = 1e-6 - 0.17 / (2 * math.pi * HZ)
    shifted = 1e-6 + tgc.crossing_shift(before, after)
    found = tgc.steptone.glitch(*tone_switch(before, after, shifted), shifted)
    assert found == pytest.approx(gap(before, after, shifted + 0.5e-9), rel=0.1)
    assert tgc.steptone.glitch(*tone_switch(before, after, mean), mean) == pytest.approx(gap(before, after, mean), rel=0.05)
    assert gap(before, after, mean) > 5 * found


def test_tones_a_quarter_period_apart_or_without_amplitude_fail():
    with pytest.raises(ValueError, match="quarter period"):
        tgc.crossing_shift((0.01, 0.5), (0.01, -0.5))
    with pytest.raises(ValueError, match="amplitude"):
        tgc.crossing_shift((0.0, 0.0), (0.01, 0.1))


def instants_log(phases, amplitudes, moved=None):
    """The lines that the glitch deck prints, with one instant moved by 'moved' = (name, seconds)."""
    lines = [f"phase{step} = {phase:.9e}" for step, phase in enumerate(phases)]
    lines += [f"mag{step} = {amplitude:.9e}" for step, amplitude in enumerate(amplitudes)]
    for name, before, after, nominal in tgc.glitch_pairs():
        value = nominal + tgc.crossing_shift((amplitudes[before], phases[before] - phases[0]), (amplitudes[after], phases[after] - phases[0]))
        value += moved[1] if moved and moved[0] == name else 0
        lines.append(f"{name} = {value:.12e}")
    return "\n".join(lines) + "\n"


PHASES = [-0.2774, -0.2251, -0.1639, -0.0958, -0.0262, 0.0358, 0.0746, 0.0638]
AMPLITUDES = [0.0286 * 10 ** (-3 * step / 20) for step in range(8)]


def test_the_instants_that_ngspice_set_are_checked():
    assert tgc.check_instants(instants_log(PHASES, AMPLITUDES)) == pytest.approx(math.degrees(0.0638 + 0.2774))
    with pytest.raises(BenchError, match="instant4"):
        tgc.check_instants(instants_log(PHASES, AMPLITUDES, moved=("instant4", 50e-12)))


def test_a_missing_or_garbled_instant_line_fails():
    text = instants_log(PHASES, AMPLITUDES)
    with pytest.raises(BenchError, match="does not print mag3"):
        tgc.check_instants(text.replace("mag3 =", "mag 3 ="))
    with pytest.raises(BenchError, match="instant3 appears twice"):
        tgc.check_instants(text + text.splitlines()[-3] + "\n")
    with pytest.raises(BenchError, match="not a number"):
        tgc.check_instants(text.replace("phase2 = ", "phase2 = nan-"))
