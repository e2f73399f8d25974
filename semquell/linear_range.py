import math
import os
import sys

from . import bench, distortion, netlist
from .bench import BenchError

LIMIT_DBC = -40.0
RANGE_LOW = 2e-3         # EMF that must meet the limit
RANGE_HIGH = 64e-3       # EMF that must miss it
HALVINGS = 7             # each halves the bracket's ratio, to within 2.7 % here


# SEARCH

def meets(hd2, hd3, limit=LIMIT_DBC):
    return hd2 <= limit and hd3 <= limit


def linear_range(evaluate, low=RANGE_LOW, high=RANGE_HIGH, halvings=HALVINGS):
    """(largest EMF found to meet the limit, the least found to miss it, [(emf, hd2, hd3)] in the order tried).

    Bisection on a log scale: low must meet the limit and high must miss it, or the search
    is undecided and fails. It assumes that the distortion grows with the EMF between the two.
    """
    tried = []

    def judge(emf):
        hd2, hd3 = evaluate(emf)
        tried.append((emf, hd2, hd3))
        return meets(hd2, hd3)

    if not judge(low):
        raise BenchError(f"the distortion misses {LIMIT_DBC:g} dBc already at {low * 1e3:g} mV, the lowest EMF searched")
    if judge(high):
        raise BenchError(f"the distortion meets {LIMIT_DBC:g} dBc still at {high * 1e3:g} mV, the highest EMF searched")
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        if judge(middle):
            low = middle
        else:
            high = middle
    return low, high, tried


# MAIN

def range_step(environment):
    """The step of a run, from the sweep's gain_step parameter."""
    word = environment.get("SIGNOFF_GAIN_STEP", "")
    value = bench.number(word, "SIGNOFF_GAIN_STEP") if word else None
    if value is None or value != int(value) or int(value) not in range(8):
        raise BenchError(f"SIGNOFF_GAIN_STEP = '{word}' names no step 0 to 7")
    return int(value)


def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        bench.read_circuit(setting)
        step = range_step(os.environ)
        low, high, tried = linear_range(lambda emf: distortion.measure(setting, step, emf, name=f"range_{emf * 1e6:.0f}uv"))
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"linear_range: {error}", file=sys.stderr)
        return 1
    for emf, hd2, hd3 in tried:
        print(f"# {emf * 1e3:.3f} mV: HD2 {hd2:.2f} dBc, HD3 {hd3:.2f} dBc, {'meets' if meets(hd2, hd3) else 'misses'} {LIMIT_DBC:g} dBc")
    print(f"# step {step}: meets at {low * 1e3:.3f} mV, misses at {high * 1e3:.3f} mV")
    print(f"linear_emf_mv = {low * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
