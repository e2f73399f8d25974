import argparse
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from . import netlist

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
CODES = range(16)
TOP = "lna"
INSTANCE = "xdut"
MODEL_INSTANCE = "ndut"
STEP_LINES = range(1, 8)
TOP_NETS = ["vdd", "vss", "in", "outp", "outn", "iref", "trim0", "trim1", "trim2", "trim3", *(f"t{line}" for line in STEP_LINES)]
SOURCE_OHMS = 500.0

ERROR = re.compile(r"^\s*(?:(?:error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
                   r"^\s*too (?:few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"warning from checkvalid|is not available or has zero length|no such vector", re.I | re.M)
FALLBACK = re.compile(r"transient op", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
ASSIGNMENT = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Setting:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    cells: list = dataclasses.field(default_factory=list)   # netlists of the blocks that signoff does not supply

    @property
    def top_file(self):
        return self.root / "spice" / f"{TOP}.spice"


def arguments(argv=None):
    """The command line of a bench: --cells names netlist files of blocks that the configuration does not list."""
    parser = _Arguments(add_help=False, allow_abbrev=False)
    parser.add_argument("--cells", nargs="+", default=[])
    found, unknown = parser.parse_known_args(argv)
    if unknown:
        raise BenchError(f"unknown arguments: {' '.join(unknown)}")
    return found


class _Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(f"command line: {message}")


def setting_from_environment(environment=None, cells=()):
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff, or set them by hand")
    setting = Setting(Path.cwd(), Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                      Path(environment["SIGNOFF_NETLIST"]), environment.get("SIGNOFF_CORNER", "?"),
                      [Path(cell).resolve() for cell in cells])
    for path in (setting.header, setting.netlist, setting.top_file, *setting.cells):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    setting.folder.mkdir(parents=True, exist_ok=True)
    return setting


def read_circuit(setting):
    """Subcircuits of the cells and the top, and every transistor under the amplifier.

    A block defined in two of the netlist files is an error, so that a drawn block can never
    be simulated from a stale or schematic copy by accident.
    """
    subcircuits, owner = {}, {}
    for path in (setting.netlist, *setting.cells):
        for name, cell in netlist.read(path).items():
            if name in owner:
                raise BenchError(f"{name} is defined in both {owner[name]} and {path}")
            owner[name] = path
            subcircuits[name] = cell
    for name, cell in netlist.read(setting.top_file).items():
        subcircuits.setdefault(name, cell)
    try:
        transistors = netlist.flatten(subcircuits, TOP, INSTANCE, TOP_NETS)
    except netlist.MissingCell as error:
        raise BenchError(f"{error}: the bench's cell list must name every leaf cell under {TOP}") from None
    return subcircuits, transistors


def circuit_files(setting):
    """Include cards of the blocks that the run supplies, and of those named on the command line."""
    return [f'.include "{setting.netlist}"', *(f'.include "{path}"' for path in setting.cells)]


def trim_drive():
    """The trim bits, from parameters bit0 to bit3 through 1 kohm, so that alterparam can step the code."""
    lines = []
    for bit in range(4):
        lines += [f"vtrim{bit} trim_drive{bit} 0 {{vdd*bit{bit}}}", f"rtrim{bit} trim_drive{bit} trim{bit} 1k"]
    return lines


def columns(text, what, least=2):
    """The two columns of a wrdata file with a header line."""
    firsts, seconds = [], []
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{what}: line '{line.strip()}' does not hold two columns")
        firsts.append(number(words[0], f"{what}: first column"))
        seconds.append(number(words[1], f"{what}: second column"))
    if len(firsts) < least:
        raise BenchError(f"{what} holds {len(firsts)} points, fewer than {least}")
    return firsts, seconds


def step_drive():
    """The time-gain lines, low from parameters line1 to line7 through 1 kohm, so that alterparam can step them."""
    lines = []
    for line in STEP_LINES:
        lines += [f"vstep{line} step_drive{line} 0 {{vdd*line{line}}}", f"rstep{line} step_drive{line} t{line} 1k"]
    return lines


def named_columns(text, header, where):
    """{name: values} of a wrdata file whose first line names its columns, all of them real numbers."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != header:
        found = " ".join(lines[0]) if lines else ""
        raise BenchError(f"{where}: the header is '{found}', not '{' '.join(header)}'")
    columns = {name: [] for name in header}
    for words in lines[1:]:
        if len(words) != len(header):
            raise BenchError(f"{where}: line '{' '.join(words)}' has {len(words)} columns, not {len(header)}")
        for name, word in zip(header, words):
            value = number(word, f"{where}: {name}")
            if isinstance(value, complex):
                raise BenchError(f"{where}: {name} = {word} should be real")
            columns[name].append(value)
    return columns


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def testbench(setting, title, model=None, code=0):
    """Cards around the amplifier at a code. The trim bits are parameters so that alterparam and reset step the code in one run.

    With model = (card lines, model name) the amplifier is the Verilog-A model instead of the transistors.
    """
    circuit = list(model[0]) if model else [*circuit_files(setting), f'.include "{setting.top_file}"']
    lines = [
        title,
        f'.include "{setting.header}"',
        *circuit,
        "",
        "* SUPPLIES AND REFERENCE",
        f".param {' '.join(f'bit{bit}={value}' for bit, value in enumerate(bits(code)))}",
        f".param {' '.join(f'line{line}=0' for line in STEP_LINES)}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ireference vdd iref 10u",
        "",
        "* SOURCE",
        "vsrc src 0 dc 0 ac 1",
        f"rsource src source_out {SOURCE_OHMS:g} noisy=0",
        "cblock source_out in_feed 1n",
        "vin in_feed in 0",
        "",
        "* TRIM BITS",
        *trim_drive(),
        "",
        "* TIME-GAIN LINES, STEP 0",
        *step_drive(),
        "",
        "* AMPLIFIER AND LOADS",
        f"{MODEL_INSTANCE} {' '.join(TOP_NETS)} {model[1]}" if model else f"{INSTANCE} {' '.join(TOP_NETS)} {TOP}",
        "cloadp outp 0 10p",
        "cloadn outn 0 10p",
    ]
    return lines


def select_code(code):
    """Control lines that set the trim bits of one code and rebuild the circuit."""
    return [*(f"alterparam bit{bit}={value}" for bit, value in enumerate(bits(code))), "reset"]


def run(setting, name, deck, minutes):
    """Write the deck and its .spiceinit into the run folder, run ngspice there and return the log text."""
    folder = setting.folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text("\n".join(deck) + "\n")
    log_path.unlink(missing_ok=True)
    with open(folder / f"{name}.out", "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran longer than {minutes} minutes on {deck_path}") from None
    text = read_log(log_path)
    console = (folder / f"{name}.out").read_text(errors="replace")
    check_log(console, folder / f"{name}.out")
    check_log(text, log_path)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log_path}")
    return text


def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the log {path}: {error.strerror}") from None
    if not text.strip():
        raise BenchError(f"the log {path} is empty")
    return text


def written(path):
    """Text of a file that a run should have written; a missing or empty file is an error."""
    if not Path(path).is_file():
        raise BenchError(f"ngspice wrote no {path}")
    return read_log(path)


def check_log(text, where="the log"):
    found = ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reported an error in {where}: {line[:200]}")


def blocks(text, marker, label="code"):
    """Split a log at the lines 'MARKER N' into {N: lines}. An N that appears twice is an error; label names N in it."""
    found, current = {}, None
    pattern = re.compile(rf"^{re.escape(marker)} (\d+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            current = int(match[1])
            if current in found:
                raise BenchError(f"{label} {current} appears twice in the log")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def values(lines):
    """{name: word} of the lines 'name = word' that print writes; a complex value reads 're,im'."""
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    return found


def assignments(text, what, names=None):
    """{name: word} of the lines 'name = word' of a tool's log, of the given names or of all. A name twice is an error."""
    found = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line.strip())
        if not match or (names is not None and match[1] not in names):
            continue
        if match[1] in found:
            raise BenchError(f"{what}: {match[1]} appears twice")
        found[match[1]] = match[2]
    return found


def number(word, name="value"):
    parts = word.split(",")
    try:
        if len(parts) == 1:
            value = float(parts[0])
        elif len(parts) == 2:
            value = complex(float(parts[0]), float(parts[1]))
        else:
            raise ValueError
    except ValueError:
        raise BenchError(f"{name} = {word} is not a number") from None
    if not math.isfinite(abs(value)):
        raise BenchError(f"{name} is {word}")
    return value


def need(found, name, code, real=False, label="code"):
    """The number printed as name in the block of code N; label names N in the errors."""
    if name not in found:
        raise BenchError(f"{label} {code}: {name} is missing from the log")
    value = number(found[name], f"{label} {code}: {name}")
    if real and isinstance(value, complex):
        raise BenchError(f"{label} {code}: {name} = {found[name]} should be real")
    return value
