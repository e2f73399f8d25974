import math
from pathlib import Path

import pytest

from semquell import tgc
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "tgc"
NAMES = ["out", *(f"line{line}" for line in range(1, 8))]
HZ = 7e6


def staircase(gains_db, first=7, dwell=1e-6, step=1e-9, start=2e-6, peak=0.08):
    """Columns of a run: step 0 until start, then first down to 0 a dwell each, with the given gain at each step."""
    columns = {name: [] for name in ["time", *NAMES]}
    count = round((start + (first + 1) * dwell) / step)
    for index in range(count + 1):
        t = index * step
        slot = -1 if t < start else min(int((t - start) / dwell), first)
        current = 0 if slot < 0 else first - slot
        gain = gains_db[0] if slot < 0 else gains_db[current]
        columns["time"].append(t)
        columns["out"].append(peak * 10 ** (gain / 20) * math.sin(2 * math.pi * HZ * t))
        for line in range(1, 8):
            columns[f"line{line}"].append(1.8 if line <= current else 0.0)
    return columns


def test_exact_steps_give_no_error():
    errors, worst_step, worst, steps = tgc.step_figures(staircase([-3 * step for step in range(8)]), 0.9)
    assert abs(worst) < 0.02
    assert len(steps) == 8


def test_a_step_off_is_found_with_its_size():
    gains = [-3 * step for step in range(8)]
    gains[5] -= 0.8
    errors, worst_step, worst, _ = tgc.step_figures(staircase(gains), 0.9)
    assert worst_step == 5
    assert worst == pytest.approx(-0.8, abs=0.02)


def test_a_sequence_that_stops_short_fails():
    columns = staircase([-3 * step for step in range(8)])
    stop = round(7e-6 / 1e-9)
    short = {name: values[:stop] for name, values in columns.items()}
    with pytest.raises(BenchError, match="steps seen"):
        tgc.step_figures(short, 0.9)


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
