"""The class-AB loop's output current: hand cases on made-up study tables, and the op-amp's operating point at tt."""

import math
import tomllib
from pathlib import Path
from unittest import mock

import pytest

from tilemint import sizing, spice, study
from tilemint.sizing import Design, Device, SizingError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
DC_BENCH = ROOT / "benches" / "opamp" / "dc.sp"
TARGETS = sizing.load_targets(ROOT / "design" / "opamp" / "targets.toml")
GRID = TARGETS["study"]["vds_v"]
TT = sizing.CI_CORNERS[0]
LOOP = ("mp_out", "mn_out", "mp_ab", "mn_ab", "mp_stack_out", "mp_stack_ab", "mn_stack_out", "mn_stack_ab")

# The study's 2 um fingers read mp_stack_out, one finger of 0.97 um, high in VSG,
# because the kit's model puts a narrower finger in another bin. The loop's output
# current therefore comes out a few per cent above the operating point's at tt, while
# the drawn current it replaces sits more than 10 % below.
OUTPUT_TOLERANCE = 0.08
FLOATING_TOLERANCE = 0.10


# Made-up tables

class LawTable:
    """A made-up study: VGS = vt + slope ln(density / 0.1 uA/um) - dibl VDS + body VSB,
    with the law of each device picked by its length."""

    def __init__(self, laws):
        self.laws = laws

    def vgs(self, length, density, vds_v, vsb_v=0.0):
        vt, slope, dibl, body = self.laws[length]
        return vt + slope * math.log(density / 1e-7) - dibl * vds_v + body * vsb_v

    def point(self, model, process, temp_c, length, density, vds_v, vsb_v=0.0):
        vt, slope, _, _ = self.laws[length]
        return study.DevicePoint(model, process, temp_c, length, density, vds_v, vsb_v, self.vgs(length, density, vds_v, vsb_v),
                                 1 / slope, 0.1, 0.05, vt, 1e-15, 1e-15, 1e-13)


LENGTHS = {name: 0.5 + 0.1 * index for index, name in enumerate(LOOP)}


def loop_design(widths, currents):
    """The eight loop devices, each at a length of its own so that a LawTable can tell
    them apart."""
    devices = {name: Device(name, "pfet_01v8_lvt" if name.startswith("mp") else "nfet_01v8_lvt", widths[name], LENGTHS[name], 1, 1,
                            currents[name]) for name in LOOP}
    return Design({}, devices, {}, {})


def laws(dibl=0.0, body=0.0):
    """PMOS devices at 0.40 V and 40 mV an e-fold, NMOS at 0.45 V and 35 mV, each with
    its own DIBL (dibl times 1 to 1.7) so that a device read at the wrong VDS shows."""
    table = {}
    for index, name in enumerate(LOOP):
        pmos = name.startswith("mp")
        table[LENGTHS[name]] = (0.40 if pmos else 0.45, 0.040 if pmos else 0.035, dibl * (1 + 0.1 * index), 0.0 if pmos else body)
    return LawTable(table)


# Unequal sides: Kp = Ib^2 W(mp_out) W(mp_ab) / (W(mp_stack_out) W(mp_stack_ab)) = 500 uA^2
# and Kn = 250 uA^2 the same way.
WIDTHS = {"mp_out": 20.0, "mn_out": 10.0, "mp_ab": 40.0, "mn_ab": 10.0,
          "mp_stack_out": 1.0, "mp_stack_ab": 10.0, "mn_stack_out": 0.5, "mn_stack_ab": 5.0}
CURRENTS = {"mp_out": 50.0, "mn_out": 50.0, "mp_ab": 8.0, "mn_ab": 8.0,
            "mp_stack_out": 2.5, "mp_stack_ab": 2.5, "mn_stack_out": 2.5, "mn_stack_ab": 2.5}


# The loop by hand

def test_loop_by_hand_in_weak_inversion():
    """With VGS logarithmic in current, each loop is a product: Iout Ip = Kp and
    Iout In = Kn. With Ip + In = 16 uA, Iout = (Kp + Kn) / 16 uA = 46.875 uA,
    Ip = 10.667 uA and In = 5.333 uA. A swapped side swaps the floating currents."""
    found = sizing.class_ab_loop(loop_design(WIDTHS, CURRENTS), laws(), TT, GRID)
    assert found.output_ua == pytest.approx(46.875, rel=1e-6)
    assert found.floating_p_ua == pytest.approx(500 / 46.875, rel=1e-6)
    assert found.floating_n_ua == pytest.approx(250 / 46.875, rel=1e-6)


@pytest.mark.parametrize("swap", [("mp_ab", "mp_stack_ab"), ("mn_ab", "mn_stack_ab")], ids=["pmos", "nmos"])
def test_loop_by_hand_sees_a_device_swapped_with_its_diode(swap):
    """Swapping a floating device's width with its stack diode's moves K of that side."""
    a, b = swap
    widths = {**WIDTHS, a: WIDTHS[b], b: WIDTHS[a]}
    kp = 2.5 ** 2 * widths["mp_out"] * widths["mp_ab"] / (widths["mp_stack_out"] * widths["mp_stack_ab"])
    kn = 2.5 ** 2 * widths["mn_out"] * widths["mn_ab"] / (widths["mn_stack_out"] * widths["mn_stack_ab"])
    found = sizing.class_ab_loop(loop_design(widths, CURRENTS), laws(), TT, GRID)
    assert found.output_ua == pytest.approx((kp + kn) / 16, rel=1e-6)
    assert found.output_ua != pytest.approx(46.875, rel=0.05)


def test_loop_reads_each_device_at_its_own_vds_and_vsb():
    """With DIBL and body effect in the table, the answer must close both loops with
    the outputs at VDD/2, each diode at VDS = VGS, the floating devices at the voltage
    between the output gates, and each NMOS floating device at a source one VGS up."""
    table = laws(dibl=0.05, body=0.1)
    design = loop_design(WIDTHS, CURRENTS)
    found = sizing.class_ab_loop(design, table, TT, GRID)

    def vgs(name, current, vds, vsb=0.0):
        return table.vgs(LENGTHS[name], current * 1e-6 / WIDTHS[name], vds, vsb)

    def diode(name, vsb=0.0):
        """VGS = law at VDS = VGS, solved for VGS."""
        vt, slope, dibl, body = table.laws[LENGTHS[name]]
        return (vt + slope * math.log(CURRENTS[name] * 1e-6 / WIDTHS[name] / 1e-7) + body * vsb) / (1 + dibl)

    mid = TT.vdd_v / 2
    vsg_out, vgs_out = vgs("mp_out", found.output_ua, mid), vgs("mn_out", found.output_ua, mid)
    between = TT.vdd_v - vsg_out - vgs_out
    assert GRID[0] < between < GRID[-1], "the case must keep the floating devices inside the grid"
    stack_n_out = diode("mn_stack_out")
    pmos = vsg_out + vgs("mp_ab", found.floating_p_ua, between) - diode("mp_stack_out") - diode("mp_stack_ab")
    nmos = vgs_out + vgs("mn_ab", found.floating_n_ua, between, vgs_out) - stack_n_out - diode("mn_stack_ab", stack_n_out)
    assert abs(pmos) < 1e-6 and abs(nmos) < 1e-6, f"loops left open by {pmos * 1e3:.3f} and {nmos * 1e3:.3f} mV"
    assert found.floating_p_ua + found.floating_n_ua == pytest.approx(16.0, rel=1e-6)


# The loop's range and its inputs

def range_case(ratio):
    """Kp = Kn = 400 ratio uA^2 puts each floating device at its drawn 8 uA and the
    output at ratio times its drawn 50 uA."""
    k = 400 * ratio
    widths = {**WIDTHS, "mp_stack_out": 2.5 ** 2 * 20 * 40 / (k * 10), "mn_stack_out": 2.5 ** 2 * 10 * 10 / (k * 5)}
    return sizing.class_ab_loop(loop_design(widths, CURRENTS), laws(), TT, GRID)


@pytest.mark.parametrize("ratio", [7.9, 1 / 7.9], ids=["high", "low"])
def test_loop_just_inside_its_range(ratio):
    assert range_case(ratio).output_ua == pytest.approx(50 * ratio, rel=1e-6)


@pytest.mark.parametrize("ratio", [8.1, 1 / 8.1], ids=["high", "low"])
def test_loop_just_past_its_range_fails(ratio):
    with pytest.raises(SizingError, match="mp_out"):
        range_case(ratio)


def test_loop_without_a_stack_diode_fails():
    design = loop_design(WIDTHS, CURRENTS)
    del design.devices["mn_stack_ab"]
    with pytest.raises(SizingError, match="mn_stack_ab"):
        sizing.class_ab_loop(design, laws(), TT, GRID)


@pytest.mark.parametrize("current", [0.0, -2.5, float("nan")], ids=["zero", "negative", "nan"])
def test_loop_with_a_garbled_current_fails(current):
    with pytest.raises(SizingError, match="mp_stack_ab"):
        sizing.class_ab_loop(loop_design(WIDTHS, {**CURRENTS, "mp_stack_ab": current}), laws(), TT, GRID)


@pytest.mark.parametrize("vds, expected", [(0.05, min(GRID)), (0.4, 0.4), (1.2, max(GRID))], ids=["below", "inside", "above"])
def test_vds_held_inside_the_grid_in_either_order(vds, expected):
    assert sizing.held_vds(vds, GRID) == expected
    assert sizing.held_vds(vds, list(reversed(GRID))) == expected


@pytest.mark.parametrize("target, expected", [(0.25, 0.5), (0.0001, 0.01), (100.0, 10.0)], ids=["inside", "below", "above"])
def test_bisection_meets_the_target_or_the_nearer_end(target, expected):
    assert sizing.bisect_log(lambda x: x * x, target, 0.01, 10.0) == pytest.approx(expected, rel=1e-6)


def test_diode_read_at_its_own_vgs():
    table = laws(dibl=0.1)
    device = loop_design(WIDTHS, CURRENTS).devices["mp_stack_out"]
    vt, slope, dibl, _ = table.laws[device.l]
    expected = (vt + slope * math.log(2.5e-6 / 1.0 / 1e-7)) / (1 + dibl)
    assert sizing.diode_vgs(table, device, TT, GRID) == pytest.approx(expected, abs=1e-6)


# evaluate at the loop's current

class EveryDevice(dict):
    """The loop's devices, and any other device evaluate asks for made on first use,
    each at a length of its own."""

    def __missing__(self, name):
        model = "pfet_01v8_lvt" if name.startswith("mp") else "nfet_01v8_lvt"
        device = Device(name, model, 10.0, 2.0 + len(self) / 64, 1, 1, 10.0)
        self[name] = device
        return device


class EveryLaw(LawTable):
    """LawTable for the loop's lengths; any other device at 0.5 V, a VDSAT of 0.1 V
    and the rest of a plain point."""

    def point(self, model, process, temp_c, length, density, vds_v, vsb_v=0.0):
        if length in self.laws:
            return super().point(model, process, temp_c, length, density, vds_v, vsb_v)
        return study.DevicePoint(model, process, temp_c, length, density, vds_v, vsb_v, 0.5, 15.0, 0.1, 0.05, 0.4, 1e-15, 1e-15, 1e-13)


@pytest.mark.parametrize("output_ua", [30.0, 70.0])
def test_evaluate_takes_the_output_stage_at_the_given_current(output_ua):
    design = loop_design(WIDTHS, CURRENTS)
    devices = EveryDevice(design.devices)
    values = {"i0_ua": 20.0, "cc_pf": 6.4, "output_quiescent_ua": 50.0, "tail_vds_v": 0.12, "dac_lsb_ua": 0.07,
              "fold_bottom_largest_ua": 60.0}
    table = EveryLaw(laws().laws)
    # The DAC's mirror shares need the bias devices, which this design leaves out
    with mock.patch.object(sizing, "dac_share", return_value=1.0):
        figures = sizing.evaluate(Design(values, devices, {}, {}), table, TT, TARGETS, output_ua)
    vsg_out = table.vgs(LENGTHS["mp_out"], output_ua * 1e-6 / WIDTHS["mp_out"], sizing.vds_of(devices["mp_out"], TT))
    assert figures["output_quiescent_ua"] == output_ua
    assert figures["output_gm_us"] == pytest.approx((1 / 0.040 + 1 / 0.035) * output_ua)
    assert figures["output_headroom_p_mv"] == pytest.approx((vsg_out - 0.2) * 1e3)


# The loop against the op-amp's operating point at tt

def sized_design(sized):
    """The design as sizing.toml holds it, at the tt bias current."""
    devices = {name: Device(name, table["model"], table["w"], table["l"], table["nf"], table["count"], table["id_ua"])
               for name, table in sized["device"].items()}
    design = Design(dict(sized["design"]), devices, {}, {})
    return sizing.with_bias(design, sized["predicted"]["tt"]["bias_ua"] / sized["bias"]["bias_ua_tt"])


def operating_point_deck(sized):
    """The dc bench as signoff runs it at tt, with the loop devices' currents printed."""
    cells = "\n".join([f".lib {spice.model_library('tt')} tt", f".include {NETLIST}",
                       f".nodeset v(xdut.xbias.nbeta)={sized['bias']['nbeta_v']} v(xdut.xbias.pbeta)={sized['bias']['pbeta_v']}"])
    paths = {"mp_out": ("xout.xmp_out", "pfet"), "mn_out": ("xout.xmn_out", "nfet"),
             "mp_ab": ("xsum.xmp_ab", "pfet"), "mn_ab": ("xsum.xmn_ab", "nfet")}
    probes = []
    for name, (path, kind) in paths.items():
        probes += [f"let {name}_ua = abs(@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt[id]) * 1e6", f'echo "{name}_ua = $&{name}_ua"']
    bench = DC_BENCH.read_text()
    if bench.count(".endc") != 1:
        raise AssertionError(f"{DC_BENCH} must hold one .endc")
    body = bench.replace(".endc", "\n".join(probes) + "\n.endc")
    return spice.bench_deck(body, cells, TT.vdd_v, TT.temp_c), [f"{name}_ua" for name in paths]


def test_loop_against_the_operating_point_at_tt(subset, tmp_path):
    sized = tomllib.loads(SIZING.read_text())
    deck, names = operating_point_deck(sized)
    found = spice.read_figures(spice.run(deck, tmp_path), names)
    design = sized_design(sized)
    loop = sizing.class_ab_loop(design, subset, TT, GRID)
    simulated = found["mp_out_ua"]
    assert found["mn_out_ua"] == pytest.approx(simulated, rel=0.01), "the follower at VDD/2 must carry one current in both output devices"
    assert loop.output_ua == pytest.approx(simulated, rel=OUTPUT_TOLERANCE), f"output: loop {loop.output_ua:.2f} uA, operating point {simulated:.2f} uA"
    assert loop.floating_p_ua == pytest.approx(found["mp_ab_ua"], rel=FLOATING_TOLERANCE), \
        f"mp_ab: loop {loop.floating_p_ua:.2f} uA, operating point {found['mp_ab_ua']:.2f} uA"
    assert loop.floating_n_ua == pytest.approx(found["mn_ab_ua"], rel=FLOATING_TOLERANCE), \
        f"mn_ab: loop {loop.floating_n_ua:.2f} uA, operating point {found['mn_ab_ua']:.2f} uA"

    # The tolerance must tell the loop from the drawn current it replaces
    drawn = design.devices["mp_out"].id_ua
    assert abs(drawn / simulated - 1) > OUTPUT_TOLERANCE, f"drawn {drawn:.2f} uA lies within {OUTPUT_TOLERANCE:.0%} of {simulated:.2f} uA"
