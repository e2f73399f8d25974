import csv
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

COMMAND = "signoff run sweeps/model.toml"
TARGET = "make model-sweeps"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS_MHZ = (0.1, 0.316, 1, 3.16, 10, 31.6, 100)
TOLERANCE_DB = {"hd2": 1.0, "hd3": 3.0}   # model against transistors, beyond which a check is unverified
DISTORTION = ("source", "code", "step", "emf_v", "amplitude_mv", "hd2_dbc", "hd3_dbc")
CHECKED_STEPS = (0, 7)   # the model's curve is at the first; the transistors are checked at both


class TableError(Exception):
    pass


# INPUTS

def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    rows = list(csv.DictReader(path.read_text().splitlines()))
    if not rows:
        raise TableError(f"{path} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise TableError(f"{path} has no column {', '.join(missing)}")
    parsed = []
    for number, row in enumerate(rows, 2):
        entry = {}
        for column in columns:
            word = row[column]
            if column == "source":
                entry[column] = word
                continue
            try:
                entry[column] = float(word)
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number}: {column} = {word!r} is not a number") from None
            if not math.isfinite(entry[column]):
                raise TableError(f"{path} line {number}: {column} is {word}")
        parsed.append(entry)
    return parsed


def frequency_grid(rows, path):
    """{code: {frequency: (gain, nf)}} with all 16 codes on one frequency grid."""
    grid = {}
    for row in rows:
        code = row["code"]
        if code != int(code) or not 0 <= code <= 15:
            raise TableError(f"{path}: code {code:g} is not 0 to 15")
        points = grid.setdefault(int(code), {})
        if row["frequency_hz"] in points:
            raise TableError(f"{path}: code {int(code)} gives {row['frequency_hz']:g} Hz twice")
        points[row["frequency_hz"]] = (row["gain_db"], row["nf_db"])
    if sorted(grid) != list(range(16)):
        raise TableError(f"{path} holds codes {sorted(grid)}, not 0 to 15")
    frequencies = {tuple(sorted(points)) for points in grid.values()}
    if len(frequencies) != 1:
        raise TableError(f"{path}: the codes were swept over different frequencies")
    return grid


def nearest(points, megahertz, path):
    frequency = min(points, key=lambda value: abs(math.log(value / (megahertz * 1e6))))
    if abs(math.log10(frequency / (megahertz * 1e6))) > 0.01:
        raise TableError(f"{path} has no point near {megahertz:g} MHz")
    return points[frequency]


def distortion(rows, path):
    """(model rows at step 0, [(transistor row, model row at the same step and EMF)]) of one corner."""
    model = [row for row in rows if row["source"] == "model"]
    transistors = [row for row in rows if row["source"] == "transistors"]
    if len(model) + len(transistors) != len(rows):
        raise TableError(f"{path} should hold model rows and transistor rows only")
    if len({row["code"] for row in rows}) != 1:
        raise TableError(f"{path} mixes codes")
    curve = [row for row in model if row["step"] == CHECKED_STEPS[0]]
    if len(curve) < 2:
        raise TableError(f"{path} holds {len(curve)} model rows at step {CHECKED_STEPS[0]}, fewer than 2")
    for step in CHECKED_STEPS:
        if not any(row["step"] == step for row in transistors):
            raise TableError(f"{path} holds no transistor row at step {step:g}")
    unknown = sorted({row["step"] for row in rows} - set(CHECKED_STEPS))
    if unknown:
        raise TableError(f"{path} holds steps {unknown}, outside {CHECKED_STEPS}")
    pairs = []
    for row in transistors:
        same = [entry for entry in model if entry["step"] == row["step"] and abs(entry["emf_v"] / row["emf_v"] - 1) < 1e-4]
        if len(same) != 1:
            raise TableError(f"{path}: {len(same)} model rows at the transistors' step {row['step']:g} and EMF {row['emf_v']:g} V")
        pairs.append((row, same[0]))
    return curve, pairs


def check(transistors, model):
    """The worst harmonic outside its tolerance as (name, model less transistors), or None."""
    misses = [(abs(model[f"{name}_dbc"] - transistors[f"{name}_dbc"]) - tolerance, name)
              for name, tolerance in TOLERANCE_DB.items()]
    excess, name = max(misses)
    if excess <= 0:
        return None
    return name, model[f"{name}_dbc"] - transistors[f"{name}_dbc"]


def report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    if "verdict" not in found:
        raise TableError(f"{path} gives no verdict")
    when = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return found["verdict"], when


def git_describe(root="."):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise TableError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# TABLES

def markdown(run, verdict, when, describe):
    lines = [f"<!-- Generated by sweeps/model_table.py from one `{COMMAND}` run ({TARGET}); do not edit. -->",
             "# Long sweeps of the Verilog-A model", "",
             f"These tables come from the run of `{COMMAND}` (`{TARGET}`) of {when}, at `{describe}`, whose verdict was {verdict}. "
             "At each corner the model is fitted from that run's own block simulations, with the seven leaf blocks extracted. "
             "Gain is the differential gain from the source EMF and NF the "
             "noise figure with the source at 290 K, both from the model's `.noise` and AC analyses.", ""]
    checks = []
    for corner in CORNERS:
        folder = Path(run) / "spec" / "model_sweeps" / corner
        path = folder / "model_frequency.csv"
        grid = frequency_grid(read_csv(path, ("code", "frequency_hz", "gain_db", "nf_db")), path)
        header = "| Code | " + " | ".join(f"{value:g} MHz" for value in COLUMNS_MHZ) + " |"
        rule = "|---" * (len(COLUMNS_MHZ) + 1) + "|"
        for index, title in ((0, "Gain (dB)"), (1, "NF (dB)")):
            lines += [f"## {corner}: {title}", "", header, rule]
            for code in range(16):
                cells = [f"{nearest(grid[code], value, path)[index]:.2f}" for value in COLUMNS_MHZ]
                lines.append(f"| {code} | " + " | ".join(cells) + " |")
            lines.append("")
        path = folder / "model_distortion.csv"
        model, pairs = distortion(read_csv(path, DISTORTION), path)
        code = int(model[0]["code"])
        lines += [f"## {corner}: distortion at code {code}", "",
                  "| Output (mV) | HD2 (dBc) | HD3 (dBc) |", "|---|---|---|"]
        lines += [f"| {row['amplitude_mv']:.0f} | {row['hd2_dbc']:.1f} | {row['hd3_dbc']:.1f} |" for row in model]
        lines.append("")
        for transistors, at_check in pairs:
            miss = check(transistors, at_check)
            verdict = "verified" if miss is None else f"unverified ({miss[0].upper()} {miss[1]:+.1f} dB)"
            checks.append(f"| {corner} | {code} | {transistors['step']:.0f} | {transistors['emf_v'] * 1e3:.3g} | {at_check['amplitude_mv']:.0f} | "
                          f"{at_check['hd2_dbc']:.1f} | {transistors['hd2_dbc']:.1f} | "
                          f"{at_check['hd3_dbc']:.1f} | {transistors['hd3_dbc']:.1f} | {verdict} |")
    lines += ["## Distortion check against the transistors", "",
              "The transistors are run in transient at the model's code. At step 0 they take the source amplitudes that give 100 and 300 mV "
              f"of differential output on the model, and at step {CHECKED_STEPS[1]} source EMFs of 10, 20 and 40 mV, as the model does. "
              "The model is verified at a point where its HD2 lies within "
              f"{TOLERANCE_DB['hd2']:g} dB and its HD3 within {TOLERANCE_DB['hd3']:g} dB of the transistors'. "
              "Elsewhere it is unverified, with the worse harmonic's error (model less transistors). The output is the model's.", "",
              "| Corner | Code | Step | EMF (mV) | Output (mV) | HD2 model | HD2 transistors | HD3 model | HD3 transistors | Model |",
              "|---|---|---|---|---|---|---|---|---|---|", *checks, ""]
    return "\n".join(lines)


def plot_data(run, output, when, verdict, describe):
    """The tt distortion curve and its transistor point, for doc/plots.py."""
    path = Path(run) / "spec" / "model_sweeps" / "tt" / "model_distortion.csv"
    model, pairs = distortion(read_csv(path, DISTORTION), path)
    transistors = [pair[0] for pair in pairs if pair[0]["step"] == CHECKED_STEPS[0]]
    first = f"# Made by sweeps/model_table.py from \"{COMMAND}\" of {when} (verdict {verdict}), git {describe}"
    second = f"# corner tt, trim code {int(model[0]['code'])}, step 0"
    for name, rows in (("hd_model.csv", model), ("hd_transistor.csv", transistors)):
        body = [f"{row['amplitude_mv']:.3f},{row['hd2_dbc']:.3f},{row['hd3_dbc']:.3f}" for row in rows]
        (Path(output) / name).write_text("\n".join([first, second, "amplitude_mv,hd2_dbc,hd3_dbc", *body]) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: model_table.py RUN_FOLDER TABLE.md DATA_FOLDER", file=sys.stderr)
        return 2
    run, table, data = argv[1:]
    try:
        verdict, when = report(run)
        describe = git_describe()
        text = markdown(run, verdict, when, describe)
        plot_data(run, data, when, verdict, describe)
    except (TableError, OSError) as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    Path(table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
