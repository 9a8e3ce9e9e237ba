"""xschem views of the op-amp's SPICE netlist, and their comparison with it in netgen."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tilemint import spice
from tilemint.tech import kit_root

XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"
KIT_PREFIX = "sky130_fd_pr__"
NAME = re.compile(r"[A-Za-z0-9_]+$")

# netgen compares W, L and nf within this relative tolerance. The views copy the
# numbers as text, so any difference above rounding is a real one.
TOLERANCE = 1e-6


class SchematicError(Exception):
    """A netlist, view or tool output that cannot be used. The check fails on it."""


class ReportError(SchematicError):
    """A netgen report that cannot be read."""


# Kit devices

@dataclass(frozen=True)
class KitDevice:
    model: str  # the kit's short name, such as nfet_01v8_lvt
    parameters: dict  # SPICE key (lower case) to the symbol's attribute
    fixed: str  # further attributes of the symbol instance
    integers: tuple = ()  # keys that must be whole numbers

    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model}.sym"


MOS_PARAMETERS = {"w": "W", "l": "L", "nf": "nf"}
RESISTOR_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
KIT_DEVICES = {device.model: device for device in (
    KitDevice("nfet_01v8_lvt", MOS_PARAMETERS, "mult=1", ("nf",)),
    KitDevice("pfet_01v8_lvt", MOS_PARAMETERS, "mult=1", ("nf",)),
    KitDevice("cap_mim_m3_1", {"w": "W", "l": "L"}, "MF=1"),
    *(KitDevice(f"res_xhigh_po_{width}", {"l": "L"}, "mult=1") for width in RESISTOR_WIDTHS),
    KitDevice("res_generic_nd", {"w": "W", "l": "L"}, "mult=1"),
)}


def kit_device(cell):
    """The kit device that a SPICE call names, or None for a subcircuit call."""
    if not cell.lower().startswith(KIT_PREFIX):
        return None
    device = KIT_DEVICES.get(cell.lower()[len(KIT_PREFIX):])
    if device is None:
        raise SchematicError(f"{cell} is no kit device that the schematic views draw")
    return device


def xschem_library():
    return kit_root() / "libs.tech" / "xschem"


@dataclass
class Symbol:
    pins: list  # (name, x, y) in netlist order
    width: int
    height: int
    left: int  # x of the leftmost pin
    top: int  # y of the topmost pin


def read_symbol_pins(path):
    """Pins of an xschem symbol, (name, x, y) at their centres, in netlist order."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"symbol {path} is missing")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        fields = line.split(maxsplit=6)
        name = re.search(r"\bname=(\S+?)[\s}]", fields[-1]) if len(fields) == 7 else None
        if name is None:
            raise SchematicError(f"{path}:{number}: a pin without a name: {line}")
        x = (float(fields[2]) + float(fields[4])) / 2
        y = (float(fields[3]) + float(fields[5])) / 2
        pins.append((name.group(1), round(x), round(y)))
    if not pins:
        raise SchematicError(f"{path} has no pins")
    return pins


def symbol_outline(pins):
    xs = [x for _, x, _ in pins]
    ys = [y for _, _, y in pins]
    return Symbol(pins, max(xs) - min(xs), max(ys) - min(ys), min(xs), min(ys))


# SPICE netlist

@dataclass
class Instance:
    name: str  # as written, X...
    nodes: list
    cell: str  # kit model (sky130_fd_pr__...) or subcircuit name
    parameters: dict  # lower-case key to the value as written
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    top: str
    subcircuits: dict  # name to Subcircuit, in file order

    def models(self):
        """Kit devices used anywhere, by short name."""
        return sorted({kit_device(i.cell).model for s in self.subcircuits.values()
                       for i in s.instances if kit_device(i.cell)})


def _statements(path):
    """(line number, text) of each statement, continuation lines joined, comments dropped."""
    try:
        return spice.statements(path.read_text())
    except spice.SpiceError as error:
        raise SchematicError(f"{path}:{str(error).removeprefix('line ')}") from None


def _check_name(path, number, kind, name):
    if not NAME.match(name):
        raise SchematicError(f"{path}:{number}: {kind} {name!r} is not a plain name of letters, digits and _")


def _number(path, number, instance, key, text, whole):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0 or (whole and value != int(value)):
        kind = "a whole number" if whole else "a positive number"
        raise SchematicError(f"{path}:{number}: {instance} has {key}={text}, which is not {kind}")


def _instance(path, number, tokens):
    name = tokens[0]
    _check_name(path, number, "instance", name)
    if len(name) < 2:
        raise SchematicError(f"{path}:{number}: instance name {name!r} is too short")
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SchematicError(f"{path}:{number}: {name} has a parameter without key or value: {token}")
            if key.lower() in parameters:
                raise SchematicError(f"{path}:{number}: {name} repeats {key}")
            parameters[key.lower()] = value
        elif parameters:
            raise SchematicError(f"{path}:{number}: {name} has a node or cell after its parameters: {token}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise SchematicError(f"{path}:{number}: {name} has no nodes")
    *nodes, cell = positional
    for node in nodes:
        _check_name(path, number, "net", node)
    _check_name(path, number, "cell", cell)
    return Instance(name, nodes, cell, parameters, number)


def read_netlist(path, top="opamp"):
    """The subcircuits of a netlist written to the op-amp's conventions: kit devices
    and calls of subcircuits only, each subcircuit used under `top`. Anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"netlist {path} is missing")
    subcircuits = {}
    current = None
    statements = _statements(path)
    for index, (number, line) in enumerate(statements):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{path}:{number}: .subckt inside {current.name}")
            if len(tokens) < 3 or any("=" in token for token in tokens):
                raise SchematicError(f"{path}:{number}: expected `.subckt NAME PORT...` without parameters")
            for name in tokens[1:]:
                _check_name(path, number, "name", name)
            name, ports = tokens[1], tokens[2:]
            if name.lower() in {s.lower() for s in subcircuits}:
                raise SchematicError(f"{path}:{number}: subcircuit {name} is defined twice")
            if len({p.lower() for p in ports}) != len(ports):
                raise SchematicError(f"{path}:{number}: {name} repeats a port")
            current = Subcircuit(name, ports)
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}:{number}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                raise SchematicError(f"{path}:{number}: `{line}` does not close {current.name}")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end" and index == len(statements) - 1 and current is None:
            pass
        elif keyword.startswith("x"):
            if current is None:
                raise SchematicError(f"{path}:{number}: {tokens[0]} stands outside any subcircuit")
            instance = _instance(path, number, tokens)
            if instance.name.lower() in {i.name.lower() for i in current.instances}:
                raise SchematicError(f"{path}:{number}: {current.name} has two instances named {instance.name}")
            current.instances.append(instance)
        else:
            raise SchematicError(f"{path}:{number}: `{line}` is neither a subcircuit card nor an X call of a "
                                 "kit device or subcircuit")
    if current is not None:
        raise SchematicError(f"{path}: {current.name} has no .ends")

    netlist = Netlist(path, top, subcircuits)
    _check_calls(netlist)
    return netlist


def _check_calls(netlist):
    path, subcircuits = netlist.path, netlist.subcircuits
    if netlist.top not in subcircuits:
        raise SchematicError(f"{path} defines no subcircuit {netlist.top}")
    for subcircuit in subcircuits.values():
        if not subcircuit.instances:
            raise SchematicError(f"{path}: {subcircuit.name} holds no devices")
        for instance in subcircuit.instances:
            where = f"{path}:{instance.line}: {instance.name}"
            try:
                device = kit_device(instance.cell)
            except SchematicError as error:
                raise SchematicError(f"{where}: {error}") from None
            if device is None:
                callee = subcircuits.get(instance.cell)
                if callee is None:
                    raise SchematicError(f"{where} calls {instance.cell}, which is not defined in the file")
                if instance.parameters:
                    keys = " ".join(instance.parameters)
                    raise SchematicError(f"{where} gives {keys} to subcircuit {callee.name}; instances of our "
                                         "own subcircuits carry no parameters, repeated instances stand for m=")
                if len(instance.nodes) != len(callee.ports):
                    raise SchematicError(f"{where} has {len(instance.nodes)} nodes, {callee.name} has "
                                         f"{len(callee.ports)} ports")
                continue
            pins = read_symbol_pins(xschem_library() / device.symbol)
            if len(instance.nodes) != len(pins):
                raise SchematicError(f"{where} has {len(instance.nodes)} nodes, {instance.cell} has {len(pins)}")
            if set(instance.parameters) != set(device.parameters):
                raise SchematicError(f"{where} has parameters {sorted(instance.parameters)}, "
                                     f"{instance.cell} takes exactly {sorted(device.parameters)}")
            for key, value in instance.parameters.items():
                _number(path, instance.line, instance.name, key, value, key in device.integers)

    # Every subcircuit under the top, and no recursion
    used = set()

    def visit(name, trail):
        if name in trail:
            raise SchematicError(f"{path}: {' -> '.join(trail + [name])} calls itself")
        used.add(name)
        for instance in subcircuits[name].instances:
            if instance.cell in subcircuits:
                visit(instance.cell, trail + [name])

    visit(netlist.top, [])
    unused = [name for name in subcircuits if name not in used]
    if unused:
        raise SchematicError(f"{path}: {', '.join(unused)} not used under {netlist.top}, so neither drawn nor "
                             "compared")


# Views

PIN_PITCH = 20
SYMBOL_HALF_WIDTH = 80
STUB = 20
COLUMNS = 6


def subcircuit_symbol(subcircuit):
    """Pins of our symbol of a subcircuit: the first half on the left, the rest on the right."""
    left = math.ceil(len(subcircuit.ports) / 2)
    pins = []
    for index, port in enumerate(subcircuit.ports):
        side, row = (-1, index) if index < left else (1, index - left)
        pins.append((port, side * (SYMBOL_HALF_WIDTH + STUB), row * PIN_PITCH))
    return symbol_outline(pins)


def symbol_text(subcircuit, header):
    rows = math.ceil(len(subcircuit.ports) / 2)
    bottom = rows * PIN_PITCH
    edge = SYMBOL_HALF_WIDTH
    lines = [f"v {{{header}}}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 {-edge} {-PIN_PITCH} {edge} {-PIN_PITCH} {{}}", f"L 4 {-edge} {bottom} {edge} {bottom} {{}}",
             f"L 4 {-edge} {-PIN_PITCH} {-edge} {bottom} {{}}", f"L 4 {edge} {-PIN_PITCH} {edge} {bottom} {{}}"]
    for name, x, y in subcircuit_symbol(subcircuit).pins:
        side = 1 if x > 0 else -1
        lines.append(f"L 4 {x} {y} {side * edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        lines.append(f"T {{{name}}} {side * (edge - 5)} {y - 5} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-edge} {bottom + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-edge} {-PIN_PITCH - 25} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def _placed(instance, netlist, kit_symbols):
    """(symbol file, attributes, Symbol) of an instance in a schematic."""
    device = kit_device(instance.cell)
    if device is None:
        callee = netlist.subcircuits[instance.cell]
        return f"{callee.name}.sym", f"name={instance.name}", subcircuit_symbol(callee)
    values = " ".join(f"{device.parameters[key]}={instance.parameters[key]}" for key in device.parameters)
    attributes = f"name={instance.name[1:]} {values} {device.fixed} model={device.model} spiceprefix=X"
    return device.symbol, attributes, kit_symbols[device.model]


def schematic_text(subcircuit, netlist, header, kit_symbols):
    lines = [f"v {{{header}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # Ports down the left edge
    for index, port in enumerate(subcircuit.ports):
        lines.append(f"C {{devices/iopin.sym}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # Instances on a grid, a label on every pin
    placed = [_placed(instance, netlist, kit_symbols) for instance in subcircuit.instances]
    pitch_x = max(symbol.width for _, _, symbol in placed) + 240
    labels = 0
    y = 0
    for start in range(0, len(placed), COLUMNS):
        row = placed[start:start + COLUMNS]
        for column, (instance, (symbol_file, attributes, symbol)) in enumerate(
                zip(subcircuit.instances[start:start + COLUMNS], row)):
            origin_x = 280 + column * pitch_x - symbol.left
            origin_y = y - symbol.top
            lines.append(f"C {{{symbol_file}}} {origin_x} {origin_y} 0 0 {{{attributes}}}")
            for (_, dx, dy), net in zip(symbol.pins, instance.nodes):
                labels += 1
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{devices/lab_pin.sym}} {origin_x + dx} {origin_y + dy} 0 {flip} "
                             f"{{name=l{labels} lab={net}}}")
        y += max(symbol.height for _, _, symbol in row) + 120
    return "\n".join(lines) + "\n"


def write_views(netlist, folder, generator):
    """Writes NAME.sch and NAME.sym of every subcircuit into `folder`, and removes views
    that `generator` wrote earlier of subcircuits that are gone. Returns the paths written."""
    folder = Path(folder)
    header = f"{XSCHEM_HEADER}\n* Written by {generator} from {netlist.path.name}, do not edit\n"
    kit_symbols = {model: symbol_outline(read_symbol_pins(xschem_library() / KIT_DEVICES[model].symbol))
                   for model in netlist.models()}
    written = []
    for subcircuit in netlist.subcircuits.values():
        for suffix, text in ((".sym", symbol_text(subcircuit, header)),
                             (".sch", schematic_text(subcircuit, netlist, header, kit_symbols))):
            path = folder / f"{subcircuit.name}{suffix}"
            path.write_text(text)
            written.append(path)
    for path in sorted(folder.glob("*.s[cy][hm]")):
        lines = path.read_text().splitlines()[:2]
        if path not in written and len(lines) == 2 and lines[1].startswith(f"* Written by {generator} "):
            path.unlink()
    return written


# xschem netlist

XSCHEM_CHATTER = (
    r"Using run time directory XSCHEM_SHAREDIR = .*",
    r"Sourcing \S+ init file",
    r"open_pdks installation: using .*",
    r"SKYWATER_MODELS: .*",
    r"SKYWATER_STDCELLS: .*",
    # first run under a new HOME, as in CI
    r"Created \S+/\.xschem dir with template xschemrc",
)


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise SchematicError(f"{name} is not on PATH")
    return found


def _plain_path(path):
    """A path that the tools' Tcl command lines take as one word."""
    if any(character.isspace() or character in "{}" for character in str(path)):
        raise SchematicError(f"xschem and netgen cannot be given the path {str(path)!r}")
    return path


def _run(command, folder):
    """Runs xschem or netgen in batch mode with no input. No time-out bounds it: a run
    that hangs is left to CI's own time limit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SchematicError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def xschem_netlist(schematic, folder):
    """SPICE netlist of a schematic and its hierarchy, in LVS form, written by xschem into
    `folder`. Any message of xschem beyond its start-up lines raises."""
    xschem = _tool("xschem")
    schematic = _plain_path(Path(schematic).resolve())
    folder = Path(folder).resolve()
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} is missing")
    rcfile = xschem_library() / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"the kit's xschemrc is missing: {rcfile}")
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    # The kit's xschemrc opens a TCP port, which a second xschem on the machine could not get.
    # The schematic's folder goes first in the library path, so that a part named like one of
    # xschem's own symbols (res.sym, say) still finds its own.
    tcl = (f"set lvs_netlist 1; set bespice_listen_port {{}}; "
           f"set XSCHEM_LIBRARY_PATH [join [list {{{schematic.parent}}} $XSCHEM_LIBRARY_PATH] :]")
    log = _run([xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
                "-o", str(folder), str(schematic)], folder)
    messages = [line for line in log.splitlines()
                if line.strip() and not any(re.fullmatch(pattern, line.strip()) for pattern in XSCHEM_CHATTER)]
    if messages:
        raise SchematicError(f"xschem on {schematic.name}: " + "\n".join(messages))
    if not output.is_file():
        raise SchematicError(f"xschem wrote no netlist {output}")
    missing = [line for line in output.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        raise SchematicError(f"{output}: " + "\n".join(missing))
    return output


# netgen comparison

def setup_text(kit_setup, models):
    """netgen setup: the kit's file, then W, L and nf of our devices compared to TOLERANCE.
    The kit's file allows 1 % on W and L and drops nf, so a W 1 % off would pass on it alone."""
    lines = [f"source {{{kit_setup}}}", ""]
    for model in models:
        device = KIT_DEVICES[model]
        cell = KIT_PREFIX + model
        doubles = " ".join(f"{{{key} {TOLERANCE:g}}}" for key in device.parameters if key not in device.integers)
        lines.append("foreach circuit {-circuit1 -circuit2} {")
        lines.append(f"    if {{[lsearch [cells list -all $circuit] {cell}] >= 0}} {{")
        for key in device.integers:
            lines.append(f'        property "$circuit {cell}" integer {key}')
        lines.append(f'        property "$circuit {cell}" tolerance {doubles}')
        lines.append("    }")
        lines.append("}")
    return "\n".join(lines) + "\n"


@dataclass
class Report:
    final: str  # the text after `Final result:`
    matched: list  # cells whose netlists match uniquely, in report order
    differences: list  # one line each, and the circuits match only when it is empty

    @property
    def ok(self):
        return not self.differences and self.final == "Circuits match uniquely."


CLEAN_LINES = (
    r"Circuit 1 cell (sky130_fd_pr__\w+) and Circuit 2 cell \1 are black boxes\.",
    r"Warning: Equate pins:  cell sky130_fd_pr__\w+ is a placeholder, treated as a black box\.",
    r"Subcircuit pins:",
    r"Subcircuit summary:",
    r"Cell pin lists are equivalent\.",
    r"Device classes (\S+) and \1 are equivalent\.",
    r"Resolving symmetries by (property value|pin name)\.",
    r"\.",
)
DIFFERENCE_LINES = (
    r"Netlists match uniquely with property errors\.",
    r"Property errors were found\.",
    r"Netlists match with symmetries\.",
    r"Netlists do not match\.",
    r"Making another compare attempt\.",
    r"Circuit 1 cell \S+ and Circuit 2 cell \S+ are black boxes\.",
    r"Warning: Equate pins:  cell \S+ is a placeholder, treated as a black box\.",
    r"(NET|DEVICE) mismatches: .*",
    r"Port matching may fail to disambiguate symmetries\.",
    r"Flattening .*",
    r"Cell \S+ \(\d\) disconnected node: \S+",
    r"Cell pin lists for \S+ and \S+ altered to match\.",
    r"Device classes \S+ and \S+ are not equivalent\.",
    r"Circuit \S+ contains no devices\.",
    r"\S+ vs\. \S+:",
    r"\w+ circuit1: \S+\s+circuit2: \S+\s+\(delta=\S+, cutoff=\S+\)",
)


def read_report(text):
    """Reads a netgen LVS report. Returns a Report; a report that is empty, has a line this
    reader does not know, or has not exactly one final result raises ReportError."""
    if not text.strip():
        raise ReportError("the netgen report is empty")
    finals = []
    matched = []
    differences = []
    unread = []
    merged = {}  # (cell, kind) to the devices merged in circuits 1 and 2
    summary_of = None  # the cell whose summary table came last
    expect_header = False
    property_cells = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or re.fullmatch(r"-+(\|-+)?", line):
            continue
        if "|" in raw:
            left, right = (re.sub(r"^Circuit [12]: ", "", side.strip()) for side in raw.split("|", 1))
            if expect_header:
                summary_of = left
                expect_header = False
            if left != right or "**Mismatch**" in raw:
                differences.append(f"line {number}: {left} | {right}")
            continue
        expect_header = False
        if line.startswith("Final result:"):
            finals.append(line[len("Final result:"):].strip())
            property_cells = False
            continue
        merge = re.fullmatch(r"Class (\S+) \(([01])\):  Merged (\d+) (parallel|series) devices\.", line)
        if merge:
            cell, circuit, count, kind = merge.groups()
            merged.setdefault((cell, kind), [None, None])[int(circuit)] = int(count)
            continue
        if line == "Netlists match uniquely.":
            matched.append(summary_of)
            continue
        if line == "Subcircuit summary:":
            expect_header = True
            continue
        if line == "The following cells had property errors:":
            differences.append(f"line {number}: {line}")
            property_cells = True
            continue
        if property_cells and re.fullmatch(r"\S+", line):
            differences.append(f"line {number}: property errors in {line}")
            continue
        if any(re.fullmatch(pattern, line) for pattern in CLEAN_LINES):
            continue
        if any(re.fullmatch(pattern, line) for pattern in DIFFERENCE_LINES):
            differences.append(f"line {number}: {line}")
            continue
        unread.append(f"line {number}: {raw}")
    if unread:
        raise ReportError("the netgen report has lines this reader does not know:\n" + "\n".join(unread[:10]))
    if len(finals) != 1:
        raise ReportError(f"the netgen report has {len(finals)} final results, expected one")
    for (cell, kind), counts in merged.items():
        if counts[0] != counts[1]:
            differences.append(f"{cell}: {counts[0]} and {counts[1]} {kind} devices merged in the two circuits")
    if finals[0] != "Circuits match uniquely.":
        differences.append(f"final result: {finals[0]}")
    return Report(finals[0], matched, differences)


def netgen_compare(netlist_a, netlist_b, top, models, folder):
    """Runs netgen LVS of cell `top` in two netlists and returns the Report."""
    netgen = _tool("netgen")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit_setup = kit_root() / "libs.tech" / "netgen" / f"{kit_root().name}_setup.tcl"
    if not kit_setup.is_file():
        raise SchematicError(f"the kit's netgen setup is missing: {kit_setup}")
    paths = [Path(netlist_a).resolve(), Path(netlist_b).resolve(), kit_setup]
    for path in paths:
        if not _plain_path(path).is_file():
            raise SchematicError(f"{path} is missing")
    setup = folder / "setup.tcl"
    setup.write_text(setup_text(kit_setup, models))
    report = folder / "report.txt"
    report.unlink(missing_ok=True)

    log = _run([netgen, "-batch", "lvs", f"{paths[0]} {top}", f"{paths[1]} {top}", str(setup), str(report)],
               folder)
    (folder / "netgen.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b|.*cannot find", line, flags=re.I)]
    if errors:
        raise SchematicError("netgen: " + "\n".join(errors[:10]))
    if not report.is_file():
        raise SchematicError(f"netgen wrote no report {report}; its output is in {folder / 'netgen.log'}")
    return read_report(report.read_text())


def check(schematic, spice, folder, top="opamp"):
    """Netlists the schematic with xschem and compares it with the SPICE netlist in netgen.
    Returns (Report, differences); the views match only when the differences are empty."""
    netlist = read_netlist(spice, top)
    if (Path(folder) / f"{Path(schematic).stem}.spice").resolve() == Path(spice).resolve():
        raise SchematicError(f"xschem would write its netlist over {spice}; give another --out folder")
    drawn = xschem_netlist(schematic, folder)
    report = netgen_compare(drawn, spice, top, netlist.models(), folder)
    differences = list(report.differences)
    unmatched = [name for name in netlist.subcircuits if name not in report.matched]
    if unmatched:
        differences.append(f"not matched as cells of their own: {', '.join(unmatched)}")
    return report, differences


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tilemint.schematic",
        description="Compare an xschem schematic with the SPICE netlist of record in netgen.",
    )
    parser.add_argument("schematic", metavar="TOP.sch")
    parser.add_argument("spice", metavar="NETLIST.spice")
    parser.add_argument("--top", default="opamp")
    parser.add_argument("--out", default="build/schematic", help="folder of the xschem netlist and netgen report")
    arguments = parser.parse_args(argv)

    try:
        report, differences = check(arguments.schematic, arguments.spice, arguments.out, arguments.top)
    except SchematicError as error:
        print(f"schematic: FAIL, {error}")
        return 1
    except Exception as error:  # a crash is a failure, never a pass
        print(f"schematic: FAIL, the check crashed, {type(error).__name__}: {error}")
        return 1
    report_path = Path(arguments.out) / "report.txt"
    for line in differences:
        print(line)
    if differences:
        print(f"schematic: FAIL, {len(differences)} differences, netgen report {report_path}")
        return 1
    print(f"schematic: PASS, {arguments.schematic} and {arguments.spice} match uniquely in netgen "
          f"({len(report.matched)} cells), report {report_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
