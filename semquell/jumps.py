import sys

from . import bench, netlist
from .bench import BenchError

STEPS = range(8)
NOMINAL_CODE = 6
MARKER = "semquell jumps step"
MINUTES = 5


# FIGURES

def levels(text):
    """{step: v(outp) - v(outn) in volts} of the operating point at each step. Every step must be there once."""
    if bench.FALLBACK.search(text):
        raise BenchError("an operating point fell back to ngspice's transient operating point")
    found = bench.blocks(text, MARKER, label="step")
    unknown = sorted(set(found) - set(STEPS))
    if unknown:
        raise BenchError(f"the log holds steps outside 0 to 7: {unknown}")
    result = {}
    for step in STEPS:
        if step not in found:
            raise BenchError(f"step {step} is missing from the log")
        result[step] = bench.need(bench.values(found[step]), "jump_out", step, real=True, label="step")
    return result


def jumps(by_step):
    """(largest single-step change, the step it lands on, change from step 0 to step 7), in volts, signed.

    A single step from s to s - 1 is named by s - 1. Of equal magnitudes the lower step wins.
    """
    changes = {step - 1: by_step[step - 1] - by_step[step] for step in STEPS if step > 0}
    landing = max(sorted(changes), key=lambda step: (abs(changes[step]), -step))
    return changes[landing], landing, by_step[max(STEPS)] - by_step[0]


# DECK

def deck(setting):
    lines = bench.testbench(setting, f"Semquell channel, output offset at each time-gain step, corner {setting.corner}",
                            code=NOMINAL_CODE)
    # The default vntol of 1 uV left one step 0.7 uV off in a run without mismatch, so the operating points are held tighter.
    lines += ["", ".option vntol=1e-9 reltol=1e-6", "", ".control", "set numdgt=12"]
    for step in STEPS:
        lines += ["", f"echo {MARKER} {step}", *(f"alterparam line{line}={int(line <= step)}" for line in bench.STEP_LINES),
                  "reset", "op", "let jump_out = v(outp) - v(outn)", "print jump_out", "destroy all"]
    return lines + [".endc", ".end"]


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        bench.read_circuit(setting)
        by_step = levels(bench.run(setting, "jumps", deck(setting), MINUTES))
        step_change, landing, start_change = jumps(by_step)
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"jumps: {error}", file=sys.stderr)
        return 1
    for step in STEPS:
        print(f"# step {step}: {by_step[step] * 1e3:+.4f} mV")
    print(f"# largest single step {landing + 1} to {landing}, {step_change * 1e3:+.4f} mV")
    print(f"jump_step_mv = {abs(step_change) * 1e3:.4f}")
    print(f"jump_start_mv = {abs(start_change) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
