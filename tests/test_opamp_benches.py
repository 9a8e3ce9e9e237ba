"""The op-amp's dc and startup benches: ports, nodesets and the bias_op row against
the design files, and the benches' arithmetic on planted currents."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
DC = ROOT / "benches" / "opamp" / "dc.sp"
STARTUP = ROOT / "benches" / "opamp" / "startup.sp"
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
CONFIG = ROOT / "signoff" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

PORTS = ["vdd", "vss", "inp", "inn", "out"] + [f"trim{bit}" for bit in range(6)]
# Follower at VDD/2 and trim code 32: trim5 high, the other bits low
FOLLOWER = {"vss": "0", "inp": "inp", "inn": "out", "out": "out", "trim5": "vdd"} | {f"trim{bit}": "0" for bit in range(5)}
DECK_NODES = {DC: FOLLOWER | {"vdd": "vdd_dut"}, STARTUP: FOLLOWER | {"vdd": "vdd"}}
BIAS_NODES = {"xdut.xbias.nbeta": "nbeta_v", "xdut.xbias.pbeta": "pbeta_v"}
BIAS_OP_MARGINS = (0.8, 1.2)

VDD = 1.8
RAMP_US = 10
HOLD_US = 50
STEP_US = (RAMP_US + HOLD_US) / 1000
READ_TOLERANCE = 1e-3


class BenchTextError(ValueError):
    """A deck, netlist or printout is not in the form these checks read."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Reading decks and netlists

def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped."""
    try:
        return [line for _, line in spice.statements(text)]
    except spice.SpiceError as error:
        raise BenchTextError(str(error)) from None


def opamp_nodes(text):
    """The nodes of the one instance of `opamp`, by port. Anything else raises."""
    found = [line.split()[1:-1] for line in logical_lines(text)
             if line[:1].upper() == "X" and line.split()[-1].lower() == "opamp"]
    if len(found) != 1:
        raise BenchTextError(f"expected one instance of opamp, found {len(found)}")
    if len(found[0]) != len(PORTS):
        raise BenchTextError(f"opamp has {len(PORTS)} ports, the instance gives {len(found[0])} nodes")
    return dict(zip(PORTS, found[0]))


def subckt_ports(text, name):
    found = [line.split()[2:] for line in logical_lines(text)
             if line.lower().startswith(".subckt ") and line.split()[1].lower() == name]
    if len(found) != 1:
        raise BenchTextError(f"expected one .subckt {name}, found {len(found)}")
    return found[0]


def node_values(text, card):
    """{node: volts} of every `v(node) = number` on the deck's `card` lines (.nodeset or .ic)."""
    values = {}
    for line in logical_lines(text):
        if not line.lower().startswith(card + " "):
            continue
        rest = line[len(card):].strip()
        pairs = re.findall(rf"v\(\s*([\w.]+)\s*\)\s*=\s*({_NUMBER})(?=\s|$)", rest, flags=re.I)
        if not pairs or re.sub(rf"v\(\s*[\w.]+\s*\)\s*=\s*{_NUMBER}(?=\s|$)", "", rest, flags=re.I).strip():
            raise BenchTextError(f"unreadable {card} line: {line!r}")
        for node, value in pairs:
            if node.lower() in values:
                raise BenchTextError(f"{card} sets {node} twice")
            values[node.lower()] = float(value)
    if not values:
        raise BenchTextError(f"the deck has no {card} line")
    return values


def printed(text, name, count):
    """The values of the `count` lines `name = number`, in order. A garbled,
    non-finite, missing or extra line raises."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*({_NUMBER})\s*", line)
        if match is None or not math.isfinite(float(match[1])):
            raise BenchTextError(f"unreadable figure line: {line!r}")
        values.append(float(match[1]))
    if len(values) != count:
        raise BenchTextError(f"expected {count} lines of {name}, found {len(values)}")
    return values


def bias_table():
    table = tomllib.loads(SIZING.read_text())
    if "bias" not in table:
        raise BenchTextError(f"{SIZING.name} has no [bias] table")
    return table["bias"]


def config_row(name):
    rows = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise BenchTextError(f"expected one [[spec]] row {name} in {CONFIG.name}, found {len(rows)}")
    return rows[0]


def limit(name, bound):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    return rows[0][bound]


# Ports, nodesets and the bias_op row

@pytest.mark.parametrize("deck", sorted(DECK_NODES), ids=lambda path: path.name)
def test_deck_instantiates_opamp_with_its_ports_in_order(deck):
    assert opamp_nodes(deck.read_text()) == DECK_NODES[deck]


def test_netlist_declares_the_ports_in_order():
    assert subckt_ports(NETLIST.read_text(), "opamp") == PORTS


def test_nodesets_are_the_sizing_bias_voltages():
    bias = bias_table()
    assert node_values(STARTUP.read_text(), ".nodeset") == {node: bias[key] for node, key in BIAS_NODES.items()}


def test_transient_starts_the_nodeset_nodes_at_zero():
    assert node_values(STARTUP.read_text(), ".ic") == dict.fromkeys(BIAS_NODES, 0.0)


def test_bias_op_row_is_the_sizing_window_over_the_ci_corners():
    bias, row = bias_table(), config_row("bias_op")
    assert row["figure"] == "startup.bias_ua"
    assert row["min"] == pytest.approx(BIAS_OP_MARGINS[0] * bias["bias_ua_ci_min"], rel=1e-3)
    assert row["max"] == pytest.approx(BIAS_OP_MARGINS[1] * bias["bias_ua_ci_max"], rel=1e-3)
    assert (row["min"], row["max"]) == (bias["bias_op_min"], bias["bias_op_max"])


# The readers, on written-out text

INSTANCE = "Xdut vdd_dut 0 inp out out 0 0 0 0 0 vdd opamp\n"


def test_instance_reader_joins_continuations():
    text = "* title\nXdut vdd_dut 0 inp out out\n+ 0 0 0 0 0 vdd opamp\n"
    assert opamp_nodes(text) == DECK_NODES[DC]


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(INSTANCE.replace(" vdd opamp", " opamp"), id="eleven_nodes"),
        pytest.param(INSTANCE.replace(" opamp", " 0 opamp"), id="thirteen_nodes"),
        pytest.param(INSTANCE + INSTANCE.replace("Xdut", "Xtwo"), id="two_instances"),
        pytest.param(INSTANCE.replace("opamp", "opamp_core"), id="other_cell"),
        pytest.param("", id="nothing"),
    ],
)
def test_instance_reader_refuses(text):
    with pytest.raises(BenchTextError):
        opamp_nodes(text)


def test_swapped_inputs_differ_from_the_follower():
    swapped = opamp_nodes(INSTANCE.replace("0 inp out out", "0 out inp out"))
    assert swapped != DECK_NODES[DC]


@pytest.mark.parametrize(
    "text",
    [
        pytest.param("", id="missing"),
        pytest.param(".subckt opamp vdd vss\n.ends\n.subckt opamp vdd\n.ends\n", id="twice"),
    ],
)
def test_port_reader_refuses(text):
    with pytest.raises(BenchTextError):
        subckt_ports(text, "opamp")


NODESET = ".nodeset v(xdut.xbias.nbeta) = 0.5 v(xdut.xbias.pbeta) = 1.2\n"


def test_nodeset_reader():
    assert node_values(NODESET, ".nodeset") == {"xdut.xbias.nbeta": 0.5, "xdut.xbias.pbeta": 1.2}


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(NODESET.replace("0.5", "half"), id="word"),
        pytest.param(NODESET.replace("= 1.2", "= {pbeta}"), id="expression"),
        pytest.param(NODESET.replace("0.5", "0.5V"), id="unit"),
        pytest.param(NODESET + ".nodeset v(xdut.xbias.nbeta) = 0.6\n", id="twice"),
        pytest.param(".ic v(xdut.xbias.nbeta) = 0\n", id="missing"),
    ],
)
def test_nodeset_reader_refuses(text):
    with pytest.raises(BenchTextError):
        node_values(text, ".nodeset")


PRINTOUT = "bias_ua = 5.276\nsettle_us = 0\ncurrent_pct = 99.9\ncurrent_pct = 1.0e2\ncurrent_pct = 100.05\n"


def test_figure_reader_keeps_order():
    assert printed(PRINTOUT, "current_pct", 3) == [99.9, 100.0, 100.05]


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(PRINTOUT.replace("current_pct = 99.9\n", ""), id="missing"),
        pytest.param(PRINTOUT + "current_pct = 100\n", id="fourth"),
        pytest.param(PRINTOUT.replace("= 99.9", "= "), id="empty"),
        pytest.param(PRINTOUT.replace("= 99.9", "= nan"), id="nan"),
        pytest.param(PRINTOUT.replace("= 99.9", "= 99.9 %"), id="trailing"),
        pytest.param(PRINTOUT.replace("= 99.9", "= $&bias_pct"), id="unexpanded"),
    ],
)
def test_figure_reader_refuses(text):
    with pytest.raises(BenchTextError):
        printed(text, "current_pct", 3)


# Planted currents
#
# The planted op-amp holds ideal current sources and kit-named devices of a level 1
# model, so each probed drain current is a number we choose. A source's DC value is
# the operating point's current and its PWL the transient's. The nodeset nodes are
# resistors of their own: ngspice lets a nodeset's pull linger within its tolerance,
# which moves a square-law diode's current on that node by half a percent.

PLANTED_DEVICES = """\
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1
msky130_fd_pr__nfet_01v8_lvt d g s b planted_n w=10u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1
msky130_fd_pr__pfet_01v8_lvt d g s b planted_p w=10u l=1u
.ends
.model planted_n nmos level=1 vto=0.4 kp=200u
.model planted_p pmos level=1 vto=-0.4 kp=100u
"""


def pwl(points_ua):
    return " ".join(f"{time_us:.10g}u {current_ua:.10g}u" for time_us, current_ua in points_ua)


def settled(op_ua, final_ua):
    """Rises with the ramp and reaches its final value when the ramp ends."""
    return [(0, 0), (RAMP_US, final_ua), (RAMP_US + HOLD_US, final_ua)], op_ua


def source(name, into, op_ua, wave, scale=1.0):
    """An ideal current of `scale` times the planted one into `into`."""
    points = [(time_us, scale * current_ua) for time_us, current_ua in wave]
    return f"{name} vss {into} DC {scale * op_ua:.10g}u PWL({pwl(points)})"


def planted_opamp(iq_ua=100.0, bias=None, tail_n=None, tail_p=None, diode="xmn_beta_diode", node="nbeta"):
    """The op-amp subcircuit with planted currents. bias, tail_n and tail_p are
    (PWL points in us and uA, operating-point uA); each tail is split between its pair."""
    bias = bias or settled(5.0, 5.0)
    tail_n = tail_n or settled(20.0, 20.0)
    tail_p = tail_p or settled(20.0, 20.0)
    return PLANTED_DEVICES + "\n".join([
        ".subckt opamp_bias vss",
        source("Ibias", "diode", bias[1], bias[0]),
        f"{diode} diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1",
        f"Rnbeta {node} vss 1k",
        "Rpbeta pbeta vss 1k",
        ".ends",
        ".subckt opamp_input vss",
        source("Ina", "na", tail_n[1], tail_n[0], 0.5),
        source("Inb", "nb", tail_n[1], tail_n[0], 0.5),
        "xmn_in_a na na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1",
        "xmn_in_b nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1",
        f"Vhigh high vss {VDD}",
        source("Ipa", "pa", tail_p[1], tail_p[0], -0.5),
        source("Ipb", "pb", tail_p[1], tail_p[0], -0.5),
        "xmp_in_a pa pa high high sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1",
        "xmp_in_b pb pb high high sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1",
        ".ends",
        ".subckt opamp " + " ".join(PORTS),
        f"Iquiescent vdd vss {iq_ua:.10g}u",
        # 30 uA flows from the VDD/2 source through the load into the output, which iq_ua must leave out
        "Rpull out vss 15k",
        "xbias vss opamp_bias",
        "xinput vss opamp_input",
        ".ends",
    ]) + "\n"


def run_planted(bench, cells, folder, ramp_us=None, extra=""):
    """The bench, less its title, on the planted cells at 1.8 V and 27 C, and a
    later ramp_us as signoff sets it. Returns ngspice's output."""
    text = bench.read_text()
    if extra:
        text = text.replace("\n.endc", "\n" + extra + "\n.endc")
    params = [] if ramp_us is None else [("ramp_us", ramp_us)]
    deck = spice.bench_deck(text, cells, VDD, 27, title=f"* {bench.name} on planted currents", params=params)
    return spice.run(deck, folder)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_iq_reads_the_supply_current_alone(tmp_path, past):
    bar = limit("iq", "max")
    planted = bar + (0.5 if past else -0.5)
    (iq,) = printed(run_planted(DC, planted_opamp(iq_ua=planted), tmp_path), "iq_ua", 1)
    assert iq == pytest.approx(planted, abs=READ_TOLERANCE)
    assert (iq > bar) == past


def late_by(settle_us, final_ua=5.0, op_ua=5.0):
    """Sits at 40 % until `settle_us` after the ramp, then steps to its final value in 10 ns."""
    end = RAMP_US + settle_us
    return [(0, 0), (RAMP_US, 0.4 * final_ua), (end, 0.4 * final_ua), (end + 0.01, final_ua), (RAMP_US + HOLD_US, final_ua)], op_ua


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_settle_time_is_read_after_the_ramp(tmp_path, past):
    bar = limit("startup", "max")
    planted = bar + (0.5 if past else -0.5)
    output = run_planted(STARTUP, planted_opamp(bias=late_by(planted)), tmp_path)
    (settle,) = printed(output, "settle_us", 1)
    # the first point inside the band comes at most one step after the planted edge
    assert planted <= settle <= planted + 0.01 + STEP_US
    assert (settle > bar) == past


def two_excursions(first_ua, second_ua):
    """Leaves the 5 uA band at 15 us and at 25 us, by the given peaks."""
    wave = [(0, 0), (RAMP_US, 5), (14, 5), (15, first_ua), (16, 5), (24, 5), (25, second_ua), (26, 5), (RAMP_US + HOLD_US, 5)]
    return wave, 5.0


@pytest.mark.parametrize("first, second", [(8.0, 5.4), (5.4, 8.0)], ids=["large_first", "large_last"])
def test_settle_time_follows_the_last_excursion(tmp_path, first, second):
    output = run_planted(STARTUP, planted_opamp(bias=two_excursions(first, second)), tmp_path)
    (settle,) = printed(output, "settle_us", 1)
    # the second peak falls back to 5 uA in 1 us and enters the band at 5.25 uA
    enters = 25 + (second - 5.25) / (second - 5)
    assert enters - RAMP_US <= settle <= enters - RAMP_US + STEP_US


def test_settle_time_is_zero_when_settled_at_the_ramp_end(tmp_path):
    output = run_planted(STARTUP, planted_opamp(), tmp_path)
    assert printed(output, "settle_us", 1) == [0.0]


@pytest.mark.parametrize("order", [0, 1, 2])
def test_currents_are_shares_of_the_operating_point(tmp_path, order):
    """Each current ends at its own share: one just below 95 %, one just above 105 %,
    one at 100 %, rotated over the three so that a swap shows."""
    shares = [94.9, 105.1, 100.0][order:] + [94.9, 105.1, 100.0][:order]
    ops = [4.321, 18.0, 22.0]
    waves = [settled(op, op * share / 100) for op, share in zip(ops, shares)]
    output = run_planted(STARTUP, planted_opamp(bias=waves[0], tail_n=waves[1], tail_p=waves[2]), tmp_path)
    assert printed(output, "current_pct", 3) == pytest.approx(shares, abs=READ_TOLERANCE)
    assert printed(output, "bias_ua", 1) == pytest.approx([ops[0]], abs=READ_TOLERANCE)
    low, high = limit("startup_currents", "min"), limit("startup_currents", "max")
    assert sum(not low <= share <= high for share in printed(output, "current_pct", 3)) == 2


@pytest.mark.parametrize("bound, step", [("min", -0.01), ("max", 0.01)])
def test_bias_is_read_just_past_the_bias_op_row(tmp_path, bound, step):
    row = config_row("bias_op")
    planted = row[bound] + step
    output = run_planted(STARTUP, planted_opamp(bias=settled(planted, planted)), tmp_path)
    (bias,) = printed(output, "bias_ua", 1)
    assert bias == pytest.approx(planted, abs=READ_TOLERANCE)
    assert not row["min"] <= bias <= row["max"]


@pytest.mark.parametrize("ramp_us", [RAMP_US, 10000])
def test_points_stay_near_a_thousand(tmp_path, ramp_us):
    extra = 'let points = length(time)\necho "points = $&points"'
    output = run_planted(STARTUP, planted_opamp(), tmp_path, ramp_us, extra)
    (points,) = printed(output, "points", 1)
    assert 1000 <= points <= 1100


def test_renamed_bias_device_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_planted(STARTUP, planted_opamp(diode="xmn_reference"), tmp_path)


def test_renamed_bias_node_is_reported(tmp_path):
    """ngspice only warns of an .ic on a node that is gone; signoff fails such a run."""
    output = run_planted(STARTUP, planted_opamp(node="nref"), tmp_path)
    assert re.search(r"(?m)^Warning.*IC on non-existent node", output)
