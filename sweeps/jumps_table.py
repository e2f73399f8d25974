import math
import sys
import tomllib
from pathlib import Path

from sweep_values import read_values, read_verdict, write_table

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semquell import jumps  # noqa: E402

CONFIG = "sweeps/jumps.toml"
FIGURES = (("jump_step_corners", "Single step"), ("jump_start_corners", "Start"))


def parse_where(where):
    """(corner, sample) of a place 'CORNER sample N'."""
    words = where.split()
    if len(words) != 3 or words[1] != "sample" or not words[2].isdigit():
        raise ValueError(f"'{where}' is not 'CORNER sample N'")
    return words[0], int(words[2])


def by_corner(values):
    """{corner: {sample: value}} of one row."""
    found = {}
    for where, value in values.items():
        corner, sample = parse_where(where)
        found.setdefault(corner, {})[sample] = value
    return found


def worst(samples):
    """(sample, value) of the largest value; of equal values the lower sample."""
    sample = max(sorted(samples), key=lambda each: (samples[each], -each))
    return sample, samples[sample]


def sigma(samples):
    """Root mean square of the values, the standard deviation of a change that is zero without mismatch."""
    return math.sqrt(sum(value * value for value in samples.values()) / len(samples))


def table(folder, config_path, commit):
    folder = Path(folder)
    config = tomllib.loads(Path(config_path).read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {row["name"]: row for row in config.get("spec", [])}
    missing = [name for name, _ in FIGURES if name not in rows]
    if missing:
        raise ValueError(f"{config_path} has no row {', '.join(missing)}")
    expected = {rows[name].get("samples") for name, _ in FIGURES}
    if len(expected) != 1 or None in expected:
        raise ValueError(f"the rows of {config_path} do not share one sample count")
    expected = expected.pop()
    verdict = read_verdict(folder / "report.json")
    values = {name: by_corner(found) for name, found in read_values(folder / "spec" / "values.csv", rows).items()}
    unknown = sorted({corner for found in values.values() for corner in found} - set(corners))
    if unknown:
        raise ValueError(f"values at corners that {config_path} does not have: {', '.join(unknown)}")

    lines = [
        "# Output offset jumps over the seeds",
        "",
        f"Written by `sweeps/jumps_table.py` from `make jumps` (`signoff run {config_path}`) on commit {commit}, whose verdict was {verdict}.",
        f"Every corner has {expected} fixed-seed mismatch samples of the whole channel at the nominal code {jumps.NOMINAL_CODE}, each one operating point "
        "at every step in one ngspice run of one die. The seven leaf blocks are extracted.",
        "A single step is the largest change of v(outp) - v(outn) over the seven steps from 7 to 6 down to 1 to 0, and a start is the change "
        "from step 0 to step 7, both as magnitudes. Without mismatch both are zero, so the sigma is the root mean square of the samples, "
        "the standard deviation of the signed change about zero.",
        "",
        "| Corner | Samples | " + " | ".join(f"{label}, worst (mV) | {label}, sigma (mV)" for _, label in FIGURES) + " | Over the limit |",
        "|---|---|" + "---|---|" * len(FIGURES) + "---|",
    ]
    for corner in corners:
        cells, counts, over = [], set(), []
        for name, label in FIGURES:
            samples = values[name].get(corner, {})
            counts.add(len(samples))
            if not samples:
                cells += ["no value", "no value"]
                continue
            sample, value = worst(samples)
            cells += [f"{value:.3f} (sample {sample})", f"{sigma(samples):.3f}"]
            outside = sum(value > rows[name]["max"] for value in samples.values())
            over.append(f"{outside} of {len(samples)} above {rows[name]['max']:g} mV")
        count = counts.pop() if len(counts) == 1 else " and ".join(str(each) for each in sorted(counts))
        lines.append(f"| {corner} | {count} of {expected} | " + " | ".join(cells) + f" | {', '.join(over) or 'none measured'} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(write_table(sys.argv, table, CONFIG))
