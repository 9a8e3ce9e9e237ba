"""Supply-current study of the op-amp outside CI: the current branch by branch, the
shares of its spread over the box, its supply coefficient, the least GBW split into
Gm, Cc and the crossing's share, and the sizing's class-AB output current against the
measured one, written into doc/opamp.md."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from crossings import CrossingError, check_unchanged, contents, tree, write_block  # noqa: E402

from tilemint import sizing, spice  # noqa: E402

ROOT = crossings.ROOT
NETLIST = "design/opamp/opamp.spice"
SIZING = "design/opamp/sizing.toml"
TARGETS = "design/opamp/targets.toml"
DC_BENCH = "benches/opamp/dc.sp"
LOOP_BENCH = "benches/opamp/loop.sp"
GM_BENCH = "benches/opamp/gm.sp"
LIMITS = "signoff/opamp.limits.toml"
SCRIPT = "benches/opamp/supply.py"
DOC = crossings.DOC
OUT = ROOT / "build" / "supply"
JOBS = crossings.JOBS
BEGIN = "<!-- begin supply -->"
END = "<!-- end supply -->"
MAKE = "make supply"

TOP = "opamp"
SUPPLY = "vdd"
KIT = "sky130_fd_pr__"

# The box of the specification
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 85)
PROCESSES = ("ss", "tt", "ff")
PASSIVES = ("low", "typical", "high")

# Corners of the branch table, the GBW split and the supply coefficient
TABLE_CORNERS = ("tt", "ff_hot_rc_low")
SLOW_CORNER = "ss_cold_rc_high"
TYPICAL = "tt"

# The sizing's slowest corner of the box runs as a base corner under this name,
# which no corner of the lock may take
BOX_SLOWEST = "supply_box_slowest"

# Checks
SUM_TOLERANCE = 0.01
SLOPE_TOLERANCE = 0.05
SWEEP_STEP_V = 0.01
END_TOLERANCE_V = 1e-6

# Common-mode steps of the loop and gm benches, VDD/2 at the middle one
STEPS = 36
MID_STEP = STEPS // 2

# The class-AB loop's output current against the measured one
OUTPUT_TOLERANCE = 0.03
OUTPUT_ROWS = 10

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SupplyError(CrossingError):
    """A netlist, run or file that the study reads is missing or not in its form,
    or a check of the study fails."""


# Flattening the netlist

@dataclass(frozen=True)
class Device:
    """One kit device of the flattened netlist: its path from the top cell, such as
    xbias.xmp_line_1, its kit cell, its nets by terminal and its parameters."""

    path: str
    cell: str
    terminals: dict
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        if re.search(r"__[np]fet_", self.cell):
            return "mos"
        if "__res_" in self.cell:
            return "resistor"
        if "__cap_" in self.cell:
            return "capacitor"
        raise SupplyError(f"{self.path}: kit device {self.cell} is neither a MOS, a resistor nor a capacitor")

    def on(self, net):
        return [terminal for terminal, node in self.terminals.items() if node == net]

    def on_any(self, nets):
        return [terminal for terminal, node in self.terminals.items() if node in nets]


TERMINALS = {"mos": ("d", "g", "s", "b"), "resistor": ("r0", "r1", "sub"), "capacitor": ("c0", "c1")}


def logical_lines(text):
    """(line number, text) with continuations joined and comments and blanks dropped."""
    try:
        return spice.statements(text)
    except spice.SpiceError as error:
        raise SupplyError(str(error)) from None


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, cell, parameters)])} of a plain SPICE netlist.
    Anything but .subckt, .ends, .end and X lines inside a subcircuit raises, so that
    no device can escape the flattening."""
    cells, current = {}, None
    for number, line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SupplyError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2 or words[1] in cells:
                raise SupplyError(f"line {number}: a .subckt needs a new name")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise SupplyError(f"line {number}: .ends without .subckt")
            current = None
        elif words[0] == ".end":
            break
        elif current is None:
            raise SupplyError(f"line {number}: {words[0]} outside a subcircuit is not read")
        elif words[0][0] != "x":
            raise SupplyError(f"line {number}: {words[0]} is not an X instance, and only those are read")
        else:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise SupplyError(f"line {number}: {words[0]} has no nodes")
            cells[current][1].append((words[0], nodes[:-1], nodes[-1], parameters))
    if current is not None:
        raise SupplyError(f".subckt {current} has no .ends")
    return cells


def flatten(text, top=TOP):
    """The kit devices under `top`, with nets named from the top: its ports by their
    names, and inner nets by the instance path, such as xbias.pbeta."""
    cells = read_subcircuits(text)
    if top not in cells:
        raise SupplyError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(cell, prefix, nets, depth):
        if depth > 20:
            raise SupplyError(f"subcircuits nest deeper than 20 at {prefix}")
        ports, instances = cells[cell]
        for instance, nodes, child, parameters in instances:
            path = prefix + instance
            named = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if child in cells:
                if len(nodes) != len(cells[child][0]):
                    raise SupplyError(f"{path}: {child} has {len(cells[child][0])} ports, the instance gives {len(nodes)}")
                walk(child, path + ".", dict(zip(cells[child][0], named)), depth + 1)
            elif child.startswith(KIT):
                for name in ("m", "mult"):
                    if name in parameters and float(parameters[name]) != 1:
                        raise SupplyError(f"{path}: {name}={parameters[name]} is not read; draw each unit as an instance")
                terminals = TERMINALS[Device(path, child, {}).kind]
                if len(named) != len(terminals):
                    raise SupplyError(f"{path}: {child} has {len(terminals)} terminals, the instance gives {len(named)}")
                devices.append(Device(path, child, dict(zip(terminals, named)), parameters))
            else:
                raise SupplyError(f"{path}: {child} is neither a subcircuit of the netlist nor a kit device")

    if SUPPLY not in cells[top][0]:
        raise SupplyError(f"{top} has no port {SUPPLY}")
    walk(top, "", {port: port for port in cells[top][0]}, 0)
    return devices


# Branches

@dataclass(frozen=True)
class Branch:
    """A line of the branch table. `claims` are the devices touching vdd that belong
    to it, as full-match patterns of their paths. A branch measured by `sum` draws
    what its claimed devices draw from vdd. The NMOS pair and the folding branch
    share the top folding sources and are measured as `pair` and `folding`."""

    key: str
    label: str
    group: str
    how: str
    measure: str = "sum"


BRANCHES = (
    Branch("beta", "Beta multiplier", "Bias", "drain currents of `xbias.xmp_beta_*`"),
    Branch("startup", "Start-up chain", "Bias", "drain current of the `xbias.xmp_startup_pull_*` device on vdd"),
    Branch("nmos_lines", "NMOS lines fed from pbeta", "Bias", "drain currents of the `xbias.xmp_line_*` that feed no cascode diode"),
    Branch("pmos_lines", "PMOS line diodes", "Bias", "drain currents of `xbias.xmp_*_diode`"),
    Branch("cascode_lines", "Cascode lines", "Bias",
           "drain currents of the `xbias.xmp_line_*` that feed a cascode diode, and the currents of the "
           "resistors on vdd, each read as the drain current of the one MOS in series with it, and the bypass "
           "capacitors `xbias.xcascode_bypass_p_*`, whose drain, source and body are all on vdd"),
    Branch("dac_line", "Trim DAC's reference line", "Bias", "drain currents of `xbias.xdac_reference_*`"),
    Branch("nmos_pair", "NMOS pair and its tail", "Input stage",
           "drain currents of `xinput.xmn_in_*`, drawn through the top folding sources", "pair"),
    Branch("pmos_pair", "PMOS pair and its tail", "Input stage", "drain current of `xinput.xmp_tail`"),
    Branch("replicas", "Replicas and their tails", "Input stage",
           "drain currents of `xinput.xmp_rep_tail` and of CCDA2's sense diode `xinput.xccda2_sense`, "
           "through which the NMOS replica draws its current"),
    Branch("ccda1", "CCDA1", "Input stage", "drain current of `xinput.xccda1_ref`"),
    Branch("ccda2", "CCDA2", "Input stage", "drain currents of `xinput.xccda2_copy`, `_diode_*` and `_out_*`"),
    Branch("folding", "Folding branches", "Summing",
           "drain currents of the top cascodes `xsum.xmp_fold_cascode_*`, less what the trim DAC feeds into "
           "the folding nodes", "folding"),
    Branch("classab", "Class-AB stacks", "Summing", "drain currents of `xclassab.xmp_stack_out` and `xclassab.xmp_stack_source`"),
    Branch("output", "Output stage", "Output", "drain current of `xout.xmp_out`"),
    Branch("dac", "Trim DAC", "Trim", "drain currents of the unit sources `xdac.xdac_*_unit_*` and the inverters, the current they feed into the folding nodes included"),
)

# (branch, pattern, what the device's drain must feed: "cascode", "no cascode" or
# None). The patterns name devices, not whole blocks, so that a new device on vdd
# stops the study until it is given a line.
CLAIMS = (
    ("beta", r"xbias\.xmp_beta_[a-z]", None),
    ("startup", r"xbias\.xmp_startup_pull_\d+", None),
    ("nmos_lines", r"xbias\.xmp_line_\d+", "no cascode"),
    ("cascode_lines", r"xbias\.xmp_line_\d+", "cascode"),
    ("cascode_lines", r"xbias\.x\w+_pcascode_diode|xbias\.xr_\w+_pcascode|xbias\.xcascode_bypass_p_\d+", None),
    ("pmos_lines", r"xbias\.xmp_(?!line_|beta_|startup_)\w+_diode", None),
    ("dac_line", r"xbias\.xdac_reference_\d+", None),
    ("pmos_pair", r"xinput\.xmp_tail(_\d+)?", None),
    ("replicas", r"xinput\.xmp_rep_tail(_\d+)?|xinput\.xccda2_sense(_\d+)?", None),
    ("ccda1", r"xinput\.xccda1_(ref|ref_cascode)(_\d+)?", None),
    ("ccda2", r"xinput\.xccda2_(copy|cascode|diode_\d+|out_\d+)(_\d+)?", None),
    ("folding", r"xsum\.xmp_fold_([a-z]|cascode_[a-z])(_\d+)?", None),
    ("classab", r"xclassab\.xmp_stack_(out|source)(_\d+)?", None),
    ("output", r"xout\.xmp_out(_\d+)?", None),
    ("dac", r"xdac\.xdac_(\d+|fixed)_(unit_\d+|inverter_p|on|off)", None),
)

CASCODE_DIODE = r"xbias\.x\w*cascode_diode"
FOLD_SOURCES = r"xsum\.xmp_fold_[a-z](_\d+)?"
FOLD_CASCODES = r"xsum\.xmp_fold_cascode_[a-z](_\d+)?"
NMOS_PAIR = r"xinput\.xmn_in_[a-z](_\d+)?"
BETA_DIODE = "xbias.xmn_beta_diode"
OUTPUT_DEVICE = "xout.xmp_out"


def touches_supply(device):
    return bool(device.on(SUPPLY))


def feeds_cascode(device, devices):
    drains = {other.terminals["d"] for other in devices
              if other.kind == "mos" and re.fullmatch(CASCODE_DIODE, other.path)}
    return device.kind == "mos" and device.terminals["d"] in drains


def assign(devices, claims=CLAIMS, branches=BRANCHES):
    """{branch key: [devices]} for every device that touches vdd. A device that no
    branch claims, or that two claim, raises, and so does a branch measured by its
    devices that claims none."""
    keys = {branch.key for branch in branches}
    assigned = {key: [] for key in keys}
    unclaimed, doubled = [], []
    for device in devices:
        if not touches_supply(device):
            continue
        owners = []
        for key, pattern, feeds in claims:
            if key not in keys:
                raise SupplyError(f"a claim names branch {key}, which is not in the table")
            if not re.fullmatch(pattern, device.path):
                continue
            if feeds is not None and feeds_cascode(device, devices) != (feeds == "cascode"):
                continue
            owners.append(key)
        if not owners:
            unclaimed.append(f"{device.path} ({', '.join(device.on(SUPPLY))} on {SUPPLY})")
        elif len(set(owners)) > 1:
            doubled.append(f"{device.path} ({', '.join(sorted(set(owners)))})")
        else:
            assigned[owners[0]].append(device)
    if unclaimed:
        raise SupplyError("devices touch vdd but no branch claims them: " + "; ".join(unclaimed)
                          + f"; add them to CLAIMS in {SCRIPT}")
    if doubled:
        raise SupplyError("devices are claimed by more than one branch: " + "; ".join(doubled))
    empty = [branch.label for branch in branches if branch.measure == "sum" and not assigned[branch.key]]
    if empty:
        raise SupplyError(f"no device on vdd belongs to {', '.join(empty)}; has the naming of the netlist changed?")
    return assigned


# Currents from an operating point

def polarity(device):
    return 1 if "__nfet_" in device.cell else -1


def into(device, terminal, drain_currents):
    """The current flowing into a MOS at its drain or source. ngspice prints the
    BSIM4 drain current `id` in the device's own sense, positive from drain to source
    in an NMOS and from source to drain in a PMOS."""
    if device.path not in drain_currents:
        raise SupplyError(f"no drain current of {device.path} in the run")
    current = polarity(device) * drain_currents[device.path]
    if terminal == "d":
        return current
    if terminal == "s":
        return -current
    return 0.0


def series_mos(resistor, devices):
    """The one MOS in series with a resistor on vdd, by its terminal on the resistor's
    far node. Anything else on that node but gates and capacitors raises."""
    far = [node for terminal, node in resistor.terminals.items() if terminal != "sub" and node != SUPPLY]
    if len(far) != 1:
        raise SupplyError(f"{resistor.path} has both ends on vdd or none")
    found = []
    for device in devices:
        if device is resistor:
            continue
        for terminal in device.on(far[0]):
            if device.kind == "capacitor" or (device.kind == "mos" and terminal == "g"):
                continue
            if device.kind != "mos" or terminal == "b":
                raise SupplyError(f"{resistor.path}: its far node {far[0]} also reaches {device.path} ({terminal}), "
                                  "so no single MOS carries its current")
            found.append((device, terminal))
    if len(found) != 1:
        raise SupplyError(f"{resistor.path}: expected one MOS on its far node {far[0]}, found {len(found)}")
    return found[0]


def supply_current(device, devices, drain_currents):
    """What a device draws from vdd. A body or gate on vdd draws only leakage, which
    is not read and counts as 0."""
    if device.kind == "mos":
        return sum(into(device, terminal, drain_currents) for terminal in device.on(SUPPLY))
    if device.kind == "resistor":
        if not [terminal for terminal in device.on(SUPPLY) if terminal != "sub"]:
            return 0.0
        mos, terminal = series_mos(device, devices)
        return into(mos, terminal, drain_currents)
    return 0.0


def matching(devices, pattern, what):
    found = [device for device in devices if re.fullmatch(pattern, device.path)]
    if not found:
        raise SupplyError(f"the netlist has no {what} ({pattern})")
    return found


def folding_split(devices, drain_currents):
    """(NMOS pair, folding branch) currents. Both come through the top folding
    sources: the pair's share is its drain currents, and the folding branch is the
    top cascodes' current less what any other device feeds into the folding nodes."""
    sources = matching(devices, FOLD_SOURCES, "top folding sources")
    nodes = {device.terminals["d"] for device in sources}
    pair = matching(devices, NMOS_PAIR, "NMOS pair")
    cascodes = matching(devices, FOLD_CASCODES, "top folding cascodes")
    for device, terminal in [(device, "d") for device in pair] + [(device, "s") for device in cascodes]:
        if device.terminals[terminal] not in nodes:
            raise SupplyError(f"{device.path} has its {terminal} on {device.terminals[terminal]}, not on a folding node")
    known = {device.path for device in sources + pair + cascodes}
    pair_current = sum(into(device, "d", drain_currents) for device in pair)
    folding = sum(into(device, "s", drain_currents) for device in cascodes)
    for device in devices:
        if device.path in known or device.kind == "capacitor":
            continue
        for terminal in device.on_any(nodes):
            if device.kind != "mos":
                raise SupplyError(f"{device.path} sits on a folding node, and only MOS currents are read there")
            folding += into(device, terminal, drain_currents)
    return pair_current, folding


def branch_currents(devices, assigned, drain_currents, branches=BRANCHES):
    """{branch key: amperes} of one operating point."""
    pair, folding = folding_split(devices, drain_currents)
    found = {}
    for branch in branches:
        if branch.measure == "pair":
            found[branch.key] = pair
        elif branch.measure == "folding":
            found[branch.key] = folding
        else:
            found[branch.key] = sum(supply_current(device, devices, drain_currents) for device in assigned[branch.key])
    return found


def check_sum(total_ua, iq_ua, where, tolerance=SUM_TOLERANCE):
    """The branches against the bench's supply current."""
    if not (math.isfinite(iq_ua) and iq_ua > 0):
        raise SupplyError(f"{where}: iq_ua {iq_ua} is not a positive current")
    off = total_ua / iq_ua - 1
    if abs(off) > tolerance:
        raise SupplyError(f"{where}: the branches sum to {total_ua:.4g} uA against iq_ua {iq_ua:.4g} uA, "
                          f"{off * 100:+.2f} %, past {tolerance * 100:g} %")
    return off


# Decks

def dut_name(bench_text):
    """The instance of the op-amp in a bench."""
    found = [line.split()[0].lower() for _, line in logical_lines(bench_text)
             if line[:1].lower() == "x" and line.split()[-1].lower() == TOP]
    if len(found) != 1:
        raise SupplyError(f"expected one instance of {TOP} in the dc bench, found {len(found)}")
    return found[0]


def control_lines(bench_text):
    """(head, control, tail): the lines before .control, those inside it, and from
    .endc on."""
    lines = bench_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise SupplyError("the dc bench must hold one .control block")
    return lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def one_op(control):
    found = [index for index, line in enumerate(control) if line.strip().lower() == "op"]
    if len(found) != 1:
        raise SupplyError(f"the dc bench's .control block must run one op, it runs {len(found)}")
    return found[0]


def vector(dut, device):
    return f"@m.{dut}.{device.path}.m{device.cell}[id]"


def branches_deck(bench_text, devices):
    """The dc bench with the drain current of every MOS printed after its op, under
    the device's path."""
    dut = dut_name(bench_text)
    head, control, tail = control_lines(bench_text)
    at = one_op(control)
    prints = []
    for number, device in enumerate(device for device in devices if device.kind == "mos"):
        prints += [f"let id_{number} = {vector(dut, device)}", f'echo "{device.path} = $&id_{number}"']
    title = "* supply branches: the dc bench with the drain current of every MOS, written by " + SCRIPT
    return "\n".join([title, *head[1:], *control[:at + 1], *prints, *control[at + 1:], *tail]) + "\n"


SWEEP_PRINTS = ("sweep_points", "vdd_first", "vdd_second", "vdd_penultimate", "vdd_last",
                "iq_first", "iq_second", "iq_penultimate", "iq_last")

_SOURCE = re.compile(r"\s*(v\w+)\s+(\S+)\s+(\S+)\s+\{\s*([^}]*?)\s*\}\s*", flags=re.I)


def sweep_deck(bench_text, low=SUPPLIES[0], high=SUPPLIES[1], step=SWEEP_STEP_V):
    """The dc bench with its supply swept in one .dc run. Its sources at VDD/2
    become controlled sources at half the supply, so that they follow the sweep as
    they follow {vdd} in an operating point."""
    head, control, tail = control_lines(bench_text)
    body = head[1:-1]
    sources = [(line, _SOURCE.fullmatch(line)) for line in body]
    supplies = [match for _, match in sources if match and re.fullmatch(r"vdd", match[4])]
    if len(supplies) != 1:
        raise SupplyError(f"the dc bench must hold one source at {{vdd}}, it holds {len(supplies)}")
    supply = supplies[0]
    lines = []
    for line, match in sources:
        source = line.lstrip()[:1].lower() in ("v", "i", "e", "g", "b") and "{" in line
        if match is supply or not source:
            lines.append(line)
        elif match is None:
            raise SupplyError(f"the sweep cannot follow the source {line.strip()!r}")
        elif "vdd" not in match[4]:
            lines.append(line)
        elif re.fullmatch(r"vdd\s*/\s*2", match[4]):
            lines.append(f"E{match[1][1:]} {match[2]} {match[3]} {supply[2]} {supply[3]} 0.5")
        else:
            raise SupplyError(f"the sweep cannot follow the source {line.strip()!r}")
    one_op(control)
    measured = [line.strip() for line in control if re.match(r"\s*let\s+iq_ua\s*=", line)]
    if len(measured) != 1:
        raise SupplyError("the dc bench's .control block must compute iq_ua once")
    sweep = [
        f"dc {supply[1]} {low} {high} {step}",
        measured[0],
        f"let supply_v = v({supply[2]})",
        "let sweep_points = length(iq_ua)",
        "let last = sweep_points - 1",
        "let vdd_first = supply_v[0]",
        "let vdd_second = supply_v[1]",
        "let vdd_penultimate = supply_v[last - 1]",
        "let vdd_last = supply_v[last]",
        "let iq_first = iq_ua[0]",
        "let iq_second = iq_ua[1]",
        "let iq_penultimate = iq_ua[last - 1]",
        "let iq_last = iq_ua[last]",
        *(f'echo "{name} = $&{name}"' for name in SWEEP_PRINTS),
    ]
    title = f"* supply sweep: the dc bench with VDD swept from {low} V to {high} V in steps of {step} V, written by {SCRIPT}"
    return "\n".join([title, *lines, ".control", *sweep, *tail]) + "\n"


# The study's configuration

BENCHES = {
    "supply_dc": DC_BENCH,
    "supply_branches": "branches.sp",
    "supply_sweep": "sweep.sp",
    "supply_loop": LOOP_BENCH,
    "supply_gm": GM_BENCH,
}


def relative(path):
    """A path as the commands name it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def passives(corner):
    """low, typical or high for a corner whose resistors and capacitors move
    together, else None."""
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else None


def locked_corners(path=ROOT / LIMITS):
    """The corners of the locked limits file."""
    return crossings.crossing_corners(path)


def base_corners(locked):
    """{(process, passives): corner name} for every process and passive setting of
    the box, from the lock where it has a plain corner of that kind, else a corner
    of our own, as [[corner]] tables to add. The box's supply and temperature are set
    with --at, so a base corner's own do not matter."""
    names = {corner["name"] for corner in locked}
    plain = {"name", "process", "vdd", "temp", "res", "cap"}
    found, added = {}, []
    for corner in locked:
        key = (corner["process"], passives(corner))
        if set(corner) <= plain and key[1] is not None and key not in found:
            found[key] = corner["name"]
    for process in PROCESSES:
        for level in PASSIVES:
            if (process, level) in found:
                continue
            name = process if level == "typical" else f"{process}_rc_{level}"
            if name in names:
                raise SupplyError(f"the lock names a corner {name} that is not plain {process} with {level} passives")
            corner = {"name": name, "process": process, "vdd": 1.8, "temp": 27}
            if level != "typical":
                corner |= {"res": level, "cap": level}
            found[process, level] = name
            added.append(corner)
    return found, added


def slowest_base(corner, locked, added=()):
    """The sizing's slowest corner of the box as a [[corner]] table under the study's
    own name. signoff takes typical passives as the kit's default, so they are left out."""
    taken = {entry["name"] for entry in [*locked, *added]}
    if BOX_SLOWEST in taken:
        raise SupplyError(f"a corner of {LIMITS} or of the study is named {BOX_SLOWEST}, the name the study "
                          "gives the box's slowest corner")
    if corner.passives not in PASSIVES:
        raise SupplyError(f"the sizing's corner {corner.name} has passives {corner.passives!r}, not one of {PASSIVES}")
    entry = {"name": BOX_SLOWEST, "process": corner.process, "vdd": corner.vdd_v, "temp": corner.temp_c}
    if corner.passives != "typical":
        entry |= {"res": corner.passives, "cap": corner.passives}
    return entry


def config_text(folder, added):
    lines = [f"# Supply-current study of the op-amp, written by {SCRIPT}; runs with --schematic only.",
             f'include = "{LIMITS}"', "", "[[cell]]", f'name = "{TOP}"', f'schematic = "{NETLIST}"', 'layout = ""']
    for name, deck in BENCHES.items():
        path = deck if deck.startswith("benches/") else relative(Path(folder) / deck)
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{path}"']
    for corner in added:
        lines += ["", "[[corner]]", *(f"{key} = {value!r}".replace("'", '"') for key, value in corner.items())]
    return "\n".join(lines) + "\n"


def prepare(folder, netlist_text=None, slowest=None):
    """Writes the decks and the configuration into `folder`. Returns the
    configuration's path, the flattened devices, their branches and the base corners.
    `slowest`, the sizing's slowest corner of the box, is added as BOX_SLOWEST."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = netlist_text if netlist_text is not None else read_text(NETLIST)
    devices = flatten(netlist_text)
    assigned = assign(devices)
    dc_text = read_text(DC_BENCH)
    (folder / BENCHES["supply_branches"]).write_text(branches_deck(dc_text, devices))
    (folder / BENCHES["supply_sweep"]).write_text(sweep_deck(dc_text))
    locked = locked_corners()
    bases, added = base_corners(locked)
    if slowest is not None:
        added = [*added, slowest_base(slowest, locked, added)]
    config = folder / "supply.toml"
    config.write_text(config_text(folder, added))
    return config, devices, assigned, bases


def read_text(path):
    file = ROOT / path
    if not file.is_file():
        raise SupplyError(f"{path} is missing")
    return file.read_text()


# Runs

@dataclass(frozen=True)
class Point:
    """Where a run ran, from the title line that signoff writes into its deck."""

    process: str
    vdd: float
    temp: float
    passives: str

    @property
    def text(self):
        rc = "" if self.passives == "typical" else f", R and C {self.passives}"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} °C{rc}"


@dataclass
class Run:
    bench: str
    folder: str
    point: Point
    figures: dict
    deck: str


_TITLE = re.compile(rf"\* run at (\w+), ({_NUMBER}) V, ({_NUMBER}) C(?:, res (\w+), cap (\w+))?\s*")


def run_point(deck_text, where):
    first = deck_text.splitlines()[0] if deck_text else ""
    match = _TITLE.fullmatch(first)
    if match is None:
        raise SupplyError(f"{where}: cannot read the corner from the deck's title {first!r}")
    res, cap = match[4] or "typical", match[5] or "typical"
    if res != cap:
        raise SupplyError(f"{where}: resistors {res} and capacitors {cap} is not a corner of the box")
    return Point(match[1], float(match[2]), float(match[3]), res)


def counts_of(bench, devices):
    if bench == "supply_branches":
        return {"iq_ua": 1} | {device.path: 1 for device in devices if device.kind == "mos"}
    if bench == "supply_dc":
        return {"iq_ua": 1}
    if bench == "supply_sweep":
        return dict.fromkeys(SWEEP_PRINTS, 1)
    if bench == "supply_loop":
        return {f"gbw_mhz_{step}": 1 for step in range(STEPS + 1)} | {"gbw_min_mhz": 1}
    if bench == "supply_gm":
        return {f"gm_cc_mhz_{step}": 1 for step in range(STEPS + 1)}
    raise SupplyError(f"no figures are known for bench {bench}")


def read_run(folder, bench, devices):
    """One run's corner and figures. A missing deck or log, an ngspice error line,
    and a missing, extra or garbled figure raise."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for file in (deck, log):
        if not file.is_file():
            raise SupplyError(f"{relative(file)} is missing")
    deck_text = deck.read_text()
    where = f"{bench} {folder.name}"
    wanted = counts_of(bench, devices)
    try:
        found = crossings.read_figures(log.read_text(), {name: count for name, count in wanted.items()})
    except CrossingError as error:
        raise SupplyError(f"{where}: {error}") from error
    return Run(bench, folder.name, run_point(deck_text, where), {name: values[0] for name, values in found.items()}, deck_text)


@dataclass(frozen=True)
class Call:
    """One signoff sim command: benches at corners, each with the --at sweeps."""

    name: str
    benches: tuple
    corners: tuple
    at: tuple = ()

    def words(self, config, out, jobs):
        words = ["signoff", "sim", relative(config), *self.benches, "--corner", ",".join(self.corners),
                 "--schematic", "-j", str(jobs), "--out", relative(Path(out) / self.name)]
        for name, values in self.at:
            words += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
        return words

    @property
    def runs(self):
        return len(self.benches) * len(self.corners) * math.prod(len(values) for _, values in self.at)


def sim(call, config, out, devices, jobs=JOBS):
    """Runs one call and reads every run it left: {bench: [Run]}. A non-zero exit
    fails, because no row of the configuration judges the study's benches."""
    if not 1 <= jobs <= JOBS:
        raise SupplyError(f"jobs must be 1 to {JOBS}, not {jobs}")
    words = call.words(config, out, jobs)
    try:
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SupplyError(f"cannot run signoff: {error}") from error
    folder = Path(out) / call.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff_sim.log").write_text(" ".join(words) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise SupplyError(f"{' '.join(words)} exited {done.returncode}: {' | '.join(tail)}")
    return collect(call, folder, devices)


def collect(call, folder, devices):
    """{bench: [Run]} of the runs that one call left in `folder`, each bench with as
    many runs as the call makes."""
    found = {}
    for bench in call.benches:
        folders = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
        found[bench] = [read_run(path, bench, devices) for path in folders]
        if len(found[bench]) != call.runs // len(call.benches):
            raise SupplyError(f"{call.name}: {bench} left {len(found[bench])} runs, not {call.runs // len(call.benches)}")
    return found


def by_corner(runs, names):
    """{corner name: run} of runs made without --at, whose folders are the corners."""
    found = {run.folder: run for run in runs}
    missing = [name for name in names if name not in found]
    if missing:
        raise SupplyError(f"no run at {', '.join(missing)}")
    return found


def by_point(runs):
    found = {}
    for run in runs:
        key = (run.point.process, run.point.passives, run.point.vdd, run.point.temp)
        if key in found:
            raise SupplyError(f"two runs at {run.point.text}")
        found[key] = run
    return found


# Shares of the spread over the box

# (factor, axis, (one end, other end)); a corner is (process, passives, vdd, temp)
AXES = ("process", "passives", "vdd", "temp")
LEVELS = {"process": PROCESSES, "passives": PASSIVES, "vdd": SUPPLIES, "temp": TEMPERATURES}
FACTORS = (
    ("Temperature", "temp", TEMPERATURES),
    ("Supply", "vdd", SUPPLIES),
    ("Resistors and capacitors", "passives", ("low", "high")),
    ("Process", "process", ("ss", "ff")),
)


@dataclass(frozen=True)
class Share:
    factor: str
    ratio: float
    high: object
    low: object
    combinations: int


def box_keys():
    return [(process, level, vdd, temp) for process in PROCESSES for level in PASSIVES
            for vdd in SUPPLIES for temp in TEMPERATURES]


def check_box(currents):
    missing = [key for key in box_keys() if key not in currents]
    if missing:
        raise SupplyError(f"the box lacks {len(missing)} corners, {missing[0]} among them")
    bad = [key for key in box_keys() if not (isinstance(currents[key], (int, float)) and math.isfinite(currents[key]) and currents[key] > 0)]
    if bad:
        raise SupplyError(f"the current at {bad[0]} is {currents[bad[0]]!r}, not a positive figure")


def share(currents, axis, ends):
    """The geometric mean, over every combination of the other axes' levels, of the
    current at the factor's high-current end over that at its low-current end. The
    high-current end is the one with the larger geometric mean current."""
    check_box(currents)
    position = AXES.index(axis)
    others = [LEVELS[name] for name in AXES if name != axis]
    logs = []
    for combination in _product(others):
        keys = [tuple(combination[:position]) + (end,) + tuple(combination[position:]) for end in ends]
        logs.append(math.log(currents[keys[1]] / currents[keys[0]]))
    mean = sum(logs) / len(logs)
    high, low = (ends[1], ends[0]) if mean >= 0 else (ends[0], ends[1])
    return Share(axis, math.exp(abs(mean)), high, low, len(logs))


def _product(lists):
    combinations = [()]
    for levels in lists:
        combinations = [combination + (level,) for combination in combinations for level in levels]
    return combinations


def spread(currents):
    """(largest over least, corner of the largest, corner of the least). Equal
    values keep the first corner of the box's order."""
    check_box(currents)
    keys = box_keys()
    largest = max(keys, key=lambda key: currents[key])
    least = min(keys, key=lambda key: currents[key])
    return currents[largest] / currents[least], largest, least


# Supply coefficient and the sweep

def coefficient_pct(low_current, high_current, low_v=SUPPLIES[0], high_v=SUPPLIES[1]):
    """dI/dVDD / I in %/V from two operating points, over their mean current."""
    for value in (low_current, high_current):
        if not (math.isfinite(value) and value > 0):
            raise SupplyError(f"{value!r} is not a positive current")
    if not high_v > low_v:
        raise SupplyError(f"the supplies {low_v} V and {high_v} V are not in order")
    return (high_current - low_current) / (high_v - low_v) / ((high_current + low_current) / 2) * 100


def slope(low_current, high_current, low_v, high_v):
    if not high_v > low_v:
        raise SupplyError(f"the supplies {low_v} V and {high_v} V are not in order")
    return (high_current - low_current) / (high_v - low_v)


def sweep_ends(figures, low=SUPPLIES[0], high=SUPPLIES[1], step=SWEEP_STEP_V):
    """The sweep's points at both ends, checked to lie at the supplies of the
    operating points."""
    points = round((high - low) / step) + 1
    if round(figures["sweep_points"]) != points:
        raise SupplyError(f"the sweep has {figures['sweep_points']:g} points, not {points}")
    for name, target in (("vdd_first", low), ("vdd_last", high)):
        if abs(figures[name] - target) > END_TOLERANCE_V:
            raise SupplyError(f"the sweep's {name} is {figures[name]:g} V, not {target:g} V")
    return figures


def check_slopes(op_slope, sweep_slope, tolerance=SLOPE_TOLERANCE):
    """The operating points' slope against the sweep's, as a deviation from the
    latter. A swapped sign or a factor of 2 is far past the tolerance."""
    if not (math.isfinite(op_slope) and math.isfinite(sweep_slope)) or sweep_slope == 0:
        raise SupplyError(f"slopes {op_slope!r} and {sweep_slope!r} cannot be compared")
    off = op_slope / sweep_slope - 1
    if abs(off) > tolerance:
        raise SupplyError(f"the operating points give {op_slope:.4g} uA/V, the DC sweep {sweep_slope:.4g} uA/V, "
                          f"{off * 100:+.1f} %, past {tolerance * 100:g} %")
    return off


# The least GBW split

def least_step(figures, name="gbw_mhz", steps=STEPS):
    """(step, value) of the least `name_K`. Equal values keep the lower step."""
    values = [(figures[f"{name}_{step}"], step) for step in range(steps + 1)]
    value, step = min(values)
    return step, value


def cap_parameters(text, where):
    """(area capacitance in F/um2, width offset in um) of the kit's MIM parameters,
    each written {nominal+corner_factor*shift}; corner_factor is read separately."""
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\b{key}\s*=\s*\{{\s*({_NUMBER})\s*(?:\+\s*corner_factor\s*\*\s*({_NUMBER}))?\s*\}}", text)
        if match is None:
            raise SupplyError(f"{key} not found in {where}")
        found[key] = (float(match[1]), float(match[2] or 0))
    return found


def corner_factor(deck_text, where):
    values = re.findall(rf"^\.param\s+corner_factor\s*=\s*({_NUMBER})\s*$", deck_text, flags=re.M | re.I)
    if not values or len(set(values)) != 1:
        raise SupplyError(f"{where}: the deck sets corner_factor {len(values)} times, or to two values")
    return float(values[0])


def cap_file(deck_text, where):
    """The kit's capacitor parameters that the run's deck includes."""
    files = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", deck_text, flags=re.M | re.I)
    if len(files) != 1:
        raise SupplyError(f"{where}: the deck includes {len(files)} capacitor parameter files, not one")
    path = Path(files[0])
    if not path.is_file():
        raise SupplyError(f"{where}: {path.name} is missing from the kit")
    return path


def miller(sizing_text, devices):
    """(width, length, count) of the Miller capacitors in sizing.toml [capacitor.cc],
    checked against the netlist's MIM capacitors."""
    try:
        cc = tomllib.loads(sizing_text)["capacitor"]["cc"]
        width, length, count = float(cc["w"]), float(cc["l"]), int(cc["count"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"{SIZING} has no readable [capacitor.cc] w, l and count: {error}") from error
    drawn = [device for device in devices if device.kind == "capacitor"]
    sizes = sorted((float(device.parameters.get("w", "nan")), float(device.parameters.get("l", "nan"))) for device in drawn)
    if sizes != [(width, length)] * count:
        raise SupplyError(f"{SIZING} gives {count} Miller capacitors of {width:g} by {length:g} um, "
                          f"the netlist holds {', '.join(f'{w:g} by {l:g}' for w, l in sizes) or 'none'}")
    return width, length, count


def miller_farads(parameters, factor, width, length, count):
    """The kit's C = ca (w + dw) (l + dw) for each capacitor, summed."""
    area = parameters["sw_cap_mim_ca"][0] + factor * parameters["sw_cap_mim_ca"][1]
    offset_um = (parameters["sw_cap_mim_dw"][0] + factor * parameters["sw_cap_mim_dw"][1]) * 1e6
    return count * area * (width + offset_um) * (length + offset_um)


@dataclass(frozen=True)
class Split:
    step: int
    gm_us: float
    cc_pf: float
    gm_cc_mhz: float
    share: float
    gbw_mhz: float


def split(loop, gm, cc_farads, step):
    """The loop's GBW at a step as Gm, Cc and the crossing's share of Gm / (2 pi Cc)."""
    gm_cc = gm[f"gm_cc_mhz_{step}"]
    gbw = loop[f"gbw_mhz_{step}"]
    for name, value in (("Gm / (2 pi Cc)", gm_cc), ("GBW", gbw), ("Cc", cc_farads)):
        if not (math.isfinite(value) and value > 0):
            raise SupplyError(f"{name} at step {step} is {value!r}, not positive")
    return Split(step, gm_cc * 1e6 * 2 * math.pi * cc_farads * 1e6, cc_farads * 1e12, gm_cc, gbw / gm_cc, gbw)


def check_least(figures, tolerance=1e-5):
    """The printed gbw_min_mhz must be the least of the steps it sums up."""
    step, value = least_step(figures)
    if abs(figures["gbw_min_mhz"] - value) > tolerance * max(abs(value), 1):
        raise SupplyError(f"gbw_min_mhz {figures['gbw_min_mhz']:g} is not the least step, {value:g} at step {step}")
    return step, value


@dataclass(frozen=True)
class CrossingShare:
    """The loop's least GBW over the gm bench's Gm / (2 pi Cc) at VDD/2."""

    step: int
    least_mhz: float
    mid_mhz: float
    share: float


def measured_share(loop, gm, mid=MID_STEP):
    step, least = check_least(loop)
    middle = gm[f"gm_cc_mhz_{mid}"]
    for name, value in (("least GBW", least), (f"Gm / (2 pi Cc) at step {mid}", middle)):
        if not (math.isfinite(value) and value > 0):
            raise SupplyError(f"{name} is {value!r}, not positive")
    return CrossingShare(step, least, middle, least / middle)


# The sizing's predictions

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sizing_grid():
    """The sizing's corners, each process, temperature, supply and passive setting
    under the name that sizing.toml gives it."""
    grid = sizing.corner_grid(passives=sizing.PASSIVES)
    names = [corner.name for corner in grid]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SupplyError(f"the sizing's grid names two corners {', '.join(doubled)}")
    return grid


def sizing_point(corner):
    """A corner of the sizing as the study's key (process, passives, vdd, temp)."""
    return (corner.process, corner.passives, corner.vdd_v, corner.temp_c)


def same_point(first, second):
    return first[:2] == second[:2] and all(math.isclose(a, b, rel_tol=0, abs_tol=1e-9) for a, b in zip(first[2:], second[2:]))


def sizing_name(point, grid):
    """The sizing's name of one of the study's points."""
    found = [corner.name for corner in grid if same_point(sizing_point(corner), point)]
    if len(found) != 1:
        raise SupplyError(f"{point_text(point)} is {len(found)} corners of the sizing's grid, not one")
    return found[0]


def sizing_corner(name, grid):
    found = [corner for corner in grid if corner.name == name]
    if len(found) != 1:
        raise SupplyError(f"{name!r} is not a corner of the sizing's grid")
    return found[0]


def lock_point(corner):
    return (corner["process"], passives(corner), corner["vdd"], corner["temp"])


@dataclass(frozen=True)
class Predictions:
    """What the sizing predicts that the study measures: the box's slowest corner,
    the crossing's share it takes for the least GBW, and the class-AB loop's output
    current in uA by corner name, with the grid that names the corners."""

    slowest: object
    crossing_share: float
    outputs: dict
    grid: tuple


def box_slowest(tables, grid):
    box = tables.get("box")
    if not isinstance(box, dict):
        raise SupplyError(f"{SIZING} has no [box] table, which names the box's slowest corner; run make sizing")
    name = box.get("slowest")
    if not isinstance(name, str):
        raise SupplyError(f"{SIZING} [box] slowest is {name!r}, not a corner name")
    return sizing_corner(name, grid)


def classab_outputs(tables, names):
    """{name: uA} of [classab] output_ua_<name> for each of `names`. A missing table
    or key, a value that is not a positive number and a key of any other corner raise."""
    classab = tables.get("classab")
    if not isinstance(classab, dict):
        raise SupplyError(f"{SIZING} has no [classab] table, which holds the class-AB loop's output currents; run make sizing")
    found, problems = {}, []
    for name in names:
        key = f"output_ua_{name}"
        value = classab.get(key)
        if value is None:
            problems.append(f"{key} is missing")
        elif not (number(value) and value > 0):
            problems.append(f"{key} = {value!r} is not a positive current")
        else:
            found[name] = float(value)
    others = [key for key in classab if key != "about" and key.removeprefix("output_ua_") not in names]
    if others:
        problems.append(f"{', '.join(others)} {'is' if len(others) == 1 else 'are'} not the output current of a corner the study measures")
    if problems:
        raise SupplyError(f"{SIZING} [classab]: " + "; ".join(problems))
    return found


def budget_share(targets_text):
    try:
        value = tomllib.loads(targets_text)["budget"]["crossing_share"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SupplyError(f"{TARGETS} has no readable [budget] crossing_share: {error}") from error
    if not (number(value) and 0 < value <= 1):
        raise SupplyError(f"{TARGETS} [budget] crossing_share is {value!r}, not a share in (0, 1]")
    return float(value)


def read_predictions(sizing_text, targets_text, locked):
    """The sizing's predictions, checked before any run: the [box] table's slowest
    corner and the [classab] output currents at tt and the 36 corners of the box."""
    try:
        tables = tomllib.loads(sizing_text)
    except tomllib.TOMLDecodeError as error:
        raise SupplyError(f"cannot read {SIZING}: {error}") from error
    grid = tuple(sizing_grid())
    slowest = box_slowest(tables, grid)
    typical = [corner for corner in locked if corner["name"] == TYPICAL]
    if len(typical) != 1:
        raise SupplyError(f"{LIMITS} has {len(typical)} corners {TYPICAL}, not one")
    names = [sizing_name(point, grid) for point in [lock_point(typical[0]), *box_keys()]]
    return Predictions(slowest, budget_share(targets_text), classab_outputs(tables, names), grid)


@dataclass(frozen=True)
class OutputCheck:
    """The class-AB loop's output current against the measured one at a corner."""

    name: str
    point: tuple
    predicted_ua: float
    measured_ua: float

    @property
    def error(self):
        return self.predicted_ua / self.measured_ua - 1


def compare_outputs(predicted, measured, grid):
    """OutputChecks of `predicted` ({name: uA}) against `measured` ({point: uA}), the
    largest |error| first. Equal errors keep the order of `measured`. A point that maps
    to no prediction and a prediction that no point measures raise."""
    checks = []
    for point, value in measured.items():
        name = sizing_name(point, grid)
        if name not in predicted:
            raise SupplyError(f"{SIZING} [classab] predicts no output current at {name}")
        if not (number(value) and value > 0):
            raise SupplyError(f"the output current measured at {name} is {value!r}, not a positive current")
        checks.append(OutputCheck(name, point, predicted[name], float(value)))
    unmeasured = sorted(set(predicted) - {check.name for check in checks})
    if unmeasured:
        raise SupplyError(f"no measured output current at {', '.join(unmeasured)}")
    return sorted(checks, key=lambda check: -abs(check.error))


def outputs_past(checks, tolerance=OUTPUT_TOLERANCE):
    return [check for check in checks if abs(check.error) > tolerance]


def largest_by_sign(checks):
    """(largest positive error, most negative error); None where no error has that sign."""
    above = [check for check in checks if check.error > 0]
    below = [check for check in checks if check.error < 0]
    return (max(above, key=lambda check: check.error, default=None),
            min(below, key=lambda check: check.error, default=None))


# The study

GBW_CORNERS = (TYPICAL, SLOW_CORNER, BOX_SLOWEST)


def calls(bases):
    box = tuple(bases[process, level] for process in PROCESSES for level in PASSIVES)
    return (
        Call("gbw", ("supply_loop", "supply_gm"), GBW_CORNERS),
        Call("table", ("supply_dc", "supply_branches"), TABLE_CORNERS),
        Call("box", ("supply_branches",), box, (("vdd", SUPPLIES), ("temp", TEMPERATURES))),
        Call("coefficient", ("supply_branches",), (TYPICAL,), (("vdd", SUPPLIES),)),
        Call("sweep", ("supply_sweep",), (TYPICAL,)),
    )


def drain_currents(run):
    return {name: value for name, value in run.figures.items() if name != "iq_ua"}


def named_device(devices, path):
    found = [device for device in devices if device.path == path]
    if len(found) != 1:
        raise SupplyError(f"the netlist holds {len(found)} devices {path}, not one")
    return found[0]


def operating_point(run, devices, assigned):
    """(branch currents in uA, iq_ua), with the branches held to iq_ua."""
    currents = {key: value * 1e6 for key, value in branch_currents(devices, assigned, drain_currents(run)).items()}
    check_sum(sum(currents.values()), run.figures["iq_ua"], f"{run.bench} {run.folder}")
    return currents, run.figures["iq_ua"]


def watched(run, devices):
    """The beta multiplier's, the output stage's and the whole supply current, in uA."""
    currents = drain_currents(run)
    return {
        "beta": into(named_device(devices, BETA_DIODE), "d", currents) * 1e6,
        "output": supply_current(named_device(devices, OUTPUT_DEVICE), devices, currents) * 1e6,
        "iq": run.figures["iq_ua"],
    }


@dataclass
class Study:
    table: dict = field(default_factory=dict)
    iq: dict = field(default_factory=dict)
    box: dict = field(default_factory=dict)
    coefficient: dict = field(default_factory=dict)
    sweep: dict = field(default_factory=dict)
    gbw: dict = field(default_factory=dict)
    shares: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    output: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)
    predictions: Predictions = None
    commands: dict = field(default_factory=dict)
    seconds: float = 0.0
    runs: int = 0


def check_point(run, process, passives_level, vdd=None, temp=None):
    point = run.point
    if point.process != process or point.passives != passives_level \
            or (vdd is not None and point.vdd != vdd) or (temp is not None and point.temp != temp):
        raise SupplyError(f"{run.bench} {run.folder} ran at {point.text}, not where the study expects it")


def evaluate(study, found, devices, assigned, locked, sizing_text, predictions):
    """Fills the study's figures from the runs of every call, {call name: {bench: [Run]}},
    and holds them against the sizing's `predictions`."""
    study.predictions = predictions
    corners = {corner["name"]: corner for corner in locked}
    for name in (*TABLE_CORNERS, TYPICAL, SLOW_CORNER):
        if name not in corners or passives(corners[name]) is None:
            raise SupplyError(f"the lock has no corner {name} with its resistors and capacitors together")

    # branch table
    dc = by_corner(found["table"]["supply_dc"], TABLE_CORNERS)
    branches = by_corner(found["table"]["supply_branches"], TABLE_CORNERS)
    for name in TABLE_CORNERS:
        corner = corners[name]
        check_point(branches[name], corner["process"], passives(corner), corner["vdd"], corner["temp"])
        currents, iq = operating_point(branches[name], devices, assigned)
        if abs(iq / dc[name].figures["iq_ua"] - 1) > 1e-4:
            raise SupplyError(f"{name}: the branches deck gives iq_ua {iq:g}, the dc bench {dc[name].figures['iq_ua']:g}; "
                              "they must be one circuit")
        check_sum(sum(currents.values()), dc[name].figures["iq_ua"], f"dc bench at {name}")
        study.table[name], study.iq[name] = currents, dc[name].figures["iq_ua"]
        figures = watched(branches[name], devices)
        study.bias[name], study.output[name] = figures["beta"], figures["output"]

    # box
    points = by_point(found["box"]["supply_branches"])
    for key, run in points.items():
        operating_point(run, devices, assigned)
        for quantity, value in watched(run, devices).items():
            study.box.setdefault(quantity, {})[key] = value
    for quantity in ("beta", "output", "iq"):
        check_box(study.box.get(quantity, {}))

    # class-AB output current against the sizing
    measured = {lock_point(corners[TYPICAL]): study.output[TYPICAL]} | {key: study.box["output"][key] for key in box_keys()}
    study.outputs = compare_outputs(predictions.outputs, measured, predictions.grid)

    # supply coefficient
    typical = corners[TYPICAL]
    ends = {}
    for run in found["coefficient"]["supply_branches"]:
        check_point(run, typical["process"], passives(typical), temp=typical["temp"])
        operating_point(run, devices, assigned)
        ends[run.point.vdd] = watched(run, devices)
    if sorted(ends) != list(SUPPLIES):
        raise SupplyError(f"the coefficient's runs are at {sorted(ends)} V, not {list(SUPPLIES)} V")
    for quantity in ("iq", "output"):
        study.coefficient[quantity] = (ends[SUPPLIES[0]][quantity], ends[SUPPLIES[1]][quantity],
                                       coefficient_pct(ends[SUPPLIES[0]][quantity], ends[SUPPLIES[1]][quantity]))
    sweep_run = by_corner(found["sweep"]["supply_sweep"], [TYPICAL])[TYPICAL]
    check_point(sweep_run, typical["process"], passives(typical), temp=typical["temp"])
    study.sweep = compare_sweep(study.coefficient["iq"][:2], sweep_ends(sweep_run.figures))

    # least GBW, each slow corner at its own least step against tt there
    loop = by_corner(found["gbw"]["supply_loop"], GBW_CORNERS)
    gm = by_corner(found["gbw"]["supply_gm"], GBW_CORNERS)
    width, length, count = miller(sizing_text, devices)
    points = {TYPICAL: lock_point(corners[TYPICAL]), SLOW_CORNER: lock_point(corners[SLOW_CORNER]),
              BOX_SLOWEST: sizing_point(predictions.slowest)}
    farads = {}
    for name in GBW_CORNERS:
        process, level, vdd, temp = points[name]
        check_point(loop[name], process, level, vdd, temp)
        check_point(gm[name], process, level, vdd, temp)
        where = f"supply_loop {name}"
        path = cap_file(loop[name].deck, where)
        farads[name] = miller_farads(cap_parameters(path.read_text(), path.name), corner_factor(loop[name].deck, where), width, length, count)
        study.shares[name] = measured_share(loop[name].figures, gm[name].figures)
    for name in (SLOW_CORNER, BOX_SLOWEST):
        step = study.shares[name].step
        study.gbw[name] = (split(loop[TYPICAL].figures, gm[TYPICAL].figures, farads[TYPICAL], step),
                           split(loop[name].figures, gm[name].figures, farads[name], step))
    study.gbw["drawn"] = (width, length, count)
    return study


def compare_sweep(op_ends, figures):
    """The sweep's slope between the operating points' supplies against theirs, and
    its local slopes over its first and last steps, in uA/V."""
    op_slope = slope(op_ends[0], op_ends[1], SUPPLIES[0], SUPPLIES[1])
    sweep_slope = slope(figures["iq_first"], figures["iq_last"], figures["vdd_first"], figures["vdd_last"])
    off = check_slopes(op_slope, sweep_slope)
    first = slope(figures["iq_first"], figures["iq_second"], figures["vdd_first"], figures["vdd_second"])
    last = slope(figures["iq_penultimate"], figures["iq_last"], figures["vdd_penultimate"], figures["vdd_last"])
    return {"op": op_slope, "sweep": sweep_slope, "off": off, "first": first, "last": last,
            "ends": (figures["iq_first"], figures["iq_last"])}


# The page

END_TEXT = {"temp": lambda value: f"{value:g} °C", "vdd": lambda value: f"{value:g} V",
            "passives": lambda value: f"R and C {value}", "process": str}
WATCHED = (
    ("beta", "Beta multiplier (`xbias.xmn_beta_diode`)"),
    ("output", "Output stage (`xout.xmp_out`)"),
    ("iq", "Whole supply current (`iq_ua`)"),
)


def point_text(key):
    process, level, vdd, temp = key
    return Point(process, vdd, temp, level).text


def command_text(study, name):
    return f"`{' '.join(study.commands[name])}`"


def made(study, name, record):
    return f"From {command_text(study, name)}, run by `{MAKE}` on {record}."


def branch_table(study):
    names = TABLE_CORNERS
    lines = ["| Part | Line | " + " | ".join(f"`{name}` (uA) | `{name}` (%)" for name in names) + " | Measured as |",
             "|---|---|" + "---|---|" * len(names) + "---|"]
    for group in dict.fromkeys(branch.group for branch in BRANCHES):
        members = [branch for branch in BRANCHES if branch.group == group]
        for branch in members:
            cells = [group if branch is members[0] else "", branch.label]
            for name in names:
                value = study.table[name][branch.key]
                cells += [f"{value:.2f}", f"{value / study.iq[name] * 100:.1f}"]
            lines.append("| " + " | ".join(cells + [branch.how]) + " |")
        if len(members) == 1:
            continue
        cells = ["", f"{group}, together"]
        for name in names:
            value = sum(study.table[name][branch.key] for branch in members)
            cells += [f"{value:.2f}", f"{value / study.iq[name] * 100:.1f}"]
        lines.append("| " + " | ".join(cells + [""]) + " |")
    cells = ["", "Sum of the lines"]
    for name in names:
        total = sum(study.table[name].values())
        cells += [f"{total:.2f}", f"{total / study.iq[name] * 100:.2f}"]
    lines.append("| " + " | ".join(cells + [""]) + " |")
    cells = ["", "`iq_ua` of the dc bench"]
    for name in names:
        cells += [f"{study.iq[name]:.2f}", "100"]
    lines.append("| " + " | ".join(cells + ["`benches/opamp/dc.sp`, the current through `Viq`"]) + " |")
    return lines


def lower(label):
    return label if label.startswith(("NMOS", "PMOS", "CCDA")) else label[0].lower() + label[1:]


def rise_text(study):
    """Where the current added from the first table corner to the second goes."""
    low, high = TABLE_CORNERS
    rise = {branch.label: study.table[high][branch.key] - study.table[low][branch.key] for branch in BRANCHES}
    total = study.iq[high] - study.iq[low]
    top = sorted(rise, key=lambda label: -rise[label])[:3]
    parts = [f"{lower(label)} ({rise[label]:+.1f} uA)" for label in top]
    return (f"From `{low}` to `{high}` the supply current rises by {total:.1f} uA, {total / study.iq[low] * 100:.0f} %, "
            f"and the lines that grow most are the {parts[0]}, the {parts[1]} and the {parts[2]}.")


def shares_table(study):
    lines = ["| Current | " + " | ".join(factor for factor, _, _ in FACTORS)
             + " | Product of the shares | Largest over least | Largest | Least |",
             "|---|" + "---|" * len(FACTORS) + "---|---|---|---|"]
    for quantity, label in WATCHED:
        currents = study.box[quantity]
        found = [share(currents, axis, ends) for _, axis, ends in FACTORS]
        ratio, largest, least = spread(currents)
        cells = [label, *(f"{item.ratio:.3f}, high at {END_TEXT[item.factor](item.high)}" for item in found),
                 f"{math.prod(item.ratio for item in found):.3f}", f"{ratio:.3f}",
                 f"{currents[largest]:.2f} uA at {point_text(largest)}", f"{currents[least]:.2f} uA at {point_text(least)}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def iq_limit():
    rows = crossings.spec_rows(ROOT / LIMITS)
    if "iq" not in rows or "max" not in rows["iq"]:
        raise SupplyError(f"{LIMITS} has no row iq with a max")
    return rows["iq"]["max"]


def box_text(study):
    currents = study.box["iq"]
    limit = iq_limit()
    past = [key for key in box_keys() if currents[key] > limit]
    ratio, largest, least = spread(currents)
    text = (f"Over the 36 corners the whole supply current runs from {currents[least]:.1f} uA to "
            f"{currents[largest]:.1f} uA, and {len(past)} of them {'are' if len(past) != 1 else 'is'} past the "
            f"{limit:g} uA of the `iq` row")
    if past:
        text += ": " + "; ".join(f"{point_text(key)} ({currents[key]:.1f} uA)" for key in sorted(past, key=lambda key: -currents[key]))
    return text + "."


def coefficient_table(study):
    lines = [f"| Current | At {SUPPLIES[0]:g} V (uA) | At {SUPPLIES[1]:g} V (uA) | Supply coefficient (%/V) |",
             "|---|---|---|---|"]
    for quantity, label in (("iq", "Whole supply current (`iq_ua`)"), ("output", "Output stage (`xout.xmp_out`)")):
        low, high, value = study.coefficient[quantity]
        lines.append(f"| {label} | {low:.2f} | {high:.2f} | {value:.2f} |")
    return lines


def shown(study, name):
    """A corner of the GBW split as the page names it."""
    return study.predictions.slowest.name if name == BOX_SLOWEST else name


# (label, format, figure of a Split, whether the GBW falls as the figure grows)
SPLIT_ROWS = (
    ("Gm (uS)", "{:.1f}", "gm_us", False),
    ("Cc, both Miller capacitors (pF)", "{:.3f}", "cc_pf", True),
    ("Crossing's share of Gm / (2π Cc)", "{:.3f}", "share", False),
    ("Gm / (2π Cc) (MHz), from the gm bench", "{:.3f}", "gm_cc_mhz", False),
    ("GBW (MHz), from the loop bench", "{:.3f}", "gbw_mhz", False),
)


def effect(typical, slow, figure, falls):
    first, second = getattr(typical, figure), getattr(slow, figure)
    return first / second if falls else second / first


def gbw_table(study):
    """Both slow corners at their own least step, each beside tt at that step."""
    header, lines = ["Figure"], []
    for name in (SLOW_CORNER, BOX_SLOWEST):
        step = study.gbw[name][1].step
        header += [f"`{TYPICAL}`, step {step}", f"`{shown(study, name)}`, step {step}", f"On the GBW, against `{TYPICAL}`"]
    for label, form, figure, falls in SPLIT_ROWS:
        cells = [label]
        for name in (SLOW_CORNER, BOX_SLOWEST):
            typical, slow = study.gbw[name]
            cells += [form.format(getattr(typical, figure)), form.format(getattr(slow, figure)),
                      f"{effect(typical, slow, figure, falls):.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|", *lines]


def fall_text(study, name):
    typical, slow = study.gbw[name]
    return (f"the fall from {typical.gbw_mhz:.2f} MHz to {slow.gbw_mhz:.2f} MHz at `{shown(study, name)}` splits into "
            f"Gm {effect(typical, slow, 'gm_us', False):.3f}, Cc {effect(typical, slow, 'cc_pf', True):.3f} and the "
            f"crossing's share {effect(typical, slow, 'share', False):.3f}")


def share_table(study):
    lines = [f"| Corner | Least GBW (MHz) | At step | Gm / (2π Cc) at step {MID_STEP} (MHz) | Crossing's measured share |",
             "|---|---|---|---|---|"]
    for name in GBW_CORNERS:
        found = study.shares[name]
        lines.append(f"| `{shown(study, name)}` | {found.least_mhz:.3f} | {found.step} | {found.mid_mhz:.3f} | {found.share:.3f} |")
    return lines


def share_text(study):
    budget = study.predictions.crossing_share
    measured = study.shares[BOX_SLOWEST].share
    return (f"At the box's slowest corner the share against the gm bench is {measured:.3f}, against the sizing's "
            f"{budget:g} taken against its own Gm / (2π Cc). Applied to the gm bench's Gm / (2π Cc), the sizing's "
            f"share would put the least GBW {(budget / measured - 1) * 100:+.1f} % off the loop bench's there.")


def output_table(checks, rows=OUTPUT_ROWS):
    """The `rows` corners of the largest |error|, and the largest error of each sign."""
    shown_checks = list(checks[:rows])
    for extreme in largest_by_sign(checks):
        if extreme is not None and extreme not in shown_checks:
            shown_checks.append(extreme)
    lines = ["| Corner | Where | Sizing (uA) | Measured (uA) | Error (%) |", "|---|---|---|---|---|"]
    for check in sorted(shown_checks, key=lambda check: -abs(check.error)):
        lines.append(f"| `{check.name}` | {point_text(check.point)} | {check.predicted_ua:.2f} | {check.measured_ua:.2f} "
                     f"| {check.error * 100:+.2f} |")
    return lines


def output_text(checks, tolerance=OUTPUT_TOLERANCE):
    worst = checks[0]
    above, below = largest_by_sign(checks)
    signs = [f"the largest positive error is {above.error * 100:+.2f} % at `{above.name}`" if above else "no error is positive",
             f"the most negative {below.error * 100:+.2f} % at `{below.name}`" if below else "no error is negative"]
    text = (f"The largest |error| is {worst.error * 100:+.2f} % at `{worst.name}` ({point_text(worst.point)}). Of the "
            f"errors, {signs[0]} and {signs[1]}. ")
    past = outputs_past(checks, tolerance)
    if not past:
        return text + f"Every one of the {len(checks)} corners is within {tolerance * 100:g} %."
    return text + (f"{len(past)} of the {len(checks)} corners {'are' if len(past) != 1 else 'is'} past "
                   f"{tolerance * 100:g} %, {', '.join(f'`{check.name}`' for check in past)}, so `{MAKE}` fails after "
                   "writing this section.")


def page(study, record, config):
    sweep = study.sweep
    slow, slowest = study.shares[SLOW_CORNER], study.shares[BOX_SLOWEST]
    corner = study.predictions.slowest
    width, length, count = study.gbw["drawn"]
    gap = max(abs(sum(study.table[name].values()) - study.iq[name]) for name in TABLE_CORNERS)
    startup = study.table[TYPICAL]["startup"]
    bias = study.bias[TYPICAL]
    return [
        f"`{MAKE}` runs `{SCRIPT}`, which shows where the supply current goes, what moves it over the box of the "
        "specification (VDD 1.62 V to 1.98 V, -40 °C to 85 °C, process ss, tt and ff, resistors and capacitors "
        "low, typical and high), how it follows the supply, what sets the least GBW, and how the sizing's "
        "class-AB output current holds against the measured one. The script writes this section, and fails, "
        "leaving the page alone, when a run fails, a figure is missing or a line cannot be read.",
        "",
        f"Every run is a `signoff sim` run on the schematic, with the configuration `{relative(config)}` that the "
        f"script writes. It includes `{LIMITS}`, names the cell and the study's benches, and adds the base corners "
        "that the lock lacks. The benches run under names of their own, so that no row judges them, and a non-zero "
        "exit of `signoff sim` is a failed run. The study's two decks are written from the dc bench "
        f"(`{DC_BENCH}`): one prints the drain current of every MOS after the operating point, and the other sweeps "
        "VDD in one `.dc` run.",
        "",
        "### Where the current goes",
        "",
        f"The table gives the supply current line by line in the operating point of the dc bench's circuit (follower "
        f"at VDD/2, trim code 32, into 5 pF and 15 kOhm to VDD/2) at `{TABLE_CORNERS[0]}` and at `{TABLE_CORNERS[1]}`, "
        "the lock's corner of the largest supply current. The script flattens the netlist itself and gives every "
        "device that touches `vdd` to one line, by its instance path. It stops with a message when such a device "
        "belongs to no line or to two.",
        "",
        *branch_table(study),
        "",
        "A MOS with its source on `vdd` draws its drain current from it. A device that touches `vdd` only with its "
        "body draws junction leakage alone, which is not read and counts as zero. The NMOS pair draws its current "
        "through the top folding sources `xsum.xmp_fold_*`, so their current is split in two. The pair's line is "
        "the pair devices' drain currents, and the folding line is the top cascodes' current less what the trim DAC "
        "feeds into the folding nodes, because the DAC's line already holds that current. The folding line also "
        "holds the floating class-AB control, which sits under the top cascode of branch a. In the same way the NMOS "
        "replica draws its current through CCDA2's sense diode, so that device stands in the replicas' line. The "
        f"lines add up to the dc bench's `iq_ua` within {gap:.2g} uA at both corners, and the script fails when the "
        f"lines of any operating point it reads are more than {SUM_TOLERANCE * 100:g} % from its `iq_ua`.",
        "",
        f"The start-up chain draws {startup:.2f} uA at `{TYPICAL}`, {startup / bias * 100:.1f} % of the "
        f"{bias:.2f} uA bias current in `{BETA_DIODE}`, and the sizing's budget has no line for it. " + rise_text(study),
        "",
        made(study, "table", record),
        "",
        "### What moves the current",
        "",
        "The box has 36 extreme corners, each process with each passive setting, both supplies and both "
        "temperatures. The resistors and capacitors move together, both low, both typical or both high. We run "
        "each process with each passive setting as a base corner, with `--at vdd=1.62,1.98 --at temp=-40,85`.",
        "",
        "A factor's share of the spread is the geometric mean, over every combination of the other factors' "
        "levels, of the current at the factor's high-current end over the current at its low-current end. The ends "
        "of process are ss and ff and those of the passives are low and high, with tt and typical taken among the "
        "other factors' levels. So temperature's and supply's shares are means of 18 ratios, and process's and the "
        "passives' of 12. The high-current end is the one with the larger mean, so a factor that lowers the current "
        "has its low end as its high-current end. The product of the four shares equals the largest over the least "
        "current only where the factors act independently, each scaling the current by its own ratio whatever the "
        "others are. Where the two columns differ, the factors interact.",
        "",
        *shares_table(study),
        "",
        box_text(study),
        "",
        made(study, "box", record),
        "",
        "### Output current against the sizing",
        "",
        f"The sizing's class-AB loop predicts the output stage's quiescent current at `{TYPICAL}` and at the 36 "
        f"corners of the box (`{SIZING}` [classab], `output_ua_` and the corner's name). We compare each with the "
        f"drain current of `{OUTPUT_DEVICE}` in the operating point of the dc bench's circuit, from the box's runs "
        f"above and, at `{TYPICAL}`, from the branch table's run. The error is the prediction over the measured "
        f"current, less one, and the prediction must hold within {OUTPUT_TOLERANCE * 100:g} % at every corner. The "
        f"corners go by the sizing's names. The table gives the {OUTPUT_ROWS} corners of the largest |error|, and the "
        "largest error of each sign where it is not among them.",
        "",
        *output_table(study.outputs),
        "",
        output_text(study.outputs),
        "",
        f"From {command_text(study, 'box')} and, at `{TYPICAL}`, {command_text(study, 'table')}, run by `{MAKE}` on "
        f"{record}.",
        "",
        "### Supply coefficient",
        "",
        f"The supply coefficient is dI/dVDD / I, from the operating points at {SUPPLIES[0]:g} V and {SUPPLIES[1]:g} V "
        f"at `{TYPICAL}` and 27 °C, as their difference over {SUPPLIES[1] - SUPPLIES[0]:.2f} V and over the mean of "
        "both currents.",
        "",
        *coefficient_table(study),
        "",
        f"A DC sweep of VDD from {SUPPLIES[0]:g} V to {SUPPLIES[1]:g} V in steps of {SWEEP_STEP_V * 1000:g} mV, in one "
        "`.dc` run of the dc bench's circuit with its VDD/2 sources following the sweep, checks the first figure. "
        f"Between the same two ends it rises by {sweep['sweep']:.2f} uA/V, against {sweep['op']:.2f} uA/V from the "
        f"operating points, {sweep['off'] * 100:+.3f} % apart, and the script fails past "
        f"{SLOPE_TOLERANCE * 100:g} %. Its local slope is {sweep['first']:.2f} uA/V over the first step and "
        f"{sweep['last']:.2f} uA/V over the last.",
        "",
        f"{made(study, 'coefficient', record)[:-1]}, and the sweep from {command_text(study, 'sweep')}.",
        "",
        "### The least GBW",
        "",
        f"At `{SLOW_CORNER}`, the lock's slow corner, the loop bench's least GBW is {slow.least_mhz:.3f} MHz, at "
        f"step {slow.step} (VCM = {slow.step} VDD/{STEPS}). At `{corner.name}` ({point_text(sizing_point(corner))}), "
        f"the box's slowest corner as the sizing predicts it (`{SIZING}` [box] slowest), it is "
        f"{slowest.least_mhz:.3f} MHz, at step {slowest.step}. The study runs that corner as a base corner of its "
        f"own, `{BOX_SLOWEST}`. The table splits both into Gm, Cc and the crossing's share of Gm / (2π Cc), each "
        f"beside `{TYPICAL}` at the same step. Gm / (2π Cc) is the gm bench's, "
        "and Cc comes from the kit's MIM parameters `sw_cap_mim_ca` and `sw_cap_mim_dw` of the file that each "
        f"run's deck includes (`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice`), with "
        f"{count} capacitors drawn {width:g} um by {length:g} um (`{SIZING}` [capacitor.cc], the netlist checked "
        "against it). Gm is then (Gm / 2π Cc) × 2π Cc, and the crossing's share is the loop's GBW over "
        "Gm / (2π Cc). The columns \"On the GBW\" give each figure's effect on the GBW against `tt`, Cc as tt's "
        "over the corner's because the GBW falls as Cc grows. The first three multiply to the GBW's ratio, and "
        "the first two to that of Gm / (2π Cc).",
        "",
        *gbw_table(study),
        "",
        f"So {fall_text(study, SLOW_CORNER)}, and {fall_text(study, BOX_SLOWEST)}.",
        "",
        "The sizing predicts the least GBW at each corner as Gm / (2π Cc) at VDD/2 times the crossing's share, "
        f"`crossing_share` in `{TARGETS}` [budget], {study.predictions.crossing_share:g}. The targets take that "
        "share against the sizing's own Gm / (2π Cc), whose device study can sit a few per cent from the gm bench "
        "(review finding R6-6). The table gives the share against the gm bench, the loop bench's least GBW, at "
        f"whatever step it falls, over the gm bench's Gm / (2π Cc) at step {MID_STEP} (VCM = VDD/2).",
        "",
        *share_table(study),
        "",
        share_text(study),
        "",
        made(study, "gbw", record),
        "",
        f"The {study.runs} runs took {study.seconds:.0f} s, at most {JOBS} at a time.",
    ]


# Running

def check_markers(doc, begin=BEGIN, end=END):
    """The page must hold the pair of markers once, in order, before any run starts."""
    doc = Path(doc)
    if not doc.is_file():
        raise SupplyError(f"{doc} is missing")
    text = doc.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SupplyError(f"{doc} must hold {begin} and then {end}, once each")

INPUTS = (NETLIST, SIZING, TARGETS, DC_BENCH, LOOP_BENCH, GM_BENCH, LIMITS, SCRIPT, "benches/opamp/crossings.py",
          "tilemint/sizing.py")


def run_calls(study, planned, config, out, devices, jobs):
    """Each call in turn, each with `jobs` runs at a time."""
    found = {}
    start = time.monotonic()
    for call in planned:
        begun = time.monotonic()
        found[call.name] = sim(call, config, out, devices, jobs)
        study.commands[call.name] = call.words(config, out, jobs)
        study.runs += call.runs
        print(f"supply: {call.name:12} {call.runs:3} runs {time.monotonic() - begun:6.1f} s", flush=True)
    study.seconds = time.monotonic() - start
    return found


def conclude(doc, lines, checks, tolerance=OUTPUT_TOLERANCE):
    """Writes the section, then returns a message naming the corners where the
    sizing's output current is past the tolerance, or None. Like a missed row of
    make characterise, such a corner is written first and fails the command after."""
    write_block(doc, lines, BEGIN, END)
    past = outputs_past(checks, tolerance)
    if not past:
        return None
    return (f"the sizing's class-AB output current is past {tolerance * 100:g} % of the measured one at "
            + ", ".join(f"{check.name} ({check.error * 100:+.2f} %)" for check in past))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the configuration, the decks and the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="page that takes the section")
    options = parser.parse_args(argv)

    try:
        if not 1 <= options.jobs <= JOBS:
            raise SupplyError(f"--jobs must be 1 to {JOBS}, not {options.jobs}")
        check_markers(options.doc)
        paths = list(INPUTS)
        before, record = contents(paths), tree(paths)
        netlist_text, sizing_text = read_text(NETLIST), read_text(SIZING)
        locked = locked_corners()
        predictions = read_predictions(sizing_text, read_text(TARGETS), locked)
        config, devices, assigned, bases = prepare(options.out, netlist_text, predictions.slowest)
        study = Study()
        found = run_calls(study, calls(bases), config, options.out / "runs", devices, options.jobs)
        check_unchanged(before, paths)
        evaluate(study, found, devices, assigned, locked, sizing_text, predictions)
        missed = conclude(options.doc, page(study, record, config), study.outputs)
    except CrossingError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    worst = study.outputs[0]
    print(f"supply: the sizing's output current is off by at most {worst.error * 100:+.2f} %, at {worst.name}")
    print(f"supply: {study.runs} runs in {study.seconds:.0f} s; the section in {relative(options.doc)} is written")
    if missed:
        print(f"supply: {missed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
