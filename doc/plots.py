import argparse
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = Path("sweeps/curves.toml")
LIMITS = Path("signoff/lna.limits.toml")
SIZE_INCHES = (7, 4.5)
DPI = 100
SIGNAL_HZ = 7e6
NF_TOP_DB = 12                  # the noise figure rises far above this below 1 MHz; the passband is what matters
HD2_AMPLITUDE_MV = 100         # output amplitude of the hd2 row
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


class PlotError(Exception):
    pass


# INPUTS

def read_table(path, columns, optional=(), text=()):
    """(first comment line, [{column: value}]) of a CSV with leading '#' lines.

    Optional columns may be empty (None), and text columns are kept as words; every other cell must be a number.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path} does not begin with a comment line naming its run")
    if not body or body[0].split(",")[:len(columns)] != list(columns):
        raise PlotError(f"{path}: the header does not begin with {','.join(columns)}")
    header = body[0].split(",")
    rows = []
    for line in body[1:]:
        words = line.split(",")
        if len(words) != len(header):
            raise PlotError(f"{path}: line '{line}' has {len(words)} columns, not {len(header)}")
        row = {}
        for name, word in zip(header, words):
            if name in text or (name in optional and word == ""):
                row[name] = word if name in text else None
                continue
            try:
                row[name] = float(word)
            except ValueError:
                row[name] = math.nan
            if not math.isfinite(row[name]):
                raise PlotError(f"{path}: {name} = '{word}' is not a number")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return comments[0][1:].strip(), rows


def corner_code(path):
    """The corner and trim code from the second comment line that collect.py writes."""
    comments = [line for line in Path(path).read_text().splitlines() if line.startswith("#")]
    for line in comments[1:2]:
        words = line[1:].replace(",", " ").split()
        if len(words) == 5 and words[0] == "corner" and words[2:4] == ["trim", "code"] and words[4].isdigit():
            return words[1], int(words[4])
    raise PlotError(f"{path} has no second comment line '# corner NAME, trim code N'")


def corners():
    try:
        return [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{CONFIG} names no corners: {error!r}") from None


def limit(row, bound):
    try:
        return next(spec[bound] for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == row)
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise PlotError(f"{LIMITS} gives no {bound} for the row {row}: {error!r}") from None


# FIGURES

def footnote(figure, sources):
    """Small print naming each data file with its run, grouped where several share one run, and this script."""
    runs = {}
    for path, run in sources:
        runs.setdefault(run, []).append(str(path))
    lines = [f"{', '.join(paths)}: {run}" for run, paths in runs.items()] + ["Plot: doc/plots.py"]
    text = "\n".join(textwrap.fill(line, 150, subsequent_indent="    ") for line in lines)
    figure.text(0.01, 0.01, text, fontsize=5.5, color="0.35", va="bottom", ha="left")
    return text.count("\n") + 1


def save(figure, path, footnote_lines):
    figure.tight_layout(rect=(0, 0.025 * footnote_lines + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}")


def limit_marker(axes, x, value, bound, label):
    axes.plot([x], [value], marker="^" if bound == "min" else "v", color="black", linestyle="none", markersize=6, label=label)


def curve_sets(data):
    sets = []
    for corner in corners():
        path = data / f"curves_{corner}.csv"
        run, rows = read_table(path, ("frequency_hz", "gain_db", "nf_db", "s11_db"), optional=("nf_db",))
        named, code = corner_code(path)
        if named != corner:
            raise PlotError(f"{path} holds corner {named}")
        sets.append((corner, code, path, run, rows))
    return sets


def plot_gain_nf(data, output):
    sets = curve_sets(data)
    figure, (gain_axes, noise_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    for colour, (corner, code, _, _, rows) in zip(COLOURS, sets):
        gain_axes.semilogx([row["frequency_hz"] for row in rows], [row["gain_db"] for row in rows], color=colour,
                           label=f"{corner}, code {code}")
        noise = [row for row in rows if row["nf_db"] is not None]
        noise_axes.semilogx([row["frequency_hz"] for row in noise], [row["nf_db"] for row in noise], color=colour,
                            marker=".", markersize=3, label=f"{corner}, code {code}")
    limit_marker(gain_axes, SIGNAL_HZ, limit("gain", "min"), "min", "limit at 7 MHz")
    limit_marker(noise_axes, SIGNAL_HZ, limit("noise_figure", "max"), "max", "limit at 7 MHz")
    gain_axes.set(xlim=(1e5, 1e9), xlabel="Frequency (Hz)", ylabel="Differential gain from the source (dB)")
    noise_axes.set(xlim=(1e5, 1e8), ylim=(0, NF_TOP_DB), xlabel="Frequency (Hz)", ylabel="Noise figure (dB)")
    for axes in (gain_axes, noise_axes):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
    save(figure, output / "gain_nf.png", footnote(figure, [(path, run) for _, _, path, run, _ in sets]))


def plot_s11(data, output):
    sets = curve_sets(data)
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for colour, (corner, code, _, _, rows) in zip(COLOURS, sets):
        axes.semilogx([row["frequency_hz"] for row in rows], [row["s11_db"] for row in rows], color=colour,
                      label=f"{corner}, code {code}")
    limit_marker(axes, SIGNAL_HZ, limit("s11", "max"), "max", "limit at 7 MHz")
    axes.set(xlim=(1e5, 1e9), xlabel="Frequency (Hz)", ylabel="S11 against 500 ohm (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output / "s11.png", footnote(figure, [(path, run) for _, _, path, run, _ in sets]))


def plot_codes(data, output):
    path = data / "codes.csv"
    counts = [f"count_{code}" for code in range(16)]
    run, rows = read_table(path, ("corner", "nominal_code", "samples", "min_code", "max_code", *counts), text=("corner",))
    names = corners()
    if [row["corner"] for row in rows] != names:
        raise PlotError(f"{path} holds the corners {' '.join(row['corner'] for row in rows)}, not those of {CONFIG}")
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for index, row in enumerate(rows):
        samples = [(code, row[f"count_{code}"]) for code in range(16) if row[f"count_{code}"] > 0]
        if sum(count for _, count in samples) != row["samples"]:
            raise PlotError(f"{path}: the counts of {names[index]} do not add up to {row['samples']:g}")
        axes.scatter([index] * len(samples), [code for code, _ in samples], s=[12 * count for _, count in samples],
                     color="tab:blue", alpha=0.5)
        for code, count in samples:
            axes.annotate(f"{count:g}", (index, code), xytext=(9, -3), textcoords="offset points", fontsize=7)
        axes.plot([index], [row["nominal_code"]], marker="D", fillstyle="none", color="black", linestyle="none",
                  markersize=9, label="without mismatch" if index == 0 else None)
    axes.scatter([], [], s=60, color="tab:blue", alpha=0.5, label=f"{rows[0]['samples']:g} mismatch samples, by code")
    for bound in ("min", "max"):
        axes.axhline(limit("trim_range", bound), color="tab:red", linestyle="--", linewidth=0.8,
                     label="trim window" if bound == "min" else None)
    axes.set(xticks=range(len(names)), xticklabels=names, xlim=(-0.5, len(names) - 0.5), ylim=(-0.5, 15.5),
             yticks=range(16), xlabel="Corner", ylabel="Chosen trim code")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, output / "codes.png", footnote(figure, [(path, run)]))


def plot_hd(data, output):
    columns = ("amplitude_mv", "hd2_dbc", "hd3_dbc")
    model_path, transistor_path = data / "hd_model.csv", data / "hd_transistor.csv"
    model_run, model = read_table(model_path, columns)
    transistor_run, transistor = read_table(transistor_path, columns)
    model.sort(key=lambda row: row["amplitude_mv"])
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for name, colour in (("hd2", "tab:blue"), ("hd3", "tab:orange")):
        axes.plot([row["amplitude_mv"] for row in model], [row[f"{name}_dbc"] for row in model], color=colour,
                  label=f"{name.upper()}, model")
        axes.plot([row["amplitude_mv"] for row in transistor], [row[f"{name}_dbc"] for row in transistor], color=colour,
                  marker="o", fillstyle="none", linestyle="none", label=f"{name.upper()}, transistors")
    limit_marker(axes, HD2_AMPLITUDE_MV, limit("hd2", "max"), "max", f"HD2 limit at {HD2_AMPLITUDE_MV} mV")
    axes.set(xscale="log", xlabel="Differential output amplitude, peak (mV)", ylabel="Harmonic (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output / "hd.png", footnote(figure, [(model_path, model_run), (transistor_path, transistor_run)]))


# MAIN

DRAWINGS = {"gain_nf": plot_gain_nf, "s11": plot_s11, "codes": plot_codes, "hd": plot_hd}


def inputs(name, data):
    if name in ("gain_nf", "s11"):
        return [data / f"curves_{corner}.csv" for corner in corners()]
    if name == "codes":
        return [data / "codes.csv"]
    return [data / "hd_model.csv", data / "hd_transistor.csv"]


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the committed data tables")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {' '.join(DRAWINGS)}; all by default")
    parser.add_argument("--data", type=Path, default=Path("doc/data"))
    parser.add_argument("--output", type=Path, default=Path("doc"))
    found = parser.parse_args(argv)
    unknown = [name for name in found.plots if name not in DRAWINGS]
    if unknown:
        parser.error(f"unknown plot {' '.join(unknown)}; the plots are {' '.join(DRAWINGS)}")
    names = found.plots or list(DRAWINGS)
    try:
        # Every input is looked for first, so that a missing file leaves no plot half made.
        absent = [path for name in names for path in inputs(name, found.data) if not path.is_file()]
        if absent:
            message = f"{' and '.join(map(str, absent))} {'is' if len(absent) == 1 else 'are'} missing"
            if not found.plots and all(path.name.startswith("hd_") for path in absent):
                message += ("; the hd tables come from the model sweep. Name the other plots to make without them, "
                            "for example: python3 doc/plots.py gain_nf s11 codes")
            raise PlotError(message)
        for name in names:
            DRAWINGS[name](found.data, found.output)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
