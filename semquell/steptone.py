import dataclasses
import math

from .model import harmonics, solve

SIGNAL_HZ = 7e6
STEP_DB = 3.0
SETTLE = 250e-9          # left out at the start of each step before the tone is measured
GLITCH_WINDOW = 200e-9
SKEW = 1e-9              # longest time that the t lines of one step may cross apart
FIT_DELAY = 400e-9       # the settled tone is fitted from this long after a step
FIT_CYCLES = 4


@dataclasses.dataclass
class Step:
    step: int
    start: float
    stop: float
    amplitude: float     # peak of the tone at the differential output


# STEP SEQUENCE

def step_of(levels, threshold):
    """Step number from the levels of t1..t7, which must form a thermometer code (t1 first)."""
    high = [level > threshold for level in levels]
    step = sum(high)
    if high != [True] * step + [False] * (len(high) - step):
        raise ValueError(f"t1..t7 at {['1' if bit else '0' for bit in high]} is no thermometer code")
    return step


def intervals(times, lines, threshold, skew=SKEW):
    """[(step, start, stop)] of the step sequence, from the waveforms of t1..t7 sampled at times.

    The lines of one step cross the threshold a little apart, so samples that are no thermometer code
    for at most skew belong to no step. A longer broken code is an error.
    """
    if not lines or any(len(line) != len(times) for line in lines):
        raise ValueError("each t line needs one value for each time")
    found = []
    broken = None
    for index, time in enumerate(times):
        try:
            step = step_of([line[index] for line in lines], threshold)
        except ValueError:
            broken = time if broken is None else broken
            if time - broken > skew:
                raise
            continue
        broken = None
        if found and found[-1][0] == step:
            found[-1][2] = time
        else:
            found.append([step, time, time])
    if broken is not None:
        step_of([line[-1] for line in lines], threshold)
    return [tuple(interval) for interval in found]


def check_sequence(sequence, start, first, dwell, clock, delay):
    """Refuse a sequence other than step 0, then first down to 0, loaded two to three clocks after the
    start edge (plus delay for the logic's own) and each step but the last dwell clocks long.

    A step of the logic lasts whole clocks, so a length is refused from half a clock off, which refuses
    one clock too many or too few and leaves the rest for the sampling of the record.
    Returns the load's delay and the steps' lengths, in clocks.
    """
    steps = [step for step, _, _ in sequence]
    wanted = [0, *range(first, -1, -1)]
    if steps != wanted:
        raise ValueError(f"the steps run {steps}, not 0 and then {first} down to 0")
    load = (sequence[1][1] - start) / clock
    if not 2 <= load <= 3 + delay / clock:
        raise ValueError(f"step {first} loads {load:.2f} clocks after the start edge, not 2 to 3")
    lengths = []
    for (step, begin, _), (_, end, _) in zip(sequence[1:], sequence[2:]):
        lengths.append((end - begin) / clock)
        if abs(lengths[-1] - dwell) >= 0.5:
            raise ValueError(f"step {step} lasts {lengths[-1]:.2f} clocks, not {dwell}")
    return load, lengths


# TONE

def window(times, values, start, stop):
    points = [(t, v) for t, v in zip(times, values) if start - 1e-15 <= t <= stop + 1e-15]
    return [t for t, _ in points], [v for _, v in points]


def amplitude(times, values, start, stop, hertz=SIGNAL_HZ):
    """Peak amplitude of the tone over the whole cycles that end at stop and start after start."""
    times, values = window(times, values, start, stop)
    cycles = math.floor((times[-1] - times[0]) * hertz + 1e-9) if times else 0
    if cycles < 1:
        raise ValueError(f"{(stop - start) * 1e9:.0f} ns holds no whole cycle of the tone")
    return harmonics(times, values, hertz=hertz, cycles=cycles, orders=1)[0]


def step_tones(times, values, sequence, settle=SETTLE, hertz=SIGNAL_HZ):
    """The tone of each step that the sequence passes through after the first change, measured after it settles."""
    steps = []
    for step, start, stop in sequence[1:]:
        if stop - start < settle + 1 / hertz:
            continue
        steps.append(Step(step, start, stop, amplitude(times, values, start + settle, stop, hertz)))
    return steps


def step_errors_db(steps, step_db=STEP_DB):
    """{step: error in dB} of each step's gain from step 0's gain less step_db a step. Step 0 must be there once."""
    zero = [each for each in steps if each.step == 0]
    if len(zero) != 1:
        raise ValueError(f"the sequence holds step 0 {len(zero)} times, not once")
    errors = {}
    for each in steps:
        if each.step in errors:
            raise ValueError(f"step {each.step} appears twice")
        if not each.amplitude > 0:
            raise ValueError(f"step {each.step} has no tone")
        errors[each.step] = 20 * math.log10(each.amplitude / zero[0].amplitude) + step_db * each.step
    return errors


def worst_error(errors):
    """(step, error) with the largest magnitude; of equal magnitudes the lower step."""
    if not errors:
        raise ValueError("no step to judge")
    return max(sorted(errors.items()), key=lambda item: (abs(item[1]), -item[0]))


# GLITCH

def fit(times, values, start, cycles, hertz=SIGNAL_HZ):
    """Offset, sine and cosine parts of the tone over whole cycles from start, by least squares (trapezoid weights)."""
    times, values = window(times, values, start, start + cycles / hertz)
    if len(times) < 20 * cycles:
        raise ValueError(f"{len(times)} points are too few to fit {cycles} cycles")
    omega = 2 * math.pi * hertz
    basis = [[1.0, math.sin(omega * t), math.cos(omega * t)] for t in times]
    weights = [(times[min(index + 1, len(times) - 1)] - times[max(index - 1, 0)]) / 2 for index in range(len(times))]
    matrix = [[sum(w * b[row] * b[column] for w, b in zip(weights, basis)) for column in range(3)] for row in range(3)]
    right = [sum(w * b[row] * v for w, b, v in zip(weights, basis, values)) for row in range(3)]
    return tuple(solve(matrix, right))


def glitch(times, values, at, hertz=SIGNAL_HZ, span=GLITCH_WINDOW, delay=FIT_DELAY, cycles=FIT_CYCLES):
    """Largest departure of the output, within span after a step at time at, from the tone that it settles to.

    The tone should cross zero at the step, or the change of gain itself shows as a departure.
    """
    offset, sine, cosine = fit(times, values, at + delay, cycles, hertz)
    omega = 2 * math.pi * hertz
    near = window(times, values, at, at + span)
    if len(near[0]) < 2:
        raise ValueError("no points follow the step")
    return max(abs(v - offset - sine * math.sin(omega * t) - cosine * math.cos(omega * t)) for t, v in zip(*near))
