import dataclasses
import re
from pathlib import Path

KIT_FET = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_\w+")
GLOBAL_NETS = {"0", "gnd"}


class NetlistError(Exception):
    pass


class MissingCell(NetlistError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Transistor:
    """One MOSFET of the flattened circuit, as ngspice names it."""

    device: str            # ngspice device name (m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8)
    instance: str          # hierarchical instance path (xdut.xcg.xm1)
    model: str
    cell: str              # subcircuit that holds the transistor
    nets: dict             # d g s b: net names resolved to the top
    aliases: dict          # d g s b: every name the net has on the way up


def base(net):
    """The net that a piece of an RC extraction (NET__piece) belongs to."""
    return net.split("__", 1)[0] or net


def cards(text):
    """Logical lines of a SPICE text, lower case, with comments and continuations folded."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def _words(card):
    # Expressions in braces or quotes can hold blanks, so they go first.
    card = re.sub(r"\{[^}]*\}|'[^']*'", "expr", card)
    card = re.sub(r"\s*=\s*", "=", card)
    return card.split()


def _nodes_and_name(words):
    plain = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    return plain


def parse(text, known=None, folder=None):
    """Subcircuits of a SPICE text by name. A name already in known keeps its first definition, as ngspice does."""
    found = {} if known is None else known
    stack = []
    for card in cards(text):
        words = _words(card)
        head = words[0]
        if head in (".include", ".inc"):
            path = Path(card.split(None, 1)[1].strip().strip("\"'"))
            if folder is not None and not path.is_absolute():
                path = Path(folder) / path
            parse(path.read_text(errors="replace"), found, path.parent)
        elif head == ".subckt":
            plain = _nodes_and_name(words)
            if not plain:
                raise NetlistError(f"a .subckt card has no name: {card}")
            stack.append(Subcircuit(plain[0], plain[1:]))
        elif head == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            done = stack.pop()
            found.setdefault(done.name, done)
        elif stack and head[0] in "xm":
            plain = _nodes_and_name(words)
            if head[0] == "m":
                if len(plain) < 5:
                    raise NetlistError(f"a MOSFET card needs four nodes and a model: {card}")
                stack[-1].elements.append(Element(head, plain[:4], plain[4]))
            else:
                if len(plain) < 2:
                    raise NetlistError(f"a subcircuit instance needs nodes and a name: {card}")
                stack[-1].elements.append(Element(head, plain[:-1], plain[-1]))
    if stack:
        raise NetlistError(f"subcircuit {stack[-1].name} has no .ends")
    return found


def read(*paths):
    """Subcircuits of several files, the first definition of a name winning."""
    found = {}
    for path in paths:
        path = Path(path)
        parse(path.read_text(errors="replace"), found, path.parent)
    return found


def flatten(subcircuits, top, instance, nets):
    """Every MOSFET under one instance of top, its nets bound to the given top-level nets."""
    if top not in subcircuits:
        raise MissingCell(f"subcircuit {top} is not defined")
    ports = subcircuits[top].ports
    if len(nets) != len(ports):
        raise NetlistError(f"{top} has {len(ports)} ports, not {len(nets)}")
    found = []
    bound = {port: (net, [net]) for port, net in zip(ports, nets)}
    _walk(subcircuits, top, instance, bound, found, [])
    return found


def _walk(subcircuits, name, path, bound, found, parents):
    if name in parents:
        raise NetlistError(f"subcircuit {name} contains itself")
    cell = subcircuits[name]

    def resolve(net):
        whole = base(net)
        if whole in bound:
            top, names = bound[whole]
            return top, [net, *names]
        if whole in GLOBAL_NETS:
            return whole, [net]
        return f"{path}.{whole}", [net]

    for element in cell.elements:
        if element.name[0] == "m":
            _add(found, f"m.{path}.{element.name}", f"{path}.{element.name}", element, name, resolve)
        elif KIT_FET.fullmatch(element.model):
            if len(element.nodes) != 4:
                raise NetlistError(f"{path}.{element.name} of {element.model} needs four nodes")
            _add(found, f"m.{path}.{element.name}.m{element.model}", f"{path}.{element.name}", element, name, resolve)
        elif element.model in subcircuits:
            inner = subcircuits[element.model]
            if len(inner.ports) != len(element.nodes):
                raise NetlistError(f"{path}.{element.name}: {element.model} has {len(inner.ports)} ports, not {len(element.nodes)}")
            below = {port: resolve(net) for port, net in zip(inner.ports, element.nodes)}
            _walk(subcircuits, element.model, f"{path}.{element.name}", below, found, [*parents, name])
        elif not element.model.startswith("sky130_fd_pr__"):
            raise MissingCell(f"{path}.{element.name} instantiates {element.model}, which no netlist defines")


def _add(found, device, instance, element, cell, resolve):
    resolved = {terminal: resolve(net) for terminal, net in zip("dgsb", element.nodes)}
    found.append(Transistor(device, instance, element.model, cell,
                            {terminal: net for terminal, (net, _) in resolved.items()},
                            {terminal: names for terminal, (_, names) in resolved.items()}))


def instances_of(subcircuits, top, instance, wanted):
    """Hierarchical paths of every instance of the subcircuit wanted under one instance of top."""
    paths = []

    def walk(name, path):
        for element in subcircuits[name].elements:
            if element.name[0] == "x" and element.model in subcircuits:
                if element.model == wanted:
                    paths.append(f"{path}.{element.name}")
                else:
                    walk(element.model, f"{path}.{element.name}")

    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    walk(top, instance)
    return paths
