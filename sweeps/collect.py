import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CURVES_COMMAND = "signoff run sweeps/curves.toml"
SIGNOFF_COMMAND = "signoff run signoff/lna.toml"
CURVE_HEADER = ["frequency_hz", "gain_db", "nf_db", "s11_db"]
CODES = range(16)
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class CollectError(Exception):
    pass


# INPUTS

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CollectError(f"cannot read {path}: {error.strerror}") from None


def report(folder):
    path = Path(folder) / "report.json"
    try:
        found = json.loads(read(path))
        return found["verdict"], found.get("inputs", {}), path.stat().st_mtime
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CollectError(f"{path} is not a signoff report: {error}") from None


def changed_inputs(inputs, root):
    """Inputs of the run whose content in the tree differs from what the run hashed, or that are gone."""
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def values(folder):
    """{row: [(where, value)]} of a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CollectError(f"{path} does not exist")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CollectError(f"{path} has the columns {reader.fieldnames}, without row, where and value")
        for record in reader:
            value = cell(record["value"], f"{path}: {record['row']} at {record['where']}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def cell(word, where, empty=False):
    if empty and word == "":
        return None
    try:
        value = float(word)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise CollectError(f"{where}: '{word}' is not a number")
    return value


def code(value, where):
    if value != int(value) or int(value) not in CODES:
        raise CollectError(f"{where}: code {value:g} is not one of 0 to 15")
    return int(value)


def nominal_codes(found, run):
    """{corner: code} of the trim_range row, which runs without mismatch."""
    nominal = {}
    for where, value in found.get("trim_range", []):
        if where in nominal:
            raise CollectError(f"{run}: trim_range appears twice at {where}")
        nominal[where] = code(value, f"{run}: trim_range at {where}")
    return nominal


# PROVENANCE

def provenance(command, verdict, run_seconds, describe, changed):
    when = datetime.datetime.fromtimestamp(run_seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    line = f'# Made by sweeps/collect.py from "{command}" of {when} (verdict {verdict}), git {describe}'
    if changed:
        line += f", inputs changed since that run: {' '.join(changed)}"
    return line


def git_describe(root):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CollectError(f"git describe failed: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise CollectError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# CURVES

def check_curve(text, path):
    """The curves.csv of one corner: the header, a number in every cell but NF, and frequencies that rise."""
    lines = text.splitlines()
    if not lines or lines[0].split(",") != CURVE_HEADER:
        raise CollectError(f"{path}: the header is not {','.join(CURVE_HEADER)}")
    if len(lines) < 3:
        raise CollectError(f"{path} holds {len(lines) - 1} frequencies")
    previous = 0.0
    for number, line in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        words = line.split(",")
        if len(words) != len(CURVE_HEADER):
            raise CollectError(f"{where} has {len(words)} columns, not {len(CURVE_HEADER)}")
        frequency = cell(words[0], where)
        for name, word in zip(CURVE_HEADER[1:], words[1:]):
            cell(word, where, empty=name == "nf_db")
        if frequency <= previous:
            raise CollectError(f"{where}: {frequency:g} Hz does not follow {previous:g} Hz")
        previous = frequency


def curves(run, corners, describe, root="."):
    """{file name: text} of one curves file per corner."""
    verdict, inputs, seconds = report(run)
    head = provenance(CURVES_COMMAND, verdict, seconds, describe, changed_inputs(inputs, root))
    chosen = nominal_codes(values(run), run)
    files = {}
    for corner in corners:
        if corner not in chosen:
            raise CollectError(f"{run}: no trim code at {corner} in spec/values.csv")
        path = Path(run) / "spec" / "curves" / corner / "curves.csv"
        text = read(path)
        check_curve(text, path)
        files[f"curves_{corner}.csv"] = f"{head}\n# corner {corner}, trim code {chosen[corner]}\n{text}"
    return files


# CODES

def codes(run, corners, samples, describe, root="."):
    """codes.csv: for each corner the code without mismatch, and the least, greatest and count of each code over the samples."""
    verdict, inputs, seconds = report(run)
    found = values(run)
    nominal = nominal_codes(found, run)
    spread = {}
    for where, value in found.get("trim_range_mismatch", []):
        match = SAMPLE.match(where)
        if not match:
            raise CollectError(f"{run}: trim_range_mismatch at '{where}' is not 'CORNER sample N'")
        by_sample = spread.setdefault(match[1], {})
        if int(match[2]) in by_sample:
            raise CollectError(f"{run}: {where} appears twice")
        by_sample[int(match[2])] = code(value, f"{run}: trim_range_mismatch at {where}")

    lines = [provenance(SIGNOFF_COMMAND, verdict, seconds, describe, changed_inputs(inputs, root)),
             ",".join(["corner", "nominal_code", "samples", "min_code", "max_code", *(f"count_{value}" for value in CODES)])]
    for corner in corners:
        if corner not in nominal:
            raise CollectError(f"{run}: no trim_range value at {corner}")
        by_sample = spread.get(corner, {})
        if sorted(by_sample) != list(range(1, samples + 1)):
            raise CollectError(f"{run}: {corner} has trim_range_mismatch samples {sorted(by_sample)}, not 1 to {samples}")
        chosen = list(by_sample.values())
        counts = [str(chosen.count(value)) for value in CODES]
        lines.append(",".join([corner, str(nominal[corner]), str(samples), str(min(chosen)), str(max(chosen)), *counts]))
    return "\n".join(lines) + "\n"


# MAIN

def corners_of(config):
    try:
        names = [corner["name"] for corner in tomllib.loads(read(config))["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CollectError(f"{config} names no corners: {error}") from None
    if not names:
        raise CollectError(f"{config} names no corners")
    return names


def mismatch_samples(limits):
    try:
        rows = tomllib.loads(read(limits))["spec"]
        return next(int(row["samples"]) for row in rows if row["name"] == "trim_range_mismatch")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, StopIteration) as error:
        raise CollectError(f"{limits} has no trim_range_mismatch row with samples: {error!r}") from None


def main():
    curves_run, signoff_run, output = Path("build/signoff/curves"), Path("build/signoff/lna"), Path("doc/data")
    try:
        corners = corners_of("sweeps/curves.toml")
        describe = git_describe(".")
        files = curves(curves_run, corners, describe)
        files["codes.csv"] = codes(signoff_run, corners, mismatch_samples("signoff/lna.limits.toml"), describe)
    except (CollectError, OSError) as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    output.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (output / name).write_text(text)
        print(f"wrote {output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
