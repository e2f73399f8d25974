import math
from pathlib import Path

import pytest

from semquell import bench, trim
from semquell.bench import BenchError
from semquell.trim import CodeResult

CASES = Path(__file__).parent / "cases"
M1 = ["m.xdut.xcg.xm1a.msky130_fd_pr__nfet_01v8", "m.xdut.xcg.xm1b.msky130_fd_pr__nfet_01v8"]
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 500   # V^2/Hz of 500 ohm at 290 K


def one_pole(pole_hz, high_pass_hz=None, per_decade=100):
    frequencies = [1e5 * 10 ** (index / per_decade) for index in range(4 * per_decade + 1)]
    magnitudes = []
    for frequency in frequencies:
        response = 10 / (1 + 1j * frequency / pole_hz)
        if high_pass_hz:
            response *= 1j * frequency / high_pass_hz / (1 + 1j * frequency / high_pass_hz)
        magnitudes.append(abs(response))
    return frequencies, magnitudes


def result(code, m1_noise, output_noise=1e-15):
    return CodeResult(code, 20.0, 50.0, 3.0, -15.0, -30.0, m1_noise, output_noise)


def run_sweeps():
    return {code: (CASES / "trim_sweep.txt").read_text() for code in range(16)}


# FIGURES

def test_noise_figure_known_answers():
    assert trim.noise_figure_db(SOURCE_NOISE * 100, 10) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert trim.noise_figure_db(3 * SOURCE_NOISE * 25, 5) == pytest.approx(6.0206, abs=1e-4)
    assert trim.noise_figure_db(0, 10) == 0


def test_gain_is_differential_over_the_source():
    assert trim.gain_db(1.5, -1.5, 0.3) == pytest.approx(20.0)
    assert trim.gain_db(1.5 + 0.5j, -1.5 - 0.5j, 1) == pytest.approx(20 * math.log10(abs(3 + 1j)))


def test_common_mode_known_answer():
    assert trim.common_mode_db(1.1, -0.9) == pytest.approx(-26.0206, abs=1e-4)


def test_s11_known_answer_and_current_sign():
    assert trim.s11_db(1.0, 1e-3) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert trim.s11_db(0.5, 8e-4) == pytest.approx(20 * math.log10(1 / 9), abs=1e-9)
    assert trim.s11_db(1.0, -1e-3) > 0


def test_f3db_of_one_pole_is_the_pole():
    assert trim.f3db_mhz(*one_pole(20e6)) == pytest.approx(20.0, rel=1e-3)


def test_f3db_refers_to_the_peak_not_the_7mhz_value():
    frequencies, magnitudes = one_pole(11.5e6)
    assert trim.f3db_mhz(frequencies, magnitudes) == pytest.approx(11.5, rel=1e-3)
    assert trim.f3db_mhz(*one_pole(11.5e6, high_pass_hz=1e4)) == pytest.approx(11.5, rel=5e-3)
    at_7mhz = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - 7e6))
    from_7mhz = trim.f3db_mhz(frequencies[at_7mhz:], magnitudes[at_7mhz:])
    assert from_7mhz == pytest.approx(15.2, rel=0.01)


def test_f3db_takes_the_first_crossing_above_a_peak():
    frequencies = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6]
    magnitudes = [1.0, 2.0, 2.0 / math.sqrt(2), 1.0, 2.0, 0.5]
    assert trim.f3db_mhz(frequencies, magnitudes) == pytest.approx(3.0, rel=1e-9)


def test_f3db_without_a_crossing_fails():
    with pytest.raises(ValueError):
        trim.f3db_mhz([1e5, 1e6, 1e7], [1.0, 1.0, 0.9])


def test_m1_noise_adds_powers_of_every_generator_once():
    densities = {
        f"onoise.{M1[0]}": "5e-9",
        f"onoise.{M1[0]}.id": "3e-9",
        f"onoise.{M1[0]}.1overf": "4e-9",
        f"onoise.{M1[1]}.id": "1e-9",
        "onoise.m.xdut.xcg.xm3.msky130_fd_pr__nfet_01v8.id": "9e-9",
    }
    assert trim.m1_noise(densities, M1) == pytest.approx(26e-18, rel=1e-9, abs=0)


def test_m1_noise_without_its_channel_generator_fails():
    with pytest.raises(BenchError):
        trim.m1_noise({f"onoise.{M1[0]}.id": "3e-9"}, M1)


# CHOICE

@pytest.mark.parametrize("codes", [(3, 9), (9, 3)])
def test_ties_go_to_the_lower_code(codes):
    results = [result(code, 1e-17) for code in codes] + [result(5, 2e-17)]
    assert trim.choose(results).code == 3
    nearly = [result(codes[0], 1e-17), result(codes[1], 1e-17 * (1 + 1e-10))]
    assert trim.choose(nearly).code == 3
    assert trim.choose(reversed(nearly)).code == 3


def test_a_real_difference_is_not_a_tie():
    assert trim.choose([result(3, 1e-17 * (1 + 1e-6)), result(9, 1e-17)]).code == 9


@pytest.mark.parametrize("best", [0, 7, 15])
def test_least_is_found_wherever_it_sits(best):
    values = [2e-17 + code * 1e-19 for code in range(16)]
    values[best] = 1e-17
    assert trim.choose([result(code, value) for code, value in enumerate(values)]).code == best
    assert trim.choose([result(code, value) for code, value in reversed(list(enumerate(values)))]).code == best


def test_m1_share_wins_over_source_referred_noise():
    results = [result(code, 1e-17 * (1 + abs(code - 6)), 1e-15 * (1 + abs(code - 11))) for code in range(16)]
    assert min(results, key=lambda one: one.output_noise / 10 ** (one.gain_db / 10)).code == 11
    assert trim.choose(results).code == 6


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        trim.choose([result(0, float("nan")), result(1, 1e-17)])


# LOG

def test_log_gives_every_code_with_known_figures():
    results = trim.parse((CASES / "trim_run.log").read_text(), run_sweeps(), M1)
    assert sorted(results) == list(range(16))
    eleven = results[11]
    assert eleven.gain_db == pytest.approx(20.0, abs=1e-9)
    assert eleven.nf_db == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert eleven.s11_db == pytest.approx(20 * math.log10(1 / 9), abs=1e-9)
    assert eleven.cm_db == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert eleven.f3db_mhz == pytest.approx(20.0, rel=0.02)
    assert eleven.output_noise == pytest.approx(100 * SOURCE_NOISE, rel=1e-9, abs=0)
    assert results[6].m1_noise == pytest.approx(1e-18 + 1e-20 + 0.25e-18 + 0.25e-20, rel=1e-9, abs=0)


def test_log_choice_follows_m1_not_the_total():
    results = trim.parse((CASES / "trim_run.log").read_text(), run_sweeps(), M1)
    assert min(results.values(), key=lambda one: one.output_noise).code == 11
    assert trim.choose(results.values()).code == 6


def test_garbled_log_fails():
    with pytest.raises(BenchError):
        trim.parse((CASES / "trim_garbled.log").read_text(errors="replace"), run_sweeps(), M1)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_log(tmp_path / "trim.log")


def test_missing_code_fails():
    text = (CASES / "trim_run.log").read_text().replace("semquell trim code 13\n", "")
    with pytest.raises(BenchError, match="code 13"):
        trim.parse(text, run_sweeps(), M1)


def test_missing_m1_generator_fails():
    text = (CASES / "trim_run.log").read_text().replace(f"onoise.{M1[1]}.id", "onoise.elsewhere.id")
    with pytest.raises(BenchError, match="M1"):
        trim.parse(text, run_sweeps(), M1)


def test_nan_fails():
    text = (CASES / "trim_run.log").read_text()
    text = text.replace("point_in = 5.0000000000e-01", "point_in = nan", 1)
    with pytest.raises(BenchError, match="nan"):
        trim.parse(text, run_sweeps(), M1)


def test_missing_sweep_fails():
    sweeps = run_sweeps()
    del sweeps[4]
    with pytest.raises(BenchError):
        trim.parse((CASES / "trim_run.log").read_text(), sweeps, M1)


def test_ngspice_error_in_a_log_fails():
    with pytest.raises(BenchError, match="no such vector"):
        bench.check_log("semquell trim code 0\nError: no such vector point_iin\n")
    bench.check_log((CASES / "trim_run.log").read_text())


# DECK

def test_deck_steps_every_code_with_a_noiseless_source(tmp_path):
    setting = bench.Setting(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt")
    text = "\n".join(trim.deck(setting))
    assert text.count("reset") == 16
    assert "alterparam bit0=1\nalterparam bit1=0\nalterparam bit2=1\nalterparam bit3=0\nreset" in text
    assert "noisy=0" in text
    assert f'.include "{tmp_path / "spice" / "lna.spice"}"' in text
