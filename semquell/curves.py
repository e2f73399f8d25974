import math
import sys

from . import bench, netlist, trim
from .bench import BenchError

SWEEP = (20, 1e5, 1e9)          # points per decade, start, stop
NOISE_SWEEP = (10, 1e5, 1e8)
MINUTES = 10
MATCH = 1e-6                    # relative frequency tolerance between a file and its grid
NOISE_GAIN_MATCH = 1e-3        # relative, the noise analysis's own gain against the ac sweep
POINT_MATCH_DB = 0.01           # 7 MHz gain of this run against the trim search's at the same code
GAIN_FILE = "curves_ac.txt"
NOISE_FILE = "curves_noise.txt"
TABLE = "curves.csv"
GAIN_VECTORS = ("diff_re", "diff_im", "src_re", "src_im", "in_re", "in_im", "iin_re", "iin_im")
NOISE_VECTORS = ("onoise_spectrum", "inoise_spectrum")


# GRIDS

def decade_points(per_decade, start, stop):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def same_frequency(first, second):
    return abs(first - second) <= MATCH * max(abs(first), abs(second))


# FILES

def read_columns(text, names, grid, where):
    """{name: values} of a wrdata file with a header line, whose frequencies must be exactly the grid."""
    columns = bench.named_columns(text, ["frequency", *names], where)
    frequencies = columns.pop("frequency")
    if len(frequencies) != len(grid):
        raise BenchError(f"{where}: {len(frequencies)} frequencies, where the sweep has {len(grid)}")
    for found, expected in zip(frequencies, grid):
        if not same_frequency(found, expected):
            raise BenchError(f"{where}: {found:g} Hz stands where the sweep has {expected:g} Hz")
    return columns


# FIGURES

def figures(gain_text, noise_text, grid, noise_grid):
    """Rows (frequency, gain_db, nf_db or None, s11_db) over the gain grid; NF only at the noise grid's points."""
    gain = read_columns(gain_text, GAIN_VECTORS, grid, "gain sweep")
    noise = read_columns(noise_text, NOISE_VECTORS, noise_grid, "noise sweep")
    rows = []
    try:
        for index, frequency in enumerate(grid):
            differential = complex(gain["diff_re"][index], gain["diff_im"][index])
            source = complex(gain["src_re"][index], gain["src_im"][index])
            voltage = complex(gain["in_re"][index], gain["in_im"][index])
            current = complex(gain["iin_re"][index], gain["iin_im"][index])
            magnitude = abs(differential) / abs(source)
            rows.append([frequency, 20 * math.log10(magnitude), None, trim.s11_db(voltage, current), magnitude])
    except (ValueError, ZeroDivisionError) as error:
        raise BenchError(f"gain sweep at {frequency:g} Hz: {error}") from None

    for index, frequency in enumerate(noise_grid):
        row = next((row for row in rows if same_frequency(row[0], frequency)), None)
        if row is None:
            raise BenchError(f"the noise point at {frequency:g} Hz is not on the gain sweep")
        output, referred = noise["onoise_spectrum"][index], noise["inoise_spectrum"][index]
        if output <= 0 or referred <= 0:
            raise BenchError(f"noise sweep at {frequency:g} Hz: densities {output:g} and {referred:g} must be positive")

        # ngspice refers the output noise to vsrc with its own gain, which must be the ac sweep's
        if abs(output / referred - row[4]) > NOISE_GAIN_MATCH * row[4]:
            raise BenchError(f"at {frequency:g} Hz the noise analysis has a gain of {output / referred:.6g}, "
                             f"the ac sweep {row[4]:.6g}")
        row[2] = trim.noise_figure_db(output ** 2, row[4])

    for row in rows:
        if not all(math.isfinite(value) for value in row if value is not None):
            raise BenchError(f"a figure at {row[0]:g} Hz is not a number: {row[1:4]}")
    return [row[:4] for row in rows]


def point_gain_db(text):
    words = bench.values(text.splitlines())
    outp, outn, emf = (bench.need(words, name, "curves") for name in trim.POINT_VECTORS[:3])
    try:
        return trim.gain_db(outp, outn, emf)
    except (ValueError, ZeroDivisionError) as error:
        raise BenchError(f"gain at {trim.SIGNAL_HZ:g} Hz: {error}") from None


def write_table(path, rows):
    lines = ["frequency_hz,gain_db,nf_db,s11_db"]
    for frequency, gain, noise_figure, s11 in rows:
        noise_word = "" if noise_figure is None else f"{noise_figure:.4f}"
        lines.append(f"{frequency:.6e},{gain:.4f},{noise_word},{s11:.4f}")
    path.write_text("\n".join(lines) + "\n")


# DECK

def sweep_card(analysis, sweep):
    per_decade, start, stop = sweep
    return f"{analysis} dec {per_decade} {start:g} {stop:g}"


def deck(setting, code):
    lines = bench.testbench(setting, f"Semquell curves, corner {setting.corner}, code {code}")
    lines += [
        "",
        ".control",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        *bench.select_code(code),
        "",
        f"ac lin 1 {trim.SIGNAL_HZ:g} {trim.SIGNAL_HZ:g}",
        "let point_outp = v(outp)",
        "let point_outn = v(outn)",
        "let point_src = v(src)",
        f"print {' '.join(trim.POINT_VECTORS[:3])}",
        "",
        sweep_card("ac", SWEEP),
        "let diff_re = real(v(outp) - v(outn))",
        "let diff_im = imag(v(outp) - v(outn))",
        "let src_re = real(v(src))",
        "let src_im = imag(v(src))",
        "let in_re = real(v(in))",
        "let in_im = imag(v(in))",
        "let iin_re = real(i(vin))",
        "let iin_im = imag(i(vin))",
        f"wrdata {GAIN_FILE} {' '.join(GAIN_VECTORS)}",
        "",
        # noise leaves its integrated plot current, and the spectra plot is not always noise1
        # (it is noise2 with the amplifier), so it is reached as the previous plot. A wrong plot
        # has no onoise_spectrum, which ngspice reports as an error.
        sweep_card("noise v(outp,outn) vsrc", NOISE_SWEEP),
        "setplot previous",
        f"wrdata {NOISE_FILE} {' '.join(NOISE_VECTORS)}",
        ".endc",
        ".end",
    ]
    return lines


# MAIN

def search(setting):
    """The trim search of semquell.trim, run in the same folder: (chosen CodeResult, M1 devices)."""
    subcircuits, _ = bench.read_circuit(setting)
    devices = trim.m1_devices(subcircuits)
    text = bench.run(setting, "trim", trim.deck(setting), trim.MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("an operating point of the trim search fell back to ngspice's transient operating point")
    sweeps = {code: bench.written(setting.folder / trim.sweep_file(code)) for code in bench.CODES}
    results = trim.parse(text, sweeps, devices)
    chosen = trim.choose(results.values())
    trim.write_table(setting.folder / "trim_codes.csv", results, chosen)
    return chosen, devices


def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        chosen, devices = search(setting)
        text = bench.run(setting, "curves", deck(setting, chosen.code), MINUTES)
        if bench.FALLBACK.search(text):
            raise BenchError("the operating point of the curves run fell back to ngspice's transient operating point")
        gain = point_gain_db(text)
        if abs(gain - chosen.gain_db) > POINT_MATCH_DB:
            raise BenchError(f"code {chosen.code} gives {gain:.4f} dB at {trim.SIGNAL_HZ:g} Hz in the curves run "
                             f"and {chosen.gain_db:.4f} dB in the trim search")
        rows = figures(bench.written(setting.folder / GAIN_FILE), bench.written(setting.folder / NOISE_FILE),
                       decade_points(*SWEEP), decade_points(*NOISE_SWEEP))
        write_table(setting.folder / TABLE, rows)
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print(f"# M1: {' '.join(devices)}")
    print(f"code = {chosen.code}")
    print(f"gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
