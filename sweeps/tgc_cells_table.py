"""Writes the table of `make tgc-cells` from its run folder, failures included."""
import json
import re
import sys
from pathlib import Path


STEP = re.compile(r"^# step (?P<step>\d): (?P<amplitude>\S+) mV peak, error (?P<error>\S+) dB$")
TIMING = re.compile(r"^# (step \d loaded .*)$")


def main(folder, output, commit):
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    logs = sorted(folder.glob("spec/tgc_cells/*/command.log"))
    if not logs:
        raise SystemExit(f"{folder} holds no command log of the tgc_cells bench")
    lines = ["# Channel with its sequencer as transistors", "",
             f"Written by `sweeps/tgc_cells_table.py` from `make tgc-cells` (`signoff run sweeps/tgc_cells.toml`) on commit {commit}. "
             "The sequencer's synthesised netlist runs as the kit's standard cells in transistors, in the same transient as the `tgc` "
             "bench of `signoff/lna.toml` (7 MHz tone of 3 mV EMF through 500 ohm, code 6, first = 7, dwell = 40). The seven leaf "
             "blocks are extracted.", "",
             f"Verdict: {report.get('verdict', 'none recorded')}", "", "| Corner | Step | Output (mV peak) | Error (dB) |", "|---|---|---|---|"]
    for log in logs:
        corner = log.parent.name
        for line in log.read_text().splitlines():
            step = STEP.match(line)
            timing = TIMING.match(line)
            if step:
                lines.append(f"| {corner} | {step['step']} | {step['amplitude']} | {step['error']} |")
            elif timing:
                lines += ["", f"{corner}: {timing[1]}", ""]
            elif line.startswith("worst_step_error_db"):
                lines += ["", f"{corner}: {line}", ""]
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
