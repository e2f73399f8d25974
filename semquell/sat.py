import dataclasses
import re
import sys

from . import bench, netlist
from .bench import BenchError

MARKER = "semquell sat code"
MINUTES = 15
LOGIC_NET = re.compile(r"(?:trim|sel)\w*|\w*_b|t\d(?:_[a-z])?")


@dataclasses.dataclass
class Margin:
    code: int
    device: str
    volts: float     # |vds| - |vdsat|
    vds: float
    vdsat: float


# SELECTION

def excluded(transistor):
    """Why a transistor is not meant to be saturated, judged by its nets alone, or None.

    A name of a net counts at every level of the hierarchy, so the local name inside a leaf
    cell and the name of the net it is wired to further up are both tested.
    """
    if any(LOGIC_NET.fullmatch(netlist.base(name)) for name in transistor.aliases["g"]):
        return "switch or logic"
    if transistor.nets["d"] == transistor.nets["s"]:
        return "MOS capacitor"
    if transistor.nets["g"] == transistor.nets["s"]:
        return "held off"
    return None


def split(transistors):
    """The transistors to check, and {device: reason} of those left out."""
    checked, left_out = [], {}
    for transistor in transistors:
        reason = excluded(transistor)
        if reason:
            left_out[transistor.device] = reason
        else:
            checked.append(transistor)
    return checked, left_out


def reversed_diodes(points, transistors):
    """Devices with the gate on the named source whose named source is the higher terminal at every code.

    Extraction may name a diode's drain as its source, and such a device conducts as a diode,
    so it is checked. Gate on the real (lower) source means held off.
    """
    found = []
    for transistor in transistors:
        sign = -1 if "pfet" in transistor.model else 1
        if all(sign * points[code][1][transistor.device][0] < 0 for code in points):
            found.append(transistor)
    return found


# LOG

def parse(text, devices):
    """{code: (vin, {device: (vds, vdsat)})} from the log. A transient fallback or a missing value is an error."""
    found = bench.blocks(text, MARKER)
    if bench.FALLBACK.search(text.split(f"{MARKER} ", 1)[0]):
        raise BenchError("an operating point fell back to ngspice's transient operating point before the first code")
    points = {}
    for code in bench.CODES:
        if code not in found:
            raise BenchError(f"code {code} is missing from the log")
        if any(bench.FALLBACK.search(line) for line in found[code]):
            raise BenchError(f"code {code}: the operating point fell back to ngspice's transient operating point")
        words = bench.values(found[code])
        vin = bench.need(words, "v(in)", code, real=True)
        values = {}
        for device in devices:
            values[device] = tuple(bench.need(words, f"@{device}[{name}]", code, real=True) for name in ("vds", "vdsat"))
        points[code] = (vin, values)
    unknown = sorted(set(found) - set(bench.CODES))
    if unknown:
        raise BenchError(f"the log holds codes outside 0 to 15: {unknown}")
    return points


def worst(points, devices):
    """The least |vds| - |vdsat| over every code and device. pfets and reversed devices read negative, so magnitudes are taken."""
    least = None
    for code in sorted(points):
        _, values = points[code]
        for device in devices:
            vds, vdsat = values[device]
            margin = Margin(code, device, abs(vds) - abs(vdsat), vds, vdsat)
            if least is None or margin.volts < least.volts:
                least = margin
    if least is None:
        raise ValueError("no transistor to check")
    return least


# DECK

def deck(setting, devices):
    lines = bench.testbench(setting, f"Semquell saturation check, corner {setting.corner}")
    lines += ["", ".control", "set numdgt=10"]
    for code in bench.CODES:
        lines += ["", f"echo {MARKER} {code}", *bench.select_code(code), "op", "print v(in)"]
        lines += [f"print @{device}[vds] @{device}[vdsat]" for device in devices]
    lines += [".endc", ".end"]
    return lines


def write_table(path, points, checked, left_out):
    lines = ["device,instance,cell,least_margin_mv,code,excluded"]
    for transistor in checked:
        margin = worst(points, [transistor.device])
        lines.append(f"{transistor.device},{transistor.instance},{transistor.cell},{margin.volts * 1e3:.1f},{margin.code},")
    lines += [f"{device},,,,,{reason}" for device, reason in left_out.items()]
    path.write_text("\n".join(lines) + "\n")


# MAIN

def main():
    try:
        setting = bench.setting_from_environment(cells=bench.arguments().cells)
        _, transistors = bench.read_circuit(setting)
        checked, left_out = split(transistors)
        gated = [transistor for transistor in transistors if left_out.get(transistor.device) == "held off"]
        if not checked:
            raise BenchError("no transistor is meant to be saturated")
        printed = [transistor.device for transistor in checked + gated]
        points = parse(bench.run(setting, "sat", deck(setting, printed), MINUTES), printed)
        for transistor in reversed_diodes(points, gated):
            checked.append(transistor)
            del left_out[transistor.device]
        devices = [transistor.device for transistor in checked]
        least = worst(points, devices)
        write_table(setting.folder / "sat_devices.csv", points, checked, left_out)
    except (BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"sat: {error}", file=sys.stderr)
        return 1
    reasons = list(left_out.values())
    print(f"# {len(devices)} transistors checked, {len(left_out)} left out: "
          + (", ".join(f"{reasons.count(reason)} {reason}" for reason in sorted(set(reasons))) or "none"))
    print(f"# margin set by {least.device} at code {least.code}: vds {least.vds:.4f} V, vdsat {least.vdsat:.4f} V")
    print(f"margin_mv = {least.volts * 1e3:.1f}")
    print(f"vin_v = {points[least.code][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
