import re
import sys
import tomllib
from pathlib import Path

from sweep_values import read_values, read_verdict, write_table

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semquell import distortion, linear_range  # noqa: E402

CONFIG = "sweeps/linear_range.toml"
ROW = "linear_range"
BENCH = "linear_range"
TRIAL = re.compile(r"^# (\S+) mV: HD2 (\S+) dBc, HD3 (\S+) dBc, (meets|misses) (\S+) dBc$")
BRACKET = re.compile(r"^# step (\d+): meets at (\S+) mV, misses at (\S+) mV$")


def parse_where(where):
    """(corner, step) of a place 'CORNER gain_step=N'."""
    words = where.split()
    match = re.fullmatch(r"gain_step=(\d+)(\.0)?", words[1]) if len(words) == 2 else None
    if not match:
        raise ValueError(f"'{where}' is not 'CORNER gain_step=N'")
    return words[0], int(match[1])


def read_search(text, where):
    """(EMF that misses in mV, the harmonics above the limit there) from a range run's log."""
    trials, brackets = [], []
    for line in text.splitlines():
        trial, bracket = TRIAL.match(line), BRACKET.match(line)
        if trial:
            emf, hd2, hd3, verdict, limit = trial.groups()
            trials.append((float(emf), float(hd2), float(hd3), verdict, float(limit)))
        elif bracket:
            brackets.append(float(bracket[3]))
    if len(brackets) != 1:
        raise ValueError(f"{where}: the search's bracket appears {len(brackets)} times, not once")
    misses = [trial for trial in trials if trial[3] == "misses" and abs(trial[0] - brackets[0]) < 5e-4]
    if len(misses) != 1:
        raise ValueError(f"{where}: no trial misses at {brackets[0]} mV")
    _, hd2, hd3, _, limit = misses[0]
    above = [name for name, value in (("HD2", hd2), ("HD3", hd3)) if value > limit]
    return brackets[0], " and ".join(above)


def table(folder, config_path, commit):
    folder = Path(folder)
    config = tomllib.loads(Path(config_path).read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {row["name"]: row for row in config.get("spec", [])}
    if ROW not in rows:
        raise ValueError(f"{config_path} has no row {ROW}")
    steps = sorted(rows[ROW]["at"]["gain_step"])
    verdict = read_verdict(folder / "report.json")
    values, logs = {}, {}
    for where, value in read_values(folder / "spec" / "values.csv", [ROW])[ROW].items():
        values[parse_where(where)] = value
        logs[parse_where(where)] = folder / "spec" / BENCH / where.replace(" ", "_").replace("=", "_") / "command.log"

    resolution = (linear_range.RANGE_HIGH / linear_range.RANGE_LOW) ** (0.5 ** linear_range.HALVINGS) - 1
    lines = [
        "# Linear input range at each step",
        "",
        f"Written by `sweeps/linear_range_table.py` from `make linear-range` (`signoff run {config_path}`) on commit {commit}, "
        f"whose verdict was {verdict}.",
        f"Each figure is the largest source EMF at 7 MHz, through 500 ohm, at which both HD2 and HD3 of v(outp) - v(outn) are at or below "
        f"{linear_range.LIMIT_DBC:g} dBc, with the channel at the nominal code {distortion.NOMINAL_CODE}. The seven leaf blocks "
        "are extracted.",
        "",
        f"The EMF was found by bisection on a log scale between {linear_range.RANGE_LOW * 1e3:g} mV, which must meet the limit, and "
        f"{linear_range.RANGE_HIGH * 1e3:g} mV, which must miss it, halved {linear_range.HALVINGS} times, so each figure lies within "
        f"{resolution * 100:.1f} % below the edge. The search assumes that the distortion rises with the EMF between the two. "
        f"Every trial is one transient that settles for {distortion.SETTLE * 1e6:g} us and then records {distortion.CYCLES} cycles "
        f"at a fixed {distortion.TIME_STEP * 1e9:g} ns step, and the harmonics are fitted over those cycles with an offset and a slope. "
        "The next column gives the least EMF that missed, and the harmonic that missed there.",
        "",
        "| Step | " + " | ".join(f"{corner} (mV) | {corner}, missed at" for corner in corners) + " |",
        "|---|" + "---|---|" * len(corners),
    ]
    for step in steps:
        cells = []
        for corner in corners:
            log = logs.get((corner, step))
            if log is None or not log.is_file():
                cells += ["no value", ""]
                continue
            miss, harmonics = read_search(log.read_text(), f"{corner} step {step}")
            cells += [f"{values[corner, step]:.2f}", f"{miss:.2f} mV ({harmonics})"]
        lines.append(f"| {step} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(write_table(sys.argv, table, CONFIG))
