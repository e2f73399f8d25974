from pathlib import Path

import pytest

from semquell import jumps
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "jumps"


def run_log():
    return (CASES / "run.log").read_text()


# LOG

def test_each_step_level_is_read():
    levels = jumps.levels(run_log())
    assert sorted(levels) == list(range(8))
    assert levels[1] == pytest.approx(1.5e-3)
    assert levels[7] == pytest.approx(0.6e-3)


def test_a_garbled_level_fails():
    with pytest.raises(BenchError, match="not a number"):
        jumps.levels((CASES / "garbled.log").read_text())


def test_a_missing_step_fails():
    text = run_log().split("semquell jumps step 7")[0]
    with pytest.raises(BenchError, match="step 7 is missing"):
        jumps.levels(text)


def test_a_step_twice_or_out_of_range_fails():
    with pytest.raises(BenchError, match="twice"):
        jumps.levels(run_log() + "semquell jumps step 3\njump_out = 0\n")
    with pytest.raises(BenchError, match="outside"):
        jumps.levels(run_log() + "semquell jumps step 8\njump_out = 0\n")


def test_a_step_without_its_value_fails():
    text = run_log().replace("jump_out = 9.00000000000e-04", "", 1)
    with pytest.raises(BenchError, match="jump_out is missing"):
        jumps.levels(text)


def test_a_fallen_back_operating_point_fails():
    with pytest.raises(BenchError, match="fell back"):
        jumps.levels(run_log() + "Note: Transient op started\n")


# FIGURES

def test_jumps_of_the_case_have_their_size_and_sign():
    step, landing, start = jumps.jumps(jumps.levels(run_log()))
    # step 1 to 0 falls by 0.5 mV; step 0 to 7 ends 0.4 mV below step 0
    assert step == pytest.approx(-0.5e-3)
    assert landing == 0
    assert start == pytest.approx(-0.4e-3)


def test_the_largest_jump_is_found_in_either_order():
    rising = {step: 1e-4 * step for step in range(8)}
    rising[7] = rising[6] + 3e-4
    assert jumps.jumps(rising)[:2] == (pytest.approx(-3e-4), 6)
    falling = {step: -1e-4 * step for step in range(8)}
    falling[1] = -3e-4
    assert jumps.jumps(falling)[:2] == (pytest.approx(3e-4), 0)
    assert jumps.jumps(falling)[2] == pytest.approx(-7e-4)


def test_a_flat_level_has_no_jump():
    step, _, start = jumps.jumps({step: 2e-3 for step in range(8)})
    assert step == 0 and start == 0


# DECK

def test_the_deck_takes_an_operating_point_at_every_step(tmp_path):
    setting = jumps.bench.Setting(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt")
    deck = jumps.deck(setting)
    assert deck.count("op") == 8
    assert deck.count("reset") == 8
    assert ".param bit0=0 bit1=1 bit2=1 bit3=0" in deck
    marker = deck.index(f"echo {jumps.MARKER} 3")
    assert deck[marker + 1:marker + 8] == [f"alterparam line{line}={int(line <= 3)}" for line in range(1, 8)]
