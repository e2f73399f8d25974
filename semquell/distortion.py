import math
import sys

from . import bench, model, netlist
from .bench import BenchError
from .model import solve
from .steptone import window

SIGNAL_HZ = model.SIGNAL_HZ
NOMINAL_CODE = 6
STEP = 7
EMF = 20e-3
TIME_STEP = 1e-9
SETTLE = 7e-6
CYCLES = 20
STOP = SETTLE + CYCLES / SIGNAL_HZ
ORDERS = 3
WAVE = "distortion_wave.txt"
MINUTES = 10


# HARMONICS

def harmonic_fit(times, values, hertz=SIGNAL_HZ, cycles=CYCLES, orders=ORDERS):
    """Peak amplitudes of harmonics 1 to orders over the last whole cycles, by least squares with an offset and a slope.

    The slope takes up what is left of the coupling capacitors' settling, which would
    otherwise leak into the harmonics.
    """
    if len(times) != len(values) or not times:
        raise ValueError("a waveform needs one value for each time")
    stop = times[-1]
    start = stop - cycles / hertz
    if times[0] > start + 1e-15:
        raise ValueError(f"the waveform is shorter than {cycles} cycles")
    points = list(zip(*window(times, values, start, stop)))
    if len(points) < 20 * cycles * orders:
        raise ValueError(f"{len(points)} points are too few for harmonic {orders}")
    middle = (start + stop) / 2
    omega = 2 * math.pi * hertz

    def basis(t):
        row = [1.0, (t - middle) * hertz]
        for order in range(1, orders + 1):
            row += [math.sin(order * omega * t), math.cos(order * omega * t)]
        return row

    rows = [basis(t) for t, _ in points]
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * v for row, (_, v) in zip(rows, points)) for i in range(size)]
    found = solve(matrix, right)
    return [math.hypot(found[2 * order], found[2 * order + 1]) for order in range(1, orders + 1)]


def distortion_dbc(amplitudes):
    """(HD2, HD3) in dBc from the peak amplitudes of harmonics 1 to 3."""
    if len(amplitudes) < 3:
        raise ValueError(f"{len(amplitudes)} harmonics given, not 3")
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise ValueError("the fundamental is zero")
    return tuple(20 * math.log10(max(amplitude, 1e-30) / fundamental) for amplitude in amplitudes[1:3])


def wave_distortion(text, where):
    """(HD2, HD3) in dBc of the differential output in a wrdata file of time and output."""
    times, values = bench.columns(text, where, least=20 * CYCLES * ORDERS)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{where}: the times do not rise")
    try:
        return distortion_dbc(harmonic_fit(times, values))
    except ValueError as error:
        raise BenchError(f"{where}: {error}") from None


# DECK

def deck(setting, step, emf):
    if step not in range(8):
        raise BenchError(f"step {step} is outside 0 to 7")
    title = f"Semquell channel, distortion of a {emf * 1e3:g} mV EMF tone at step {step}, corner {setting.corner}"
    lines = model.sine_source(bench.testbench(setting, title, code=NOMINAL_CODE), emf)
    lines += ["", ".control", "set numdgt=10", *(f"alterparam line{line}={int(line <= step)}" for line in bench.STEP_LINES), "reset",
              "save v(outp) v(outn)", f"tran {TIME_STEP:g} {STOP:.9g} {STOP - (CYCLES + 1) / SIGNAL_HZ:.9g} {TIME_STEP:g}", "linearize",
              "let out = v(outp) - v(outn)", "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE} out", ".endc", ".end"]
    return lines


def measure(setting, step, emf, name="distortion"):
    text = bench.run(setting, name, deck(setting, step, emf), MINUTES)
    if bench.FALLBACK.search(text):
        raise BenchError("the operating point fell back to ngspice's transient operating point")
    return wave_distortion(bench.written(setting.folder / WAVE), f"{name} wave at {emf * 1e3:g} mV")


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        bench.read_circuit(setting)
        hd2, hd3 = measure(setting, STEP, EMF)
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    print(f"# step {STEP}, code {NOMINAL_CODE}, {EMF * 1e3:g} mV EMF")
    print(f"hd2_step7_dbc = {hd2:.3f}")
    print(f"hd3_step7_dbc = {hd3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
