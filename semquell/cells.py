"""SPICE netlist of a synthesised standard-cell netlist, on the kit's cell subcircuits, for transistor-level runs."""
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.M)
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)


class CellError(Exception):
    pass


def cell_ports(library_text):
    """{cell: [port, ...]} from the .subckt lines of the kit's cell SPICE."""
    ports = {}
    for line in library_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def node(name):
    """A SPICE node for a Verilog bit: t[3] becomes t_3, escaped names lose their backslash."""
    name = name.strip().lstrip("\\")
    if name in CONSTANTS:
        return CONSTANTS[name]
    return re.sub(r"\[(\d+)\]$", r"_\1", name).replace("[", "_").replace("]", "").replace(".", "_")


def module_ports(text):
    """Port bits of the module in declaration order, each bus from its left index to its right."""
    bits = []
    for direction, left, right, name in PORT.findall(text):
        if left:
            step = 1 if int(right) >= int(left) else -1
            bits += [(direction, f"{name}[{index}]") for index in range(int(left), int(right) + step, step)]
        else:
            bits.append((direction, name))
    if not bits:
        raise CellError("the netlist declares no ports")
    return bits


def convert(verilog_text, library_text, name):
    """SPICE lines of a .subckt NAME with the module's port bits, then vdd and vss."""
    library = cell_ports(library_text)
    ports = module_ports(verilog_text)
    port_nodes = [node(bit) for _, bit in ports]

    # NETS JOINED BY ASSIGN
    # Each group is named after a constant or a port where it has one, so no element joins two names.
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    def rank(net):
        return 0 if net in ("vdd", "vss") else 1 if net in port_nodes else 2

    for target, source in ASSIGN.findall(verilog_text):
        first, second = sorted((find(node(target)), find(node(source))), key=rank)
        if first != second:
            if rank(first) == rank(second) < 2:
                raise CellError(f"assign joins {first} and {second}, which both need their own name")
            group[second] = first

    def resolve(bit):
        return find(node(bit))

    lines = [f".subckt {name} {' '.join(port_nodes)} vdd vss"]
    joined = [net for net in port_nodes if resolve(net) != net]
    if joined:
        raise CellError(f"ports {joined} are tied to constants or to other ports")
    instances = INSTANCE.findall(verilog_text)
    if not instances:
        raise CellError("the netlist holds no kit cell")
    for cell, instance, body in instances:
        if cell not in library:
            raise CellError(f"{cell} of {instance} is not in the cell library")
        connections = {pin: resolve(net) for pin, net in CONNECTION.findall(body)}
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and connections[pin]:
                nodes.append(connections[pin])
            else:
                raise CellError(f"pin {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{node(instance).strip('_')}_{len(lines)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m semquell.cells NETLIST.v CELLS.spice SUBCKT OUT.spice", file=sys.stderr)
        return 2
    verilog, library, name, output = argv
    try:
        lines = convert(Path(verilog).read_text(), Path(library).read_text(), name)
    except (CellError, OSError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"{output}: {len(lines) - 2} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
