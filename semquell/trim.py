import dataclasses
import math
import sys

from . import bench, netlist
from .bench import BenchError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SIGNAL_HZ = 7e6
SWEEP = "ac dec 100 1e5 1e9"
MARKER = "semquell trim code"
MINUTES = 25
TIE = 1e-9
POINT_VECTORS = ("point_outp", "point_outn", "point_src", "point_in", "point_iin")
FIGURES = ("gain_db", "f3db_mhz", "nf_db", "s11_db", "cm_db")


@dataclasses.dataclass
class CodeResult:
    code: int
    gain_db: float
    f3db_mhz: float
    nf_db: float
    s11_db: float
    cm_db: float
    m1_noise: float        # V^2/Hz at the differential output
    output_noise: float    # V^2/Hz at the differential output


# FIGURES

def gain_db(outp, outn, emf):
    return 20 * math.log10(abs(outp - outn) / abs(emf))


def common_mode_db(outp, outn):
    return 20 * math.log10(abs((outp + outn) / 2) / abs(outp - outn))


def s11_db(voltage, current, ohms=bench.SOURCE_OHMS):
    impedance = voltage / current
    return 20 * math.log10(abs((impedance - ohms) / (impedance + ohms)))


def noise_figure_db(output_noise, gain, ohms=bench.SOURCE_OHMS):
    """output_noise in V^2/Hz with a noiseless source resistor; gain from the source EMF, as a magnitude."""
    source_noise = 4 * BOLTZMANN * REFERENCE_KELVIN * ohms * abs(gain) ** 2
    return 10 * math.log10(1 + output_noise / source_noise)


def f3db_mhz(frequencies, magnitudes):
    """Upper -3 dB frequency of a response, referred to its peak, interpolated in dB over log frequency."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise ValueError("a sweep needs two or more points, with one magnitude for each frequency")
    if min(magnitudes) <= 0 or min(frequencies) <= 0:
        raise ValueError("a sweep needs positive frequencies and magnitudes")
    peak = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    level = 20 * math.log10(magnitudes[peak]) - 10 * math.log10(2)
    for index in range(peak + 1, len(magnitudes)):
        below, above = 20 * math.log10(magnitudes[index]), 20 * math.log10(magnitudes[index - 1])
        if below < level:
            start, stop = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (start + (level - above) * (stop - start) / (below - above)) / 1e6
    raise ValueError(f"the gain stays within 3 dB of its peak up to {frequencies[-1]:g} Hz")


def m1_noise(densities, devices, code="?"):
    """Output noise power of every generator of every M1 device. ngspice gives densities in V/sqrt(Hz)."""
    total = 0.0
    for device in devices:
        prefix = f"onoise.{device}."
        generators = [name for name in densities if name.startswith(prefix)]
        if f"{prefix}id" not in generators:
            raise BenchError(f"code {code}: the channel noise of M1 ({prefix}id) is missing from the noise summary")
        total += sum(bench.need(densities, name, code, real=True) ** 2 for name in generators)
    return total


# LOG AND SWEEPS

def read_sweep(text, code="?"):
    """Frequencies and gain magnitudes of a wrdata file with a header line."""
    return bench.columns(text, f"code {code}: sweep")


def parse(text, sweeps, devices):
    """{code: CodeResult} from the log text and {code: sweep text}. Every code must be there."""
    found = bench.blocks(text, MARKER)
    results = {}
    for code in bench.CODES:
        if code not in found:
            raise BenchError(f"code {code} is missing from the log")
        if code not in sweeps:
            raise BenchError(f"code {code} has no gain sweep")
        words = bench.values(found[code])
        outp, outn, emf, voltage, current = (bench.need(words, name, code) for name in POINT_VECTORS)
        output_noise = bench.need(words, "onoise_spectrum", code, real=True) ** 2
        try:
            results[code] = CodeResult(
                code=code,
                gain_db=gain_db(outp, outn, emf),
                f3db_mhz=f3db_mhz(*read_sweep(sweeps[code], code)),
                nf_db=noise_figure_db(output_noise, abs(outp - outn) / abs(emf)),
                s11_db=s11_db(voltage, current),
                cm_db=common_mode_db(outp, outn),
                m1_noise=m1_noise(words, devices, code),
                output_noise=output_noise)
        except (ValueError, ZeroDivisionError) as error:
            raise BenchError(f"code {code}: {error}") from None
        for name, value in dataclasses.asdict(results[code]).items():
            if isinstance(value, float) and not math.isfinite(value):
                raise BenchError(f"code {code}: {name} is {value}")
    unknown = sorted(set(found) - set(bench.CODES))
    if unknown:
        raise BenchError(f"the log holds codes outside 0 to 15: {unknown}")
    return results


# CHOICE

def choose(results):
    """The code with the least M1 noise at the output. Values within a relative 1e-9 tie, and the lower code wins."""
    ordered = sorted(results, key=lambda result: result.code)
    if not ordered:
        raise ValueError("no codes to choose from")
    if any(not math.isfinite(result.m1_noise) for result in ordered):
        raise ValueError("an M1 noise value is not a number")
    least = min(result.m1_noise for result in ordered)
    for result in ordered:
        if result.m1_noise - least <= TIE * max(abs(least), abs(result.m1_noise)):
            return result


# DECK

def m1_devices(subcircuits):
    """ngspice names of M1: every transistor of cg_stage with its drain and source on dcg and in."""
    if "cg_stage" not in subcircuits:
        raise BenchError("the netlist defines no cg_stage")
    ports = subcircuits["cg_stage"].ports
    if "dcg" not in ports or "in" not in ports:
        raise BenchError(f"cg_stage has the ports {' '.join(ports)}, without dcg and in")
    paths = netlist.instances_of(subcircuits, bench.TOP, bench.INSTANCE, "cg_stage")
    if not paths:
        raise BenchError(f"{bench.TOP} holds no instance of cg_stage")
    devices = [transistor.device for path in paths for transistor in netlist.flatten(subcircuits, "cg_stage", path, ports)
               if {transistor.nets["d"], transistor.nets["s"]} == {"dcg", "in"}]
    if not devices:
        raise BenchError("cg_stage has no transistor between dcg and in")
    return devices


def deck(setting, after_noise=None, closing=(), title="Semquell trim search"):
    """The search's deck. after_noise(code) gives lines to run on each code's noise plot, and closing lines follow the codes."""
    lines = bench.testbench(setting, f"{title}, corner {setting.corner}")
    lines += ["", ".control", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]
    for code in bench.CODES:
        lines += [
            *signal_point(code),
            SWEEP,
            "let sweep_gain = mag(v(outp) - v(outn)) / mag(v(src))",
            f"wrdata {sweep_file(code)} sweep_gain",
            f"noise v(outp,outn) vsrc lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g} 1",
            "print all",
            *(after_noise(code) if after_noise else []),
            "destroy all",
        ]
    lines += [*closing, ".endc", ".end"]
    return lines


def signal_point(code, marker=MARKER):
    """Control lines that select a code and print the 7 MHz response under its marker."""
    return ["", f"echo {marker} {code}", *bench.select_code(code), f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
            "let point_outp = v(outp)", "let point_outn = v(outn)", "let point_src = v(src)",
            "let point_in = v(in)", "let point_iin = i(vin)", f"print {' '.join(POINT_VECTORS)}"]


def sweep_file(code):
    return f"trim_sweep_{code}.txt"


def write_table(path, results, chosen):
    lines = ["code,gain_db,f3db_mhz,nf_db,s11_db,cm_db,m1_noise_v2_per_hz,output_noise_v2_per_hz,chosen"]
    for result in sorted(results.values(), key=lambda result: result.code):
        figures = ",".join(f"{getattr(result, name):.4f}" for name in FIGURES)
        lines.append(f"{result.code},{figures},{result.m1_noise:.6e},{result.output_noise:.6e},{int(result.code == chosen.code)}")
    path.write_text("\n".join(lines) + "\n")


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        subcircuits, _ = bench.read_circuit(setting)
        devices = m1_devices(subcircuits)
        text = bench.run(setting, "trim", deck(setting), MINUTES)
        if bench.FALLBACK.search(text):
            raise BenchError("an operating point fell back to ngspice's transient operating point")
        sweeps = {code: bench.written(setting.folder / sweep_file(code)) for code in bench.CODES}
        results = parse(text, sweeps, devices)
        chosen = choose(results.values())
        write_table(setting.folder / "trim_codes.csv", results, chosen)
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"# M1: {' '.join(devices)}")
    print(f"code = {chosen.code}")
    for name in FIGURES:
        print(f"{name} = {getattr(chosen, name):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
