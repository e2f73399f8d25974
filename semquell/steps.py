import dataclasses
import math
import sys

from . import bench, netlist, steptone, trim
from .bench import BenchError
from .steptone import STEP_DB

STEPS = range(8)
START = "semquell steps start"
CHOICE = "semquell steps code"
MARKER = "semquell steps step"
MINUTES = 30
POINT_VECTORS = ("point_outp", "point_outn", "point_src")
# BSIM4 noise generators of one transistor, as .noise names them in its summary
GENERATORS = ("id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


@dataclasses.dataclass
class StepResult:
    step: int
    gain_db: float
    error_db: float      # gain against the step-0 gain less 3 dB a step
    nf_db: float
    cm_db: float
    f3db_mhz: float


# FIGURES

def step_errors(gains):
    """Error of each step's gain from step 0's gain less 3 dB a step, in dB; positive is too much gain."""
    if len(gains) < 2:
        raise ValueError("a step error needs step 0 and at least one more step")
    return [gain - (gains[0] - STEP_DB * step) for step, gain in enumerate(gains)]


def worst_error(results):
    """The step whose error is largest in magnitude. Equal magnitudes go to the lower step."""
    by_step = {result.step: result for result in results}
    step, _ = steptone.worst_error({step: result.error_db for step, result in by_step.items()})
    return by_step[step]


def worst_common_mode(results):
    return max(sorted(results, key=lambda result: result.step), key=lambda result: result.cm_db)


def least_bandwidth(results):
    return min(sorted(results, key=lambda result: result.step), key=lambda result: result.f3db_mhz)


# LOG

def split(text):
    """The trim search's part of the log and the steps' part."""
    if text.count(START) != 1:
        raise BenchError(f"the log holds '{START}' {text.count(START)} times, not once")
    return tuple(text.split(START))


def code_in_run(text):
    """The code that ngspice picked for the steps, from the steps' part of the log."""
    found = [line.split()[-1] for line in text.splitlines() if line.startswith(CHOICE)]
    if len(found) != 1:
        raise BenchError(f"the steps' code appears {len(found)} times in the log, not once")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"the steps' code '{found[0]}' is not a number") from None


def parse(text, sweeps):
    """[StepResult] of the steps' part of the log and {step: sweep text}. Every step must be there."""
    found = bench.blocks(text, MARKER, label="step")
    rows = []
    for step in STEPS:
        if step not in found:
            raise BenchError(f"step {step} is missing from the log")
        if step not in sweeps:
            raise BenchError(f"step {step} has no gain sweep")
        words = bench.values(found[step])
        outp, outn, emf = (bench.need(words, name, step, label="step") for name in POINT_VECTORS)
        output_noise = bench.need(words, "onoise_spectrum", step, real=True, label="step") ** 2
        try:
            gain = abs(outp - outn) / abs(emf)
            rows.append((step, trim.gain_db(outp, outn, emf), trim.noise_figure_db(output_noise, gain),
                         trim.common_mode_db(outp, outn), trim.f3db_mhz(*bench.columns(sweeps[step], f"step {step}: sweep"))))
        except (ValueError, ZeroDivisionError) as error:
            raise BenchError(f"step {step}: {error}") from None
    unknown = sorted(set(found) - set(STEPS))
    if unknown:
        raise BenchError(f"the log holds steps outside 0 to 7: {unknown}")
    errors = step_errors([row[1] for row in rows])
    results = [StepResult(step, gain, error, nf, cm, f3db) for (step, gain, nf, cm, f3db), error in zip(rows, errors)]
    for result in results:
        for name, value in dataclasses.asdict(result).items():
            if not math.isfinite(value):
                raise BenchError(f"step {result.step}: {name} is {value}")
    return results


# DECK

def m1_noise_lines(devices):
    """Control lines that leave M1's output noise power of the current noise plot in m1_now."""
    lines = ["let m1_now = 0"]
    for device in devices:
        terms = " + ".join(f"onoise.{device}.{generator}^2" for generator in GENERATORS)
        lines.append(f"let m1_now = m1_now + {terms}")
    return lines


def choice_lines(devices):
    """The trim search's choice, made inside ngspice so that the steps run on the same die.

    The rule is the search's own (least M1 noise, the lower code within a relative 1e-9), and
    the code is checked against the search's choice in Python afterwards.
    """
    def after_noise(code):
        lines = m1_noise_lines(devices)
        chosen = [f"set best_code = {code}", *(f"set best_bit{bit} = {value}" for bit, value in enumerate(bench.bits(code))),
                  "set best_m1 = $&m1_now"]
        if code == 0:
            return lines + chosen
        return lines + [f"let best_m1 = $best_m1", f"if m1_now < best_m1 - {trim.TIE:g} * best_m1", *chosen, "end"]
    return after_noise


def step_lines():
    lines = ["", f"echo {START}", f"echo {CHOICE} $best_code", *(f"alterparam bit{bit}=$best_bit{bit}" for bit in range(4))]
    for step in STEPS:
        lines += [
            "",
            f"echo {MARKER} {step}",
            *(f"alterparam line{line}={int(line <= step)}" for line in bench.STEP_LINES),
            "reset",
            f"ac lin 1 {trim.SIGNAL_HZ:g} {trim.SIGNAL_HZ:g}",
            "let point_outp = v(outp)", "let point_outn = v(outn)", "let point_src = v(src)",
            f"print {' '.join(POINT_VECTORS)}",
            trim.SWEEP,
            "let sweep_gain = mag(v(outp) - v(outn)) / mag(v(src))",
            f"wrdata {sweep_file(step)} sweep_gain",
            f"noise v(outp,outn) vsrc lin 1 {trim.SIGNAL_HZ:g} {trim.SIGNAL_HZ:g}",
            "print onoise_spectrum",
            "destroy all",
        ]
    return lines


def deck(setting, devices):
    return trim.deck(setting, after_noise=choice_lines(devices), closing=step_lines(), title="Semquell time-gain steps")


def sweep_file(step):
    return f"steps_sweep_{step}.txt"


def write_table(path, code, results):
    lines = ["code,step,gain_db,error_db,nf_db,cm_db,f3db_mhz"]
    lines += [f"{code},{result.step},{result.gain_db:.4f},{result.error_db:.4f},{result.nf_db:.4f},{result.cm_db:.4f},{result.f3db_mhz:.4f}"
              for result in results]
    path.write_text("\n".join(lines) + "\n")


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        subcircuits, _ = bench.read_circuit(setting)
        devices = trim.m1_devices(subcircuits)
        text = bench.run(setting, "steps", deck(setting, devices), MINUTES)
        if bench.FALLBACK.search(text):
            raise BenchError("an operating point fell back to ngspice's transient operating point")
        search, stepping = split(text)
        sweeps = {code: bench.written(setting.folder / trim.sweep_file(code)) for code in bench.CODES}
        chosen = trim.choose(trim.parse(search, sweeps, devices).values())
        code = code_in_run(stepping)
        if code != chosen.code:
            raise BenchError(f"ngspice stepped code {code}, but the trim search chooses code {chosen.code}")
        results = parse(stepping, {step: bench.written(setting.folder / sweep_file(step)) for step in STEPS})
        write_table(setting.folder / "steps.csv", code, results)
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    error, common_mode, bandwidth = worst_error(results), worst_common_mode(results), least_bandwidth(results)
    print(f"# code {code}")
    for result in results:
        print(f"# step {result.step}: gain {result.gain_db:.3f} dB, error {result.error_db:+.3f} dB, nf {result.nf_db:.3f} dB, "
              f"cm {result.cm_db:.2f} dB, f3db {result.f3db_mhz:.2f} MHz")
    print(f"# worst error at step {error.step}, common mode at step {common_mode.step}, bandwidth at step {bandwidth.step}")
    print(f"worst_step_error_db = {abs(error.error_db):.4f}")
    print(f"worst_cm_db = {common_mode.cm_db:.4f}")
    print(f"least_f3db_mhz = {bandwidth.f3db_mhz:.4f}")
    print(f"nf_step0_db = {results[0].nf_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
