import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .bench import BenchError, assignments, read_log

SCRIPT = Path("flow/run.sh")
WORK = Path("build/flow")
CORNERS = ("slow", "fast")
PERIOD_NS = 25.0
MINUTES = 30
COUNTS = ("drc_violations", "antenna_violations", "unrouted_nets", "cells", "flip_flops")
ELECTRICAL = ("slew_violations", "capacitance_violations")   # per corner
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_\w+)\s+\S+\s*\(", re.M)


def parse_measure(text, corner, what=None):
    """The figures of one corner's measurement. Every line must be there once, and a slack must be finite and under the period."""
    what = what or f"the {corner} measurement"
    found = assignments(text, what)
    if found.get("measured") != corner:
        raise BenchError(f"{what}: measured = {found.get('measured', 'nothing')}, {corner} expected")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", *COUNTS, *ELECTRICAL):
        if name not in found:
            raise BenchError(f"{what}: {name} missing")
        try:
            figures[name] = float(found[name]) if name.endswith("_ns") else int(found[name])
        except ValueError:
            raise BenchError(f"{what}: {name} = {found[name]} is not a number") from None
    for name in ("setup_slack_ns", "hold_slack_ns"):
        # An unconstrained design reports a huge slack, so one beyond the period is refused.
        if not math.isfinite(figures[name]) or abs(figures[name]) >= PERIOD_NS:
            raise BenchError(f"{what}: {name} = {found[name]} is no constrained path's slack")
    if any(figures[name] < 0 for name in (*COUNTS, *ELECTRICAL)):
        raise BenchError(f"{what}: a count is negative")
    return figures


def combine(measured):
    """Counts and figures from the corners. The layout is the same at both, so its counts must agree.

    Slew and capacitance are checked at each corner, and their violators are added over the corners.
    """
    first, *others = (measured[corner] for corner in CORNERS)
    for other in others:
        for name in COUNTS:
            if other[name] != first[name]:
                raise BenchError(f"{name} differs between the corners: {first[name]} and {other[name]}")
    counts = {name: first[name] for name in COUNTS}
    for name in ELECTRICAL:
        counts[name] = sum(measured[corner][name] for corner in CORNERS)
    kinds = ("drc_violations", "antenna_violations", "unrouted_nets", *ELECTRICAL)
    result = {"violations": sum(counts[name] for name in kinds)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = measured[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = measured[corner]["hold_slack_ns"]
    return counts, result


# CELLS THAT THE FLOW MUST NOT USE

def dont_use(text, what="the flow's DONT_USE_CELLS"):
    """Names and patterns of the line that the flow's print-DONT_USE_CELLS target writes."""
    lines = [line for line in text.splitlines() if line.startswith("DONT_USE_CELLS:")]
    if len(lines) != 1:
        raise BenchError(f"{what}: {len(lines)} DONT_USE_CELLS lines, 1 expected")
    names = lines[0].split(":", 1)[1].split()
    if not names:
        raise BenchError(f"{what}: the list is empty")
    return names


def netlist_cells(text, what="the netlist"):
    """{cell: instances} of the kit cells in a gate netlist."""
    found = {}
    for cell in INSTANCE.findall(text):
        found[cell] = found.get(cell, 0) + 1
    if not found:
        raise BenchError(f"{what} holds no kit cell")
    return found


def forbidden(cells, names):
    """The cells that match a name or pattern of the list, sorted."""
    return sorted(cell for cell in cells if any(fnmatch.fnmatchcase(cell, name) for name in names))


def check_cells(netlist, listing):
    cells = netlist_cells(read_log(netlist), str(netlist))
    names = dont_use(read_log(listing), str(listing))
    refused = forbidden(cells, names)
    if refused:
        raise BenchError(f"{netlist} holds cells that the flow must not use: {', '.join(refused)}")
    print(f"# {netlist}: {sum(cells.values())} instances of {len(cells)} cells, none of the {len(names)} in {listing}")


# FLOW

def run():
    if not SCRIPT.is_file():
        raise BenchError(f"{SCRIPT} does not exist")
    began = time.monotonic()
    try:
        done = subprocess.run(["sh", str(SCRIPT)], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran longer than {MINUTES} minutes") from None
    seconds = time.monotonic() - began
    if done.returncode != 0:
        raise BenchError(f"{SCRIPT} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}; "
                         f"logs in {WORK}")
    measured = {corner: parse_measure(read_log(WORK / f"measure_{corner}.log"), corner) for corner in CORNERS}
    keep = os.environ.get("SIGNOFF_DIR")
    if keep:
        Path(keep).mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            shutil.copy(WORK / f"measure_{corner}.log", Path(keep) / f"measure_{corner}.log")
    return measured, seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["cells"] and len(argv) == 3:
            check_cells(Path(argv[1]), Path(argv[2]))
            return 0
        if argv:
            raise BenchError("usage: python3 -m semquell.flow [cells NETLIST.v DONT_USE.txt]")
        measured, seconds = run()
        counts, result = combine(measured)
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"# {counts['cells']} cells, {counts['flip_flops']} flip-flops, flow and measurement {seconds:.0f} s")
    print(f"# {counts['drc_violations']} DRC, {counts['antenna_violations']} antenna, {counts['unrouted_nets']} unrouted, "
          f"{counts['slew_violations']} slew, {counts['capacitance_violations']} capacitance")
    for name, value in result.items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
