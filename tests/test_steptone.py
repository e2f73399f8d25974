import math

import pytest

from semquell import steptone

HZ = steptone.SIGNAL_HZ
STEP_TIME = 0.5e-9


def grid(stop, start=0.0):
    count = round((stop - start) / STEP_TIME)
    return [start + index * STEP_TIME for index in range(count + 1)]


def tone(times, peak, phase=0.3, offset=0.0):
    return [offset + peak * math.sin(2 * math.pi * HZ * t + phase) for t in times]


def staircase(gains_db, dwell=1e-6, peak=0.1):
    """A tone whose gain changes at each dwell, and the thermometer lines of the steps 7, 6, ... 0 after a lead-in at step 0."""
    times = grid(dwell * (len(gains_db) + 1))
    steps = [0] + list(range(len(gains_db) - 1, -1, -1))
    values, lines = [], [[] for _ in range(7)]
    for t in times:
        slot = min(int(t / dwell), len(steps) - 1)
        step = steps[slot]
        gain = 0.0 if slot == 0 else gains_db[slot - 1]
        values.append(peak * 10 ** (gain / 20) * math.sin(2 * math.pi * HZ * t))
        for line in range(7):
            lines[line].append(1.8 if line < step else 0.0)
    return times, values, lines


# STEP SEQUENCE

def test_thermometer_levels_give_the_step():
    assert steptone.step_of([1.8, 1.8, 1.8, 0, 0, 0, 0], 0.9) == 3
    assert steptone.step_of([0] * 7, 0.9) == 0
    assert steptone.step_of([1.8] * 7, 0.9) == 7


def test_a_broken_thermometer_code_fails():
    with pytest.raises(ValueError, match="thermometer"):
        steptone.step_of([0, 1.8, 0, 0, 0, 0, 0], 0.9)


def test_intervals_follow_the_lines():
    times, _, lines = staircase([-21 + 3 * index for index in range(8)])
    sequence = steptone.intervals(times, lines, 0.9)
    assert [step for step, _, _ in sequence] == [0, 7, 6, 5, 4, 3, 2, 1, 0]
    assert sequence[1][1] == pytest.approx(1e-6, abs=STEP_TIME)
    assert sequence[-1][2] == pytest.approx(9e-6)


def sequence(order, lengths, load=2060e-9, clock=25e-9):
    """Intervals of step 0 until load, then of each step of order for its length in clocks."""
    found, begin = [(0, 0.0, load - 0.5e-9)], load
    for step, length in zip(order, lengths):
        found.append((step, begin, begin + length * clock - 0.5e-9))
        begin += length * clock
    return found


def test_a_right_sequence_gives_its_load_and_lengths():
    load, lengths = steptone.check_sequence(sequence([3, 2, 1, 0], [40, 40, 40, 80]), 2e-6, 3, 40, 25e-9, 5e-9)
    assert load == pytest.approx(2.4)
    assert lengths == pytest.approx([40, 40, 40])


def test_a_wrong_order_or_length_fails():
    with pytest.raises(ValueError, match=r"steps run \[0, 1, 2, 3, 0\]"):
        steptone.check_sequence(sequence([1, 2, 3, 0], [40, 40, 40, 80]), 2e-6, 3, 40, 25e-9, 5e-9)
    with pytest.raises(ValueError, match=r"steps run \[0, 3, 2, 0\]"):
        steptone.check_sequence(sequence([3, 2, 0], [40, 40, 80]), 2e-6, 3, 40, 25e-9, 5e-9)
    with pytest.raises(ValueError, match="step 2 lasts 41.00 clocks"):
        steptone.check_sequence(sequence([3, 2, 1, 0], [40, 41, 40, 80]), 2e-6, 3, 40, 25e-9, 5e-9)
    with pytest.raises(ValueError, match="step 1 lasts 39.00 clocks"):
        steptone.check_sequence(sequence([3, 2, 1, 0], [40, 40, 39, 80]), 2e-6, 3, 40, 25e-9, 5e-9)


def test_a_load_too_early_or_late_fails():
    with pytest.raises(ValueError, match="loads 1.60 clocks"):
        steptone.check_sequence(sequence([3, 2, 1, 0], [40, 40, 40, 80], load=2040e-9), 2e-6, 3, 40, 25e-9, 5e-9)
    with pytest.raises(ValueError, match="loads 3.40 clocks"):
        steptone.check_sequence(sequence([3, 2, 1, 0], [40, 40, 40, 80], load=2085e-9), 2e-6, 3, 40, 25e-9, 5e-9)


def test_lines_that_cross_apart_within_the_skew_pass():
    times = grid(20e-9)
    lines = [[1.8 if t >= 10e-9 + (0.5e-9 if line == 0 else 0) else 0.0 for t in times] for line in range(7)]
    assert [step for step, _, _ in steptone.intervals(times, lines, 0.9)] == [0, 7]
    assert steptone.intervals(times, lines, 0.9)[1][1] == pytest.approx(10.5e-9)


def test_a_broken_code_longer_than_the_skew_fails():
    times = grid(20e-9)
    lines = [[1.8 if t >= 10e-9 + (1.5e-9 if line == 0 else 0) else 0.0 for t in times] for line in range(7)]
    with pytest.raises(ValueError, match="thermometer"):
        steptone.intervals(times, lines, 0.9)
    stuck = [[1.8 if line > 0 and t >= 10e-9 else 0.0 for t in times] for line in range(7)]
    with pytest.raises(ValueError, match="thermometer"):
        steptone.intervals(times, stuck, 0.9)


def test_a_broken_code_at_the_end_fails():
    times = grid(20e-9)
    lines = [[1.8 if line == 3 and t >= 19.5e-9 else 0.0 for t in times] for line in range(7)]
    with pytest.raises(ValueError, match="thermometer"):
        steptone.intervals(times, lines, 0.9)


# TONE

def test_amplitude_of_a_known_tone():
    times = grid(2e-6)
    assert steptone.amplitude(times, tone(times, 0.05), 0.4e-6, 2e-6) == pytest.approx(0.05, rel=2e-3)
    assert steptone.amplitude(times, tone(times, 0.05, offset=0.3), 0.4e-6, 2e-6) == pytest.approx(0.05, rel=2e-3)


def test_a_window_without_a_whole_cycle_fails():
    times = grid(1e-6)
    with pytest.raises(ValueError, match="whole cycle"):
        steptone.amplitude(times, tone(times, 0.05), 0.9e-6, 1e-6)


def test_exact_steps_have_no_error():
    times, values, lines = staircase([-21 + 3 * index for index in range(8)])
    steps = steptone.step_tones(times, values, steptone.intervals(times, lines, 0.9))
    assert [each.step for each in steps] == [7, 6, 5, 4, 3, 2, 1, 0]
    errors = steptone.step_errors_db(steps)
    assert max(abs(error) for error in errors.values()) < 0.02


def test_one_step_off_is_found_with_its_sign():
    gains = [-21 + 3 * index for index in range(8)]
    gains[7 - 4] += 0.7               # step 4 is 0.7 dB high
    times, values, lines = staircase(gains)
    errors = steptone.step_errors_db(steptone.step_tones(times, values, steptone.intervals(times, lines, 0.9)))
    step, error = steptone.worst_error(errors)
    assert step == 4
    assert error == pytest.approx(0.7, abs=0.02)


def test_steps_that_rise_instead_of_fall_read_twice_the_step():
    times, values, lines = staircase([21 - 3 * index for index in range(8)])
    errors = steptone.step_errors_db(steptone.step_tones(times, values, steptone.intervals(times, lines, 0.9)))
    assert errors[7] == pytest.approx(42, abs=0.05)
    assert errors[1] == pytest.approx(6, abs=0.05)


def test_the_worst_error_is_found_in_both_orders():
    assert steptone.worst_error({1: 0.2, 5: -0.6, 7: 0.4}) == (5, -0.6)
    assert steptone.worst_error({7: 0.4, 5: -0.6, 1: 0.2}) == (5, -0.6)
    assert steptone.worst_error({2: 0.3, 6: -0.3}) == (2, 0.3)
    assert steptone.worst_error({6: -0.3, 2: 0.3}) == (2, 0.3)


def test_step_zero_missing_or_twice_fails():
    steps = [steptone.Step(7, 0, 1e-6, 0.01), steptone.Step(6, 1e-6, 2e-6, 0.014)]
    with pytest.raises(ValueError, match="step 0"):
        steptone.step_errors_db(steps)
    with pytest.raises(ValueError, match="step 0"):
        steptone.step_errors_db(steps + [steptone.Step(0, 2e-6, 3e-6, 0.1)] * 2)


def test_no_steps_fails():
    with pytest.raises(ValueError):
        steptone.worst_error({})


# GLITCH
# The step falls at 1 us, seven whole periods, so a sine of phase 0 crosses zero there and half a period later.

HALF = 0.5 / HZ


def test_a_spike_after_the_step_is_measured():
    times = grid(3e-6)
    at = 1e-6
    values = [v + (5e-3 if abs(t - at - 50e-9) < 2e-9 else 0.0) for t, v in zip(times, tone(times, 1e-3))]
    assert steptone.glitch(times, values, at) == pytest.approx(5e-3, rel=0.05)
    below = [v - (5e-3 if abs(t - at - 50e-9) < 2e-9 else 0.0) for t, v in zip(times, tone(times, 1e-3))]
    assert steptone.glitch(times, below, at) == pytest.approx(5e-3, rel=0.05)


def test_a_spike_outside_the_window_is_not_counted():
    times = grid(3e-6)
    at = 1e-6
    values = tone(times, 1e-3)
    late = [v + (5e-3 if abs(t - at - 300e-9) < 2e-9 else 0.0) for t, v in zip(times, values)]
    early = [v + (5e-3 if abs(t - at + 50e-9) < 2e-9 else 0.0) for t, v in zip(times, values)]
    assert steptone.glitch(times, late, at) < 1e-5
    assert steptone.glitch(times, early, at) < 1e-5


def test_a_new_gain_at_a_zero_crossing_and_a_settled_offset_are_no_glitch():
    times = grid(3e-6)
    at = 1e-6
    values = [(10e-3 if t < at else 1e-3) * math.sin(2 * math.pi * HZ * t) + (0.0 if t < at else 0.02) for t in times]
    assert steptone.glitch(times, values, at) < 1e-5


def test_a_decaying_step_counts_its_start():
    times = grid(3e-6)
    at = 1e-6
    values = [1e-3 * math.sin(2 * math.pi * HZ * t) + (4e-3 * math.exp(-(t - at) / 30e-9) if t >= at else 0.0) for t in times]
    assert steptone.glitch(times, values, at) == pytest.approx(4e-3, rel=0.05)


def test_too_short_a_record_fails():
    times = grid(1.2e-6)
    with pytest.raises(ValueError):
        steptone.glitch(times, tone(times, 1e-3), 1e-6)
