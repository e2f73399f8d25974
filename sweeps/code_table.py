import csv
import datetime
import itertools
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "sweeps/code.toml"
COMMAND = "signoff run sweeps/code.toml -j 1"
TARGET = "make codes"
SWEEPS = (("temperature", "Over temperature"), ("supply", "Over supply"))
FIGURES = (("code", "Code", "{:.0f}"), ("gain", "Gain", "{:.2f}"), ("bandwidth", "Bandwidth", "{:.1f}"),
           ("noise_figure", "NF", "{:.2f}"), ("s11", "S11", "{:.1f}"), ("output_cm", "Output CM", "{:.1f}"))
KEYS = (("temp", "Temperature (C)"), ("vdd", "Supply (V)"))


# CONFIGURATION

def listed(value):
    return value if isinstance(value, list) else [value]


def sweep_rows(config, sweep):
    """{figure: spec row} of one sweep. Every row of a sweep must share its at lists."""
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    found = {}
    for figure, _, _ in FIGURES:
        name = f"{figure}_{sweep}"
        if name not in rows:
            raise ValueError(f"the configuration has no row {name}")
        found[figure] = rows[name]
    ats = {json.dumps(row.get("at"), sort_keys=True) for row in found.values()}
    if len(ats) != 1 or found["code"].get("at") is None:
        raise ValueError(f"the {sweep} rows do not share one at table")
    if sorted(found["code"]["at"]) != sorted(key for key, _ in KEYS):
        raise ValueError(f"the {sweep} rows step {sorted(found['code']['at'])}, not temp and vdd")
    return found


def points(row):
    at = row["at"]
    return sorted(itertools.product(*(sorted(float(value) for value in listed(at[key])) for key, _ in KEYS)))


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# RESULTS

def parse_where(where, corner):
    words = where.split()
    if not words or words[0] != corner:
        raise ValueError(f"'{where}' is not a point of corner {corner}")
    found = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"'{where}' holds '{word}', not key=value")
        found[key] = float(value)
    if sorted(found) != sorted(key for key, _ in KEYS):
        raise ValueError(f"'{where}' does not give exactly temp and vdd")
    return tuple(found[key] for key, _ in KEYS)


def read_values(path, corner):
    """{(row, (temp, vdd)): value}; a row and point given twice is an error."""
    values = {}
    with open(path, newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            try:
                key = (record["row"], parse_where(record["where"], corner))
                value = float(record["value"])
                if not math.isfinite(value):
                    raise ValueError(f"the value is {value}")
            except (KeyError, TypeError, AttributeError, ValueError) as error:
                raise ValueError(f"{path} line {line}: {error}") from None
            if key in values:
                raise ValueError(f"{path} line {line}: {record['row']} at {record['where']} is given twice")
            values[key] = value
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def read_items(path):
    report = json.loads(Path(path).read_text())
    try:
        return report["verdict"], {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} has no spec items ({error})") from None


# TABLE

def where_text(point):
    return ", ".join(f"{number:g} {unit}" for number, unit in zip(point, ("C", "V")))


def spread(row, found, form):
    """Least to greatest for a row with both limits, else the worst value against its one limit, with its point."""
    if not found:
        return "no value"
    if "min" in row and "max" in row:
        return f"{form.format(min(found.values()))} to {form.format(max(found.values()))}"
    pick = max if "max" in row else min
    point = pick(found, key=found.__getitem__)
    return f"{form.format(found[point])} ({where_text(point)})"


def heading(label, row):
    return f"{label} ({row['unit']})" if row.get("unit") else label


def sweep_table(title, rows, values):
    """Lines of one sweep's table, and {row name: [failing points]}; a point with no value fails."""
    labels = [label for _, label in KEYS] + [heading(label, rows[figure]) for figure, label, _ in FIGURES] + ["Result"]
    lines = ["", f"## {title}", "", "| " + " | ".join(labels) + " |", "|" + "---|" * len(labels)]
    failed = {}
    for point in points(rows["code"]):
        cells, faults = [], []
        for figure, _, form in FIGURES:
            name = rows[figure]["name"]
            value = values.get((name, point))
            if value is None:
                cells.append("")
                faults.append(f"no {figure}")
            else:
                cells.append(form.format(value))
                if within(rows[figure], value):
                    continue
                faults.append(figure)
            failed.setdefault(name, []).append(point)
        result = "fail: " + ", ".join(faults) if faults else "pass"
        lines.append("| " + " | ".join(f"{number:g}" for number in point) + " | " + " | ".join(cells) + f" | {result} |")
    return lines, failed


def table(folder, config_path, command, date, describe):
    folder = Path(folder)
    config = tomllib.loads(Path(config_path).read_text())
    corners = config.get("corner", [])
    if len(corners) != 1:
        raise ValueError(f"{config_path} must have exactly one corner, not {len(corners)}")
    verdict, items = read_items(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv", corners[0]["name"])

    sweeps = {sweep: sweep_rows(config, sweep) for sweep, _ in SWEEPS}
    known = sorted(row["name"] for rows in sweeps.values() for row in rows.values())
    unknown = sorted({name for name, _ in values} - set(known))
    if unknown:
        raise ValueError(f"values of rows that the tables do not show: {', '.join(unknown)}")
    missing = [name for name in known if name not in items]
    if missing:
        raise ValueError(f"the report has no item {', '.join(missing)}")

    lines = [
        f"<!-- Generated by sweeps/code_table.py from one `{command}` run ({TARGET}); do not edit. -->",
        "# Chosen trim code over temperature and supply",
        "",
        f"These tables come from the run of `{command}` (`{TARGET}`) of {date}, at `{describe}`, whose verdict was {verdict}.",
        f"Every point is one trim search at process {corners[0]['process']} with {corners[0].get('res', 'typical')} resistors and capacitors, "
        "with the seven leaf blocks extracted and only the wires between blocks estimated.",
        "Gain, bandwidth, NF, S11 and output CM are taken at the chosen code.",
        "",
        "## Summary",
        "",
        "| Row | Limit | " + " | ".join(title for _, title in SWEEPS) + " |",
        "|---|---|" + "---|" * len(SWEEPS),
    ]
    for figure, label, form in FIGURES:
        limits = {limit_text(sweeps[sweep][figure]) for sweep, _ in SWEEPS}
        if len(limits) != 1:
            raise ValueError(f"the {figure} rows have different limits: {sorted(limits)}")
        cells = []
        for sweep, _ in SWEEPS:
            row = sweeps[sweep][figure]
            found = {point: values[row["name"], point] for point in points(row) if (row["name"], point) in values}
            cells.append(spread(row, found, form))
        lines.append(f"| {label} | {limits.pop()} | " + " | ".join(cells) + " |")
    others = [items[name] for name in known if items[name]["status"] != "pass"]
    if others:
        lines += ["", "Rows that signoff did not pass:", ""]
        lines += [f"- {item['name']}: {item['status']}, {item['text']}" for item in others]

    for sweep, title in SWEEPS:
        part, failed = sweep_table(title, sweeps[sweep], values)
        lines += part
        for name, where in failed.items():
            if items[name]["status"] == "pass":
                raise ValueError(f"the report passes {name}, but its limits fail at {where}")
    return "\n".join(lines) + "\n"


# MAIN

def describe():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    return done.stdout.strip()


def main(argv):
    if len(argv) != 3:
        print("usage: code_table.py RESULTS_FOLDER TABLE.md", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    report = folder / "report.json"
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    text = table(folder, CONFIG, COMMAND, date, describe())
    Path(argv[2]).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
