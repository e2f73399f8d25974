import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .bench import BenchError, assignments, read_log

RTL = Path("rtl/tgc_sequencer.sv")
BENCH = Path("benches/tgc_sequencer_tb.sv")
RESET_BENCH = Path("benches/tgc_sequencer_reset_tb.sv")
SEEDS = (1, 2, 3)
CYCLES = 200000
MINUTES = 5


# LOGS

def figures(text, names, what):
    """{name: int} of the lines 'name = N' in a log. Each name must appear exactly once, as a whole number."""
    found = {}
    for name, word in assignments(text, what, names).items():
        try:
            found[name] = int(word)
        except ValueError:
            raise BenchError(f"{what}: {name} = {word} is not a whole number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: {', '.join(missing)} missing")
    return found


def parse_bench(text, cycles, what="the logic bench"):
    """Failures of one run of the self-checking bench. A run cut short or a count that disagrees with its FAIL lines is an error."""
    found = figures(text, ("cycles", "failures"), what)
    if found["cycles"] != cycles:
        raise BenchError(f"{what}: ran {found['cycles']} cycles, {cycles} expected")
    reported = len(re.findall(r"^FAIL ", text, re.M))
    if found["failures"] < 0 or (found["failures"] == 0) != (reported == 0):
        raise BenchError(f"{what}: failures = {found['failures']} with {reported} FAIL lines")
    return found["failures"]


def parse_reset(text, what="the reset test"):
    """Unknown output bits of the reset test. An ERROR line means the test did not reach the state it checks."""
    error = re.search(r"^ERROR.*$", text, re.M)
    if error:
        raise BenchError(f"{what}: {error[0]}")
    found = figures(text, ("unknowns",), what)
    reported = len(re.findall(r"^UNKNOWN ", text, re.M))
    if found["unknowns"] != reported:
        raise BenchError(f"{what}: unknowns = {found['unknowns']} with {reported} UNKNOWN lines")
    return found["unknowns"]


# RUNS

def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def execute(command, log, what):
    log.unlink(missing_ok=True)
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} ran longer than {MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}; see {log}")
    return log


def compile_bench(bench, work, name):
    for source in (bench, RTL):
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-o", str(program), str(bench), str(RTL)], work / f"{name}_compile.log", f"iverilog on {bench}")
    if not program.is_file():
        raise BenchError(f"iverilog wrote no {program}")
    return program


def run_bench():
    work = folder()
    program = compile_bench(BENCH, work, "logic")
    total = 0
    for seed in SEEDS:
        log = work / f"logic_seed{seed}.log"
        execute(["vvp", "-n", str(program), f"+seed={seed}", f"+cycles={CYCLES}"], log, f"the logic bench, seed {seed}")
        total += parse_bench(read_log(log), CYCLES, f"{log}")
    print(f"# seeds {' '.join(map(str, SEEDS))}, {CYCLES} cycles each, logs in {work}")
    print(f"failures = {total}")


def run_reset():
    work = folder()
    program = compile_bench(RESET_BENCH, work, "reset")
    log = work / "reset.log"
    execute(["vvp", "-n", str(program)], log, "the reset test")
    unknowns = parse_reset(read_log(log), f"{log}")
    print(f"# log in {log}")
    print(f"unknowns = {unknowns}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m semquell.logic")
    parser.add_argument("test", choices=["bench", "reset"])
    test = parser.parse_args(argv).test
    try:
        run_bench() if test == "bench" else run_reset()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
