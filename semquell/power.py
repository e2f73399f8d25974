import sys

from . import bench, netlist
from .bench import BenchError

MINUTES = 10
TOP_CODE = 15
BIAS = "bias"
# The constant-gm reference's output nfet: gate on na, drain and source on dgm and sgm.
REFERENCE_GATE = "na"
REFERENCE_CHANNEL = {"dgm", "sgm"}
FIGURES = ("power_mw", "drift_pct", "startup_ua")


# REFERENCE FINGERS

def reference_fingers(subcircuits):
    """ngspice device names of every finger of the reference's output nfet.

    An extraction splits the device into fingers and turns some of them round, so each finger
    is found by its nets. ngspice gives a turned finger's id with the same sign as the others.
    """
    if BIAS not in subcircuits:
        raise BenchError(f"the netlist defines no {BIAS}")
    paths = netlist.instances_of(subcircuits, bench.TOP, bench.INSTANCE, BIAS)
    if len(paths) != 1:
        raise BenchError(f"{bench.TOP} holds {len(paths)} instances of {BIAS}, not one")
    path = paths[0]
    ports = subcircuits[BIAS].ports
    local = {f"{path}.{net}": net for net in (REFERENCE_GATE, *REFERENCE_CHANNEL)}
    fingers = []
    for transistor in netlist.flatten(subcircuits, BIAS, path, ports):
        nets = {terminal: local.get(net, net) for terminal, net in transistor.nets.items()}
        if nets["g"] == REFERENCE_GATE and {nets["d"], nets["s"]} == REFERENCE_CHANNEL:
            fingers.append(transistor.device)
    if not fingers:
        raise BenchError(f"{BIAS} has no transistor with its gate on {REFERENCE_GATE} between dgm and sgm")
    return fingers


def current_expression(fingers):
    return " + ".join(f"@{device}[id]" for device in fingers)


# DECK

def deck(setting, fingers):
    """Supply and reference ramped from zero over 10 us, code 15, step 0, the input terminated."""
    lines = [f"Semquell supply power at code {TOP_CODE}, supply and reference ramped from zero, corner {setting.corner}",
             f'.include "{setting.header}"', *bench.circuit_files(setting), f'.include "{setting.top_file}"', "",
             "vsupply vdd 0 pwl(0 0 10u {vdd})", "vground vss 0 0", "ireference vdd iref pwl(0 0 10u 10u)", "",
             "vsrc src 0 0", f"rsource src source_out {bench.SOURCE_OHMS:g}", "cblock source_out in 1n", ""]
    lines += [f"rtrim{bit} vdd trim{bit} 1k" for bit in range(4)]
    lines += [f"rstep{line} 0 t{line} 1k" for line in bench.STEP_LINES]
    lines += ["", f"{bench.INSTANCE} {' '.join(bench.TOP_NETS)} {bench.TOP}", "cloadp outp 0 10p", "cloadn outn 0 10p", "",
              ".control", "set numdgt=8",
              f"save vsupply#branch v(vdd) {' '.join(f'@{device}[id]' for device in fingers)}",
              "tran 20n 150u 0 20n",
              "let psupply = -v(vdd) * vsupply#branch",
              "meas tran pavg avg psupply from=130u to=150u",
              "meas tran pearly avg psupply from=110u to=120u",
              f"let reference = {current_expression(fingers)}",
              "meas tran startup avg reference from=130u to=150u",
              "let power_mw = pavg * 1e3",
              "let drift_pct = 100 * (pavg - pearly) / pavg",
              "let startup_ua = startup * 1e6",
              *(f"print {name}" for name in FIGURES),
              ".endc", ".end"]
    return lines


def figures(text):
    """{name: value} of the printed figures; each must be there once and be a real number."""
    found = bench.values(text.splitlines())
    return {name: bench.need(found, name, TOP_CODE, real=True) for name in FIGURES}


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        subcircuits, _ = bench.read_circuit(setting)
        fingers = reference_fingers(subcircuits)
        result = figures(bench.run(setting, "power", deck(setting, fingers), MINUTES))
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"# reference fingers: {len(fingers)}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
