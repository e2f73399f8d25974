import math
from pathlib import Path

import pytest

from semquell import bench, steps, trim
from semquell.bench import BenchError
from semquell.steps import StepResult

CASES = Path(__file__).parent / "cases"
M1 = ["m.xdut.xcg.xm1a.msky130_fd_pr__nfet_01v8"]


def run_sweeps():
    return {step: (CASES / "trim_sweep.txt").read_text() for step in steps.STEPS}


def stepping(name="steps_run.log"):
    return steps.split((CASES / name).read_text(errors="replace"))[1]


def result(step, error_db=0.0, cm_db=-40.0, f3db_mhz=50.0):
    return StepResult(step, 20.0 - 3 * step + error_db, error_db, 3.0, cm_db, f3db_mhz)


# FIGURES

def test_step_errors_known_answer():
    errors = steps.step_errors([20.0, 17.1, 13.8, 11.0])
    assert errors == pytest.approx([0.0, 0.1, -0.2, 0.0], abs=1e-12)


def test_step_errors_catch_a_halved_step_and_a_rising_gain():
    assert steps.step_errors([20.0, 18.5])[1] == pytest.approx(1.5)
    assert steps.step_errors([20.0, 23.0])[1] == pytest.approx(6.0)


def test_step_errors_need_two_steps():
    with pytest.raises(ValueError):
        steps.step_errors([20.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    results = [result(0), result(1, 0.3), result(2, -0.45), result(3, 0.2)][::order]
    assert steps.worst_error(results).step == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_common_mode_is_the_highest_in_either_order(order):
    results = [result(0, cm_db=-40.0), result(1, cm_db=-22.5), result(2, cm_db=-31.0)][::order]
    assert steps.worst_common_mode(results).step == 1


@pytest.mark.parametrize("order", [1, -1])
def test_least_bandwidth_in_either_order(order):
    results = [result(0, f3db_mhz=40.0), result(1, f3db_mhz=26.0), result(2, f3db_mhz=61.0)][::order]
    assert steps.least_bandwidth(results).step == 1


def test_equal_errors_go_to_the_lower_step():
    assert steps.worst_error([result(3, -0.2), result(1, 0.2)]).step == 1


# LOG

def test_log_gives_every_step_with_known_figures():
    results = steps.parse(stepping(), run_sweeps())
    assert [one.step for one in results] == list(steps.STEPS)
    assert [one.error_db for one in results] == pytest.approx([0.0, 0.1, -0.2, 0.05, 0.0, 0.0, -0.4, 0.3], abs=1e-6)
    assert results[0].gain_db == pytest.approx(20.0, abs=1e-6)
    assert results[0].nf_db == pytest.approx(3.0, abs=1e-6)
    assert results[4].nf_db == pytest.approx(7.0, abs=1e-6)
    assert results[5].cm_db == pytest.approx(-25.5, abs=1e-6)
    assert results[2].f3db_mhz == pytest.approx(20.0, rel=0.02)
    assert steps.worst_error(results).step == 6
    assert steps.worst_common_mode(results).step == 5


def test_code_in_run():
    assert steps.code_in_run(stepping()) == 6
    with pytest.raises(BenchError):
        steps.code_in_run(stepping().replace("semquell steps code 6", "semquell steps code x"))
    with pytest.raises(BenchError):
        steps.code_in_run(stepping().replace("semquell steps code 6\n", ""))


def test_split_needs_one_start():
    text = (CASES / "steps_run.log").read_text()
    with pytest.raises(BenchError):
        steps.split(text.replace(steps.START, ""))
    with pytest.raises(BenchError):
        steps.split(text + steps.START + "\n")


def test_garbled_log_fails():
    with pytest.raises(BenchError):
        steps.parse(stepping("steps_garbled.log"), run_sweeps())


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_log(tmp_path / "steps.log")


def test_missing_step_fails():
    text = stepping().replace("semquell steps step 3\n", "")
    with pytest.raises(BenchError, match="step 3"):
        steps.parse(text, run_sweeps())


def test_repeated_step_fails():
    text = stepping()
    text += text[text.index("semquell steps step 7"):]
    with pytest.raises(BenchError, match="twice"):
        steps.parse(text, run_sweeps())


def test_nan_fails():
    text = stepping().replace("point_src = 5.0000000000e-01", "point_src = nan", 1)
    with pytest.raises(BenchError, match="nan"):
        steps.parse(text, run_sweeps())


def test_missing_noise_fails():
    text = stepping()
    start = text.index("semquell steps step 2")
    cut = text.index("onoise_spectrum", start)
    with pytest.raises(BenchError, match="onoise_spectrum"):
        steps.parse(text[:cut] + "onoise_spectrum_missing" + text[cut + len("onoise_spectrum"):], run_sweeps())


def test_missing_sweep_fails():
    sweeps = run_sweeps()
    del sweeps[7]
    with pytest.raises(BenchError):
        steps.parse(stepping(), sweeps)


# DECK

def test_deck_runs_the_search_then_the_steps_at_its_code(tmp_path):
    setting = bench.Setting(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt")
    text = "\n".join(steps.deck(setting, M1))
    search, after = text.split(steps.START)
    assert search.count(trim.MARKER) == 16
    assert after.count(steps.MARKER) == 8
    assert after.count("reset") == 8
    assert "alterparam bit0=$best_bit0" in after
    assert "alterparam line1=1\nalterparam line2=1\nalterparam line3=0" in after
    assert "alterparam line7=1\nreset" in after
    assert f"onoise.{M1[0]}.id^2" in search
    assert search.count("set best_code") == 16
    assert "noisy=0" in text
    assert math.isclose(steps.STEP_DB, 3.0)
