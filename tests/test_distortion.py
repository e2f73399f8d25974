import math
from pathlib import Path

import pytest

from semquell import distortion
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "distortion"
HZ = distortion.SIGNAL_HZ


def wave(hd2_dbc, hd3_dbc, peak=0.05, offset=0.01, drift=2e-3, cycles=22, step=1e-9, start=7e-6):
    """A tone with second and third harmonics at the given levels, on an offset that drifts by drift over the run."""
    count = round(cycles / HZ / step)
    times = [start + index * step for index in range(count + 1)]
    values = []
    for t in times:
        phase = 2 * math.pi * HZ * t
        values.append(offset + drift * (t - start) / (times[-1] - start) + peak * math.sin(phase + 0.4)
                      + peak * 10 ** (hd2_dbc / 20) * math.sin(2 * phase + 1.1) + peak * 10 ** (hd3_dbc / 20) * math.cos(3 * phase))
    return times, values


def text_of(times, values):
    return "out\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(times, values))


# HARMONICS

def test_known_harmonics_are_found_on_a_drifting_offset():
    hd2, hd3 = distortion.distortion_dbc(distortion.harmonic_fit(*wave(-33.0, -45.0)))
    assert hd2 == pytest.approx(-33.0, abs=0.05)
    assert hd3 == pytest.approx(-45.0, abs=0.05)


def test_the_two_harmonics_are_not_swapped():
    hd2, hd3 = distortion.distortion_dbc(distortion.harmonic_fit(*wave(-50.0, -30.0)))
    assert hd2 == pytest.approx(-50.0, abs=0.05)
    assert hd3 == pytest.approx(-30.0, abs=0.05)


def test_the_fundamental_is_its_peak():
    amplitudes = distortion.harmonic_fit(*wave(-40.0, -40.0, peak=0.02))
    assert amplitudes[0] == pytest.approx(0.02, rel=1e-3)


def test_a_wave_file_gives_its_distortion():
    hd2, hd3 = distortion.wave_distortion(text_of(*wave(-36.0, -42.0)), "case")
    assert (hd2, hd3) == (pytest.approx(-36.0, abs=0.05), pytest.approx(-42.0, abs=0.05))


def test_a_short_wave_fails():
    times, values = wave(-36.0, -42.0, cycles=15)
    with pytest.raises(BenchError, match="shorter than 20 cycles"):
        distortion.wave_distortion(text_of(times, values), "case")


def test_a_garbled_or_empty_wave_fails():
    with pytest.raises(BenchError, match="not a number"):
        distortion.wave_distortion((CASES / "garbled_wave.txt").read_text(), "case")
    with pytest.raises(BenchError, match="fewer than"):
        distortion.wave_distortion("out\n", "case")


def test_times_that_do_not_rise_fail():
    times, values = wave(-36.0, -42.0)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(BenchError, match="rise"):
        distortion.wave_distortion(text_of(times, values), "case")


def test_no_fundamental_fails():
    with pytest.raises(ValueError, match="fundamental"):
        distortion.distortion_dbc([0.0, 1e-3, 1e-3])


# DECK

def test_the_deck_sets_the_step_and_the_tone(tmp_path):
    setting = distortion.bench.Setting(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt")
    deck = distortion.deck(setting, 7, 20e-3)
    assert "vsrc src 0 dc 0 ac 1 sin(0 0.02 7e+06)" in deck
    # the wave reader skips its first line as the header
    assert deck.index("set wr_vecnames") < deck.index(f"wrdata {distortion.WAVE} out")
    assert [line for line in deck if line.startswith("alterparam")] == [f"alterparam line{line}=1" for line in range(1, 8)]
    tran = next(line for line in deck if line.startswith("tran")).split()
    assert float(tran[1]) == float(tran[4]) == distortion.TIME_STEP
    assert (float(tran[2]) - float(tran[3])) * HZ == pytest.approx(distortion.CYCLES + 1)
    with pytest.raises(BenchError, match="outside"):
        distortion.deck(setting, 8, 20e-3)
