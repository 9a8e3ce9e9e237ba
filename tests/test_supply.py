"""benches/opamp/supply.py: the flattener and the branches on made-up netlists, the
shares, the supply coefficient, the sweep comparison, the GBW split and the crossing's
measured share on made-up figures, the sizing's corner names and its class-AB output
current against made-up measurements, the refusal of missing or garbled runs and
sizing tables, and, on the schematic at tt, the branches against the dc bench and the
supply coefficient against a DC sweep."""

import math
import re
import os
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import install_signoff_stand_in, load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "opamp" / "supply.py"

sys.path.insert(0, str(SCRIPT.parent))
supply = load_script(SCRIPT)

SupplyError = supply.SupplyError
SMALL = (CASES / "supply_small.spice").read_text()
UNCLAIMED = (CASES / "supply_unclaimed.spice").read_text()
SIZING = (CASES / "supply_sizing.toml").read_text()
TARGETS = (CASES / "supply_targets.toml").read_text()
NETLIST = (ROOT / supply.NETLIST).read_text()
DC = (ROOT / supply.DC_BENCH).read_text()

# The made-up netlist's branches, with the script's own measures
SMALL_BRANCHES = tuple(branch for branch in supply.BRANCHES if branch.key in {"beta", "cascode_lines", "nmos_pair", "folding", "dac"})
SMALL_CLAIMS = (
    ("beta", r"xbias\.xmp_beta_\w+", None),
    ("cascode_lines", r"xbias\.xr_\w+|xbias\.x\w*cascode_diode", None),
    ("folding", r"xsum\.\w+", None),
    ("dac", r"xdac\.\w+", None),
)

# Made-up drain currents of supply_small.spice in amperes, in ngspice's own sense
# (drain to source in an NMOS, source to drain in a PMOS). Both folding nodes obey
# Kirchhoff's law: 20 + 3 = 10 + 13 uA on fold_na and 18 = 10 + 8 uA on fold_nb.
SMALL_CURRENTS = {
    "xbias.xmp_beta_a": 5e-6, "xbias.xmn_beta_diode": 5e-6,
    "xbias.xfold_pcascode_diode": 2e-6, "xbias.xmn_line_1": 2e-6,
    "xinput.xmn_in_a": 10e-6, "xinput.xmn_in_b": 10e-6, "xinput.xmn_tail": 20e-6,
    "xsum.xmp_fold_a": 20e-6, "xsum.xmp_fold_b": 18e-6,
    "xsum.xmp_fold_cascode_a": 13e-6, "xsum.xmp_fold_cascode_b": 8e-6,
    "xsum.xmn_fold_a": 13e-6, "xsum.xmn_fold_b": 8e-6,
    "xdac.xdac_5_unit_1": 3e-6, "xdac.xdac_5_on": 3e-6,
}
SMALL_SUPPLY_UA = 5 + 2 + 20 + 18 + 3


def small():
    devices = supply.flatten(SMALL)
    return devices, supply.assign(devices, SMALL_CLAIMS, SMALL_BRANCHES)


# Flattening

def test_flattener_names_devices_and_nets_from_the_top():
    devices = {device.path: device for device in supply.flatten(SMALL)}
    assert len(devices) == 17
    assert devices["xbias.xmp_beta_a"].terminals == {"d": "xbias.nbeta", "g": "xbias.nbeta", "s": "vdd", "b": "vdd"}
    assert devices["xsum.xmp_fold_cascode_a"].terminals == {"d": "out", "g": "vbp", "s": "fold_na", "b": "vdd"}
    assert devices["xbias.xr_fold_pcascode"].terminals == {"r0": "vdd", "r1": "xbias.cas_r", "sub": "vss"}
    assert devices["xbias.xfold_pcascode_diode"].parameters["nf"] == "1"
    assert devices["xcc"].kind == "capacitor"


def test_every_device_on_vdd_of_the_netlist_has_one_branch():
    devices = supply.flatten(NETLIST)
    assigned = supply.assign(devices)
    owned = {device.path for members in assigned.values() for device in members}
    assert owned == {device.path for device in devices if device.on("vdd")}
    assert "xbias.xmp_startup_pull_1" in {device.path for device in assigned["startup"]}


def test_device_on_vdd_that_no_branch_claims_fails():
    devices = supply.flatten(UNCLAIMED)
    with pytest.raises(SupplyError, match=r"no branch claims them: xinput\.xmp_stray \(s, b on vdd\)"):
        supply.assign(devices, SMALL_CLAIMS, SMALL_BRANCHES)


@pytest.mark.parametrize("terminals", ["stray vss vdd vdd", "stray vss stray vdd"], ids=["source", "body_only"])
def test_stray_device_in_the_netlist_fails(terminals):
    """The same on the op-amp's own netlist, with the stray device in the summing stage."""
    text = NETLIST.replace(
        "* bottom cascodes and the mirror", f"Xmp_stray {terminals} sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1\n* bottom cascodes and the mirror", 1)
    assert "Xmp_stray" in text
    with pytest.raises(SupplyError, match=r"xsum\.xmp_stray"):
        supply.assign(supply.flatten(text))


def test_device_claimed_twice_fails():
    devices = supply.flatten(SMALL)
    claims = SMALL_CLAIMS + (("dac", r"xsum\.xmp_fold_a", None),)
    with pytest.raises(SupplyError, match=r"more than one branch: xsum\.xmp_fold_a"):
        supply.assign(devices, claims, SMALL_BRANCHES)


def test_branch_without_devices_fails():
    devices = supply.flatten(SMALL)
    claims = SMALL_CLAIMS + (("pmos_pair", r"xinput\.xmp_tail", None),)
    branches = SMALL_BRANCHES + tuple(branch for branch in supply.BRANCHES if branch.key == "pmos_pair")
    with pytest.raises(SupplyError, match="no device on vdd belongs to PMOS pair and its tail"):
        supply.assign(devices, claims, branches)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Xmn_tail cs vss vss vss", "Rtail cs vss 1k\nXmn_tail cs vss vss vss", "not an X instance"),
        ("sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1\n.ends\n\n.subckt small_summing", "mystery_cell\n.ends\n\n.subckt small_summing", "neither a subcircuit"),
        ("xdac vdd vss fold_na small_dac", "xdac vdd vss small_dac", "the instance gives 2"),
        ("Xdac_5_unit_1 dac_5 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1", "Xdac_5_unit_1 dac_5 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt m=2 W=1", "m=2 is not read"),
        (".subckt opamp vdd", ".subckt other vdd", "no .subckt opamp"),
        (".ends\n\n.subckt small_input", "\n.subckt small_input", ".subckt inside .subckt"),
        (".subckt opamp vdd vss", ".subckt opamp supply vss", "no port vdd"),
    ],
    ids=["resistor_element", "unknown_cell", "port_count", "multiplier", "no_top", "no_ends", "no_supply_port"],
)
def test_flattener_refuses(old, new, message):
    assert old in SMALL
    with pytest.raises(SupplyError, match=message):
        supply.flatten(SMALL.replace(old, new, 1))


# Branch currents

def test_branches_of_made_up_currents():
    devices, assigned = small()
    found = {key: value * 1e6 for key, value in supply.branch_currents(devices, assigned, SMALL_CURRENTS, SMALL_BRANCHES).items()}
    assert found == pytest.approx({"beta": 5, "cascode_lines": 2, "nmos_pair": 20, "folding": 13 + 8 - 3, "dac": 3})
    assert sum(found.values()) == pytest.approx(SMALL_SUPPLY_UA)


def test_missing_drain_current_fails():
    devices, assigned = small()
    currents = {name: value for name, value in SMALL_CURRENTS.items() if name != "xsum.xmp_fold_cascode_b"}
    with pytest.raises(SupplyError, match=r"no drain current of xsum\.xmp_fold_cascode_b"):
        supply.branch_currents(devices, assigned, currents, SMALL_BRANCHES)


def test_resistor_without_a_single_series_mos_fails():
    text = SMALL.replace("Xmn_line_1 vbp", "Xmn_leak cas_r nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1\nXmn_line_1 vbp", 1)
    devices = supply.flatten(text)
    assigned = supply.assign(devices, SMALL_CLAIMS, SMALL_BRANCHES)
    with pytest.raises(SupplyError, match="expected one MOS on its far node xbias.cas_r, found 2"):
        supply.branch_currents(devices, assigned, SMALL_CURRENTS | {"xbias.xmn_leak": 0.0}, SMALL_BRANCHES)


@pytest.mark.parametrize("total, iq, passes", [
    (100.99, 100, True), (101.01, 100, False), (99.01, 100, True), (98.99, 100, False),
])
def test_branch_sum_against_iq(total, iq, passes):
    if passes:
        assert abs(supply.check_sum(total, iq, "case")) <= 0.01
    else:
        with pytest.raises(SupplyError, match="past 1 %"):
            supply.check_sum(total, iq, "case")


@pytest.mark.parametrize("iq", [0.0, -5.0, math.nan])
def test_branch_sum_refuses_a_bad_iq(iq):
    with pytest.raises(SupplyError):
        supply.check_sum(1.0, iq, "case")


# Decks

def test_branches_deck_prints_every_mos_after_the_op():
    devices = supply.flatten(SMALL)
    deck = supply.branches_deck(DC, devices)
    lines = deck.splitlines()
    echoes = [line for line in lines if line.startswith('echo "x')]
    assert len(echoes) == sum(device.kind == "mos" for device in devices)
    assert lines.index("op") < lines.index(echoes[0]) < lines.index(".endc")
    assert "let id_0 = @m.xdut.xbias.xmp_beta_a.msky130_fd_pr__pfet_01v8_lvt[id]" in lines
    assert "Viq vdd vdd_dut 0" in lines and deck.startswith("* supply branches")


def test_sweep_deck_follows_the_supply():
    lines = supply.sweep_deck(DC).splitlines()
    assert "dc Vsup 1.62 1.98 0.01" in lines
    assert {"Einp inp 0 vdd 0 0.5", "Emid mid 0 vdd 0 0.5"} <= set(lines)
    assert not [line for line in lines if line.startswith(("Vinp", "Vmid")) or line == "op"]


@pytest.mark.parametrize("old, new", [
    ("Vinp inp 0 {vdd / 2}", "Vinp inp 0 {vdd * 0.3}"),
    ("Vsup vdd 0 {vdd}", "Vsup vdd 0 1.8"),
    ("op\n", "op\nop\n"),
    ("let iq_ua", "let iq"),
], ids=["other_fraction", "no_supply", "two_ops", "no_iq"])
def test_sweep_deck_refuses_a_bench_it_cannot_follow(old, new):
    assert old in DC
    with pytest.raises(SupplyError):
        supply.sweep_deck(DC.replace(old, new, 1))


# Reading runs

TITLE = "* run at tt, 1.62 V, -40 C, res low, cap low\n.param corner_factor=1\n"


def write_run(folder, log, deck=TITLE):
    folder.mkdir(parents=True, exist_ok=True)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_run_is_read_with_its_corner(tmp_path):
    run = supply.read_run(write_run(tmp_path / "tt_x", "iq_ua = 182.4\nsomething else\n"), "supply_dc", [])
    assert run.figures == {"iq_ua": 182.4}
    assert run.point == supply.Point("tt", 1.62, -40, "low")


@pytest.mark.parametrize("log, deck, message", [
    ("iq_ua = 18x2\n", TITLE, "unreadable figure line"),
    ("iq_ua = nan\n", TITLE, "unreadable figure line"),
    ("nothing\n", TITLE, "iq_ua 0 times"),
    ("iq_ua = 1\niq_ua = 2\n", TITLE, "iq_ua 2 times"),
    ("Error: no such vector\niq_ua = 1\n", TITLE, "ngspice reported errors"),
    (None, TITLE, "run.log is missing"),
    ("iq_ua = 1\n", None, "run.sp is missing"),
    ("iq_ua = 1\n", "* a deck\n", "cannot read the corner"),
    ("iq_ua = 1\n", "* run at tt, 1.62 V, -40 C, res low, cap high\n", "not a corner of the box"),
], ids=["garbled", "nan", "missing", "twice", "error_line", "no_log", "no_deck", "no_title", "split_passives"])
def test_run_refused(tmp_path, log, deck, message):
    with pytest.raises(SupplyError, match=message):
        supply.read_run(write_run(tmp_path / "tt", log, deck), "supply_dc", [])


def test_call_with_a_missing_run_fails(tmp_path):
    call = supply.Call("coefficient", ("supply_dc",), ("tt",), (("vdd", supply.SUPPLIES),))
    write_run(tmp_path / "spec" / "supply_dc" / "tt_temp_27.0_vdd_1.62", "iq_ua = 1\n")
    with pytest.raises(SupplyError, match="left 1 runs, not 2"):
        supply.collect(call, tmp_path, [])


def test_call_words():
    call = supply.Call("box", ("supply_branches",), ("tt", "ff_cold"), (("vdd", (1.62, 1.98)), ("temp", (-40, 85))))
    assert call.runs == 8
    assert call.words(ROOT / "build" / "supply" / "supply.toml", ROOT / "build" / "supply" / "runs", 3) == [
        "signoff", "sim", "build/supply/supply.toml", "supply_branches", "--corner", "tt,ff_cold", "--schematic",
        "-j", "3", "--out", "build/supply/runs/box", "--at", "vdd=1.62,1.98", "--at", "temp=-40,85"]


def test_base_corners_cover_the_box():
    found, added = supply.base_corners(supply.locked_corners())
    assert set(found) == {(process, level) for process in supply.PROCESSES for level in supply.PASSIVES}
    assert found["tt", "typical"] == "tt" and found["ff", "low"] == "ff_hot_rc_low"
    for corner in added:
        assert (corner["process"], corner.get("res", "typical")) in found
        assert corner.get("res", "typical") == corner.get("cap", "typical")


def test_lock_corner_with_parameters_is_not_a_base():
    """Such a corner changes more than the box's four factors, and its name is taken."""
    locked = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"x": 1}}]
    with pytest.raises(SupplyError, match="not plain tt with typical passives"):
        supply.base_corners(locked)


# Shares of the spread

FACTOR_VALUES = {"temp": {-40: 1.0, 85: 1.5}, "vdd": {1.62: 1.0, 1.98: 1.1},
                 "passives": {"low": 1.4, "typical": 1.0, "high": 0.7}, "process": {"ss": 0.9, "tt": 1.0, "ff": 1.05}}


def box(values=FACTOR_VALUES):
    return {key: 100 * math.prod(values[axis][level] for axis, level in zip(supply.AXES, key)) for key in supply.box_keys()}


def test_shares_of_a_separable_box():
    currents = box()
    found = {axis: supply.share(currents, axis, ends) for _, axis, ends in supply.FACTORS}
    assert found["temp"].ratio == pytest.approx(1.5) and found["temp"].high == 85
    assert found["vdd"].ratio == pytest.approx(1.1) and found["vdd"].high == 1.98
    assert found["passives"].ratio == pytest.approx(2.0) and (found["passives"].high, found["passives"].low) == ("low", "high")
    assert found["process"].ratio == pytest.approx(1.05 / 0.9) and found["process"].high == "ff"
    assert [found[axis].combinations for axis in ("temp", "vdd", "passives", "process")] == [18, 18, 12, 12]
    ratio, largest, least = supply.spread(currents)
    assert math.prod(item.ratio for item in found.values()) == pytest.approx(ratio)
    assert largest == ("ff", "low", 1.98, 85) and least == ("ss", "high", 1.62, -40)


def test_factor_that_lowers_the_current_in_both_orders():
    forward = supply.share(box(), "temp", (-40, 85))
    backward = supply.share(box(FACTOR_VALUES | {"temp": {-40: 1.5, 85: 1.0}}), "temp", (-40, 85))
    assert (forward.high, backward.high) == (85, -40)
    assert forward.ratio == pytest.approx(backward.ratio) == pytest.approx(1.5)


def test_interacting_factors_part_the_product_from_the_spread():
    currents = box()
    currents["ff", "low", 1.98, 85] *= 1.2
    product = math.prod(supply.share(currents, axis, ends).ratio for _, axis, ends in supply.FACTORS)
    assert supply.spread(currents)[0] > product * 1.1


@pytest.mark.parametrize("swap", [False, True])
def test_spread_picks_the_largest_and_least_in_both_orders(swap):
    currents = dict.fromkeys(supply.box_keys(), 100.0)
    high, low = ("tt", "typical", 1.62, 85), ("ss", "low", 1.98, -40)
    currents[high], currents[low] = (150.0, 80.0) if not swap else (80.0, 150.0)
    ratio, largest, least = supply.spread(currents)
    assert ratio == pytest.approx(150 / 80)
    assert (largest, least) == ((high, low) if not swap else (low, high))


@pytest.mark.parametrize("change", ["missing", "zero", "nan"])
def test_box_with_a_bad_corner_fails(change):
    currents = box()
    key = ("tt", "high", 1.98, -40)
    if change == "missing":
        del currents[key]
    else:
        currents[key] = 0.0 if change == "zero" else math.nan
    with pytest.raises(SupplyError):
        supply.share(currents, "temp", (-40, 85))


# Supply coefficient and the sweep

def test_coefficient():
    assert supply.coefficient_pct(100, 110) == pytest.approx(10 / 0.36 / 105 * 100)
    assert supply.coefficient_pct(110, 100) < 0


@pytest.mark.parametrize("low, high, low_v, high_v", [(0, 10, 1.62, 1.98), (10, math.inf, 1.62, 1.98), (10, 11, 1.98, 1.62)])
def test_coefficient_refuses(low, high, low_v, high_v):
    with pytest.raises(SupplyError):
        supply.coefficient_pct(low, high, low_v, high_v)


@pytest.mark.parametrize("ratio, passes", [
    (1.049, True), (1.051, False), (0.951, True), (0.949, False), (-1.0, False), (2.0, False), (0.5, False),
], ids=["inside_above", "past_above", "inside_below", "past_below", "swapped_sign", "twice", "half"])
def test_slopes_compared(ratio, passes):
    sweep = 56.8
    if passes:
        assert abs(supply.check_slopes(sweep * ratio, sweep)) <= 0.05
    else:
        with pytest.raises(SupplyError, match="past 5 %"):
            supply.check_slopes(sweep * ratio, sweep)


def test_flat_sweep_cannot_be_compared():
    with pytest.raises(SupplyError):
        supply.check_slopes(1.0, 0.0)


SWEEP = {"sweep_points": 37, "vdd_first": 1.62, "vdd_second": 1.63, "vdd_penultimate": 1.97, "vdd_last": 1.98,
         "iq_first": 182.4, "iq_second": 183.0, "iq_penultimate": 202.3, "iq_last": 202.9}


def test_sweep_against_the_operating_points():
    found = supply.compare_sweep((182.4, 202.9), supply.sweep_ends(SWEEP))
    assert found["op"] == pytest.approx(found["sweep"]) == pytest.approx(20.5 / 0.36)
    assert found["first"] == pytest.approx(60.0) and found["last"] == pytest.approx(60.0)


def test_swapped_operating_points_fail():
    with pytest.raises(SupplyError, match="past 5 %"):
        supply.compare_sweep((202.9, 182.4), supply.sweep_ends(SWEEP))


@pytest.mark.parametrize("change", [{"sweep_points": 36}, {"vdd_first": 1.62001}, {"vdd_last": 1.97}])
def test_sweep_off_its_ends_fails(change):
    with pytest.raises(SupplyError):
        supply.sweep_ends(SWEEP | change)


# The least GBW

def steps(values, name="gbw_mhz"):
    return {f"{name}_{step}": value for step, value in enumerate(values)}


@pytest.mark.parametrize("order", [(5.1, 4.9), (4.9, 5.1)])
def test_least_step_in_both_orders(order):
    values = [6.0] * 37
    values[10], values[30] = order
    step, value = supply.least_step(steps(values))
    assert (step, value) == ((30, 4.9) if order[0] > order[1] else (10, 4.9))


def test_printed_least_must_be_the_least_step():
    values = [6.0] * 37
    values[28] = 4.445
    assert supply.check_least(steps(values) | {"gbw_min_mhz": 4.445}) == (28, 4.445)
    with pytest.raises(SupplyError, match="not the least step"):
        supply.check_least(steps(values) | {"gbw_min_mhz": 4.6})


def test_split_of_made_up_figures():
    found = supply.split(steps([4.0] * 37), steps([5.0] * 37, "gm_cc_mhz"), 6.4e-12, 18)
    assert found.gm_us == pytest.approx(5e6 * 2 * math.pi * 6.4e-12 * 1e6)
    assert (found.cc_pf, found.share, found.gbw_mhz) == (pytest.approx(6.4), pytest.approx(0.8), 4.0)
    with pytest.raises(SupplyError, match="not positive"):
        supply.split(steps([0.0] * 37), steps([5.0] * 37, "gm_cc_mhz"), 6.4e-12, 18)


CAP = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n"


def test_miller_capacitance_at_a_corner():
    parameters = supply.cap_parameters(CAP, "case")
    assert supply.miller_farads(parameters, 0, 39.85, 39.85, 2) == pytest.approx(6.4e-12)
    assert supply.miller_farads(parameters, 1, 39.85, 39.85, 2) == pytest.approx(2 * 2.23e-15 * 40.095 ** 2)


def test_kit_nominal_capacitance_is_the_sizing():
    """The kit's nominal parameters give the sizing's capacitance within the 5 nm grid of its side."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    sizing = (ROOT / supply.SIZING).read_text()
    width, length, count = supply.miller(sizing, supply.flatten(NETLIST))
    pf = tomllib.loads(sizing)["capacitor"]["cc"]["pf"]
    farads = supply.miller_farads(supply.cap_parameters(path.read_text(), path.name), 1, width, length, count)
    assert farads == pytest.approx(count * pf * 1e-12, rel=1e-3)


@pytest.mark.parametrize("text", [CAP.replace("sw_cap_mim_dw", "sw_cap_mim_xx"), CAP.replace("2e-15", "two")])
def test_cap_parameters_refused(text):
    with pytest.raises(SupplyError):
        supply.cap_parameters(text, "case")


def test_sizing_that_disagrees_with_the_netlist_fails():
    sizing = (ROOT / supply.SIZING).read_text()
    drawn = re.search(r"xcc_n out fold_pa sky130_fd_pr__cap_mim_m3_1 W=\S+", NETLIST).group(0)
    devices = supply.flatten(NETLIST.replace(drawn, "xcc_n out fold_pa sky130_fd_pr__cap_mim_m3_1 W=30"))
    with pytest.raises(SupplyError, match="the netlist holds"):
        supply.miller(sizing, devices)
    with pytest.raises(SupplyError, match=r"\[capacitor.cc\]"):
        supply.miller("[capacitor]\n", supply.flatten(NETLIST))


@pytest.mark.parametrize("deck, message", [
    ("* run\n.param corner_factor=1\n", "0 capacitor parameter files"),
    ("* run\n.include /nowhere/parameters_cap_high.spice\n", "missing from the kit"),
])
def test_cap_file_refused(deck, message):
    with pytest.raises(SupplyError, match=message):
        supply.cap_file(deck, "case")


@pytest.mark.parametrize("deck", ["* run\n", "* run\n.param corner_factor=1\n.param corner_factor=0\n"])
def test_corner_factor_refused(deck):
    with pytest.raises(SupplyError):
        supply.corner_factor(deck, "case")


def test_crossing_share_is_the_least_gbw_over_the_middle_step():
    values = [6.0] * 37
    values[30] = 4.2
    loop = steps(values) | {"gbw_min_mhz": 4.2}
    found = supply.measured_share(loop, steps([5.0] * 18 + [6.0] + [5.0] * 18, "gm_cc_mhz"))
    assert (found.step, found.least_mhz, found.mid_mhz) == (30, 4.2, 6.0)
    assert found.share == pytest.approx(0.7)


@pytest.mark.parametrize("loop, middle, message", [
    ({"gbw_min_mhz": 4.6}, 6.0, "not the least step"),
    ({}, 0.0, "not positive"),
], ids=["printed_least_off", "flat_gm"])
def test_crossing_share_refused(loop, middle, message):
    values = [6.0] * 37
    values[30] = 4.2
    with pytest.raises(SupplyError, match=message):
        supply.measured_share(steps(values) | {"gbw_min_mhz": 4.2} | loop, steps([middle] * 37, "gm_cc_mhz"))


# The sizing's corners

GRID = tuple(supply.sizing_grid())
LOCKED = supply.locked_corners()


@pytest.mark.parametrize("point, name", [
    (("ff", "high", 1.62, 85), "ff_hot_low_rc_high"),
    (("ff", "high", 1.98, 85), "ff_85_1v98_rc_high"),
    (("ff", "high", 1.98, -40), "ff_cold_rc_high"),
    (("ff", "high", 1.62, -40), "ff_m40_1v62_rc_high"),
    (("ss", "typical", 1.62, 85), "ss_hot"),
    (("ss", "typical", 1.62, -40), "ss_cold_low"),
    (("ss", "low", 1.62, 85), "ss_hot_rc_low"),
    (("ss", "high", 1.62, 85), "ss_hot_rc_high"),
    (("tt", "typical", 1.8, 27), "tt"),
])
def test_box_point_to_sizing_name_and_back(point, name):
    """Supplies, temperatures and passives in both orders give other names."""
    assert supply.sizing_name(point, GRID) == name
    assert supply.sizing_point(supply.sizing_corner(name, GRID)) == point


def test_compared_points_are_the_sizings_tt_and_box_extremes():
    names = [supply.sizing_name(point, GRID) for point in [("tt", "typical", 1.8, 27), *supply.box_keys()]]
    assert len(set(names)) == 37
    assert set(names) == {"tt"} | {corner.name for corner in supply.sizing.box_extremes(GRID)}


def test_point_off_the_grid_or_unknown_name_fails():
    with pytest.raises(SupplyError, match="0 corners of the sizing's grid"):
        supply.sizing_name(("tt", "typical", 1.7, 27), GRID)
    with pytest.raises(SupplyError, match="not a corner of the sizing's grid"):
        supply.sizing_corner("ff_hot_hot", GRID)


def test_predictions_of_the_made_up_sizing():
    found = supply.read_predictions(SIZING, TARGETS, LOCKED)
    assert found.slowest == supply.sizing.Corner("ff_hot_low_rc_high", "ff", 85, 1.62, "high")
    assert len(found.outputs) == 37 and found.outputs["tt"] == 50.0
    assert found.crossing_share == 0.7


@pytest.mark.parametrize("old, new, message", [
    ("[box]\nslowest", "[crate]\nslowest", r"no \[box\] table"),
    ('slowest = "ff_hot_low_rc_high"', "slowest = 5", "not a corner name"),
    ('slowest = "ff_hot_low_rc_high"', 'slowest = "ff_hot_hot"', "not a corner of the sizing's grid"),
    ("[classab]", "[class_ab]", r"no \[classab\] table"),
    ("output_ua_ss_hot = 50.0\n", "", "output_ua_ss_hot is missing"),
    ("output_ua_ss_hot = 50.0", 'output_ua_ss_hot = "50.0"', "'50.0' is not a positive current"),
    ("output_ua_ss_hot = 50.0", "output_ua_ss_hot = nan", "nan is not a positive current"),
    ("output_ua_ss_hot = 50.0", "output_ua_ss_hot = -50.0", "-50.0 is not a positive current"),
    ("output_ua_ss_hot = 50.0", "output_ua_ss_hot = true", "True is not a positive current"),
    ("output_ua_tt = 50.0", "output_ua_tt = 50.0\noutput_ua_ss_27_1v80 = 50.0", "output_ua_ss_27_1v80 is not the output current"),
    ("output_ua_tt = 50.0", "output_ua_tt = 5O.0", "cannot read"),
], ids=["no_box", "slowest_number", "slowest_unknown", "no_classab", "missing_key", "string", "nan", "negative",
        "boolean", "other_corner", "garbled_toml"])
def test_sizing_tables_refused(old, new, message):
    assert old in SIZING
    with pytest.raises(SupplyError, match=message):
        supply.read_predictions(SIZING.replace(old, new, 1), TARGETS, LOCKED)


@pytest.mark.parametrize("text", ["[budget]\n", "[budget]\ncrossing_share = 1.3\n", '[budget]\ncrossing_share = "0.7"\n'],
                         ids=["missing", "past_one", "string"])
def test_crossing_share_budget_refused(text):
    with pytest.raises(SupplyError, match="crossing_share"):
        supply.read_predictions(SIZING, text, LOCKED)


def test_slowest_corner_is_a_base_corner_of_its_own():
    corner = supply.sizing_corner("ff_hot_low_rc_high", GRID)
    entry = supply.slowest_base(corner, LOCKED)
    assert entry == {"name": "supply_box_slowest", "process": "ff", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}
    text = supply.config_text(ROOT / "build" / "supply", [entry])
    assert '[[corner]]\nname = "supply_box_slowest"\nprocess = "ff"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "high"' in text
    typical = supply.slowest_base(supply.sizing_corner("ss_hot", GRID), LOCKED)
    assert "res" not in typical and "cap" not in typical


def test_no_file_of_the_lock_names_the_slowest_base():
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        names = [corner.get("name") for corner in tomllib.loads(path.read_text()).get("corner", [])]
        assert supply.BOX_SLOWEST not in names, path.name
    with pytest.raises(SupplyError, match="supply_box_slowest"):
        supply.slowest_base(supply.sizing_corner("ss_hot", GRID), LOCKED + [{"name": "supply_box_slowest"}])


# Output current against the sizing

TT = ("tt", "typical", 1.8, 27)


def measured(changes=None, value=50.0):
    """Made-up measured output currents at tt and the box, `changes` {point: uA} applied."""
    found = dict.fromkeys([TT, *supply.box_keys()], value)
    found.update(changes or {})
    return found


PREDICTED = supply.read_predictions(SIZING, TARGETS, LOCKED).outputs


@pytest.mark.parametrize("ratio, passes", [
    (1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False),
], ids=["inside_above", "past_above", "inside_below", "past_below"])
def test_output_prediction_against_three_percent(ratio, passes):
    point = ("ss", "high", 1.62, -40)
    checks = supply.compare_outputs(PREDICTED, measured({point: 50.0 / ratio}), GRID)
    assert checks[0].name == "ss_cold_rc_high" and checks[0].error == pytest.approx(ratio - 1)
    assert [check.name for check in supply.outputs_past(checks)] == ([] if passes else ["ss_cold_rc_high"])


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("errors", [(0.02, -0.025), (0.025, -0.02)], ids=["negative_worst", "positive_worst"])
def test_worst_output_error_of_either_sign_in_both_orders(swap, errors):
    first, second = ("ff", "low", 1.98, 85), ("ss", "typical", 1.62, -40)
    changes = {first: 50.0 / (1 + errors[0]), second: 50.0 / (1 + errors[1])}
    if swap:
        changes = dict(reversed(changes.items()))
    found = measured()
    for point in changes:
        del found[point]
    checks = supply.compare_outputs(PREDICTED, found | changes, GRID)
    worst = max(errors, key=abs)
    assert checks[0].error == pytest.approx(worst)
    assert checks[0].name == ("ff_hot_rc_low" if worst > 0 else "ss_cold_low")
    above, below = supply.largest_by_sign(checks)
    assert (above.name, below.name) == ("ff_hot_rc_low", "ss_cold_low")
    assert above.error == pytest.approx(errors[0]) and below.error == pytest.approx(errors[1])


def test_output_table_holds_the_ten_worst_and_each_signs_largest():
    """Eleven positive errors, larger than the one negative, push it out of the ten worst."""
    keys = supply.box_keys()
    changes = {key: 50.0 / (1 + 0.01 + 0.001 * index) for index, key in enumerate(keys[:11])}
    changes[keys[20]] = 50.0 / (1 - 0.005)
    checks = supply.compare_outputs(PREDICTED, measured(changes), GRID)
    lines = supply.output_table(checks)
    assert len(lines) == 2 + 11
    assert lines[-1].endswith("| -0.50 |") and lines[2].endswith("| +2.00 |")
    text = supply.output_text(checks)
    assert "The largest |error| is +2.00 %" in text and "most negative -0.50 %" in text
    assert "Every one of the 37 corners is within 3 %." in text


@pytest.mark.parametrize("change, message", [
    ({TT: 0.0}, "measured at tt is 0.0"),
    ({TT: math.nan}, "measured at tt is nan"),
    ({("tt", "typical", 1.7, 27): 50.0}, "0 corners of the sizing's grid"),
], ids=["zero", "nan", "off_the_grid"])
def test_output_measurement_refused(change, message):
    with pytest.raises(SupplyError, match=message):
        supply.compare_outputs(PREDICTED, measured(change), GRID)


def test_output_prediction_that_nothing_measures_fails():
    found = measured()
    del found["ss", "high", 1.62, -40]
    with pytest.raises(SupplyError, match="no measured output current at ss_cold_rc_high"):
        supply.compare_outputs(PREDICTED, found, GRID)


@pytest.mark.parametrize("ratio, passes", [(1.0299, True), (1.0301, False)])
def test_corner_past_three_percent_writes_the_page_then_fails(tmp_path, ratio, passes):
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    checks = supply.compare_outputs(PREDICTED, measured({("ff", "high", 1.62, 85): 50.0 / ratio}), GRID)
    missed = supply.conclude(doc, ["new"], checks)
    assert "\nnew\n" in doc.read_text()
    if passes:
        assert missed is None
    else:
        assert "ff_hot_low_rc_high (+3.01 %)" in missed


# The page

PAGE = f"# Op-amp\n\n{supply.BEGIN}\nold\n{supply.END}\n\nAfter.\n"


@pytest.mark.parametrize("text", [
    PAGE.replace(supply.END, ""), PAGE + supply.BEGIN + "\n", PAGE.replace(supply.BEGIN, "@").replace(supply.END, supply.BEGIN).replace("@", supply.END),
], ids=["no_end", "twice", "reversed"])
def test_markers_refused(tmp_path, text):
    doc = tmp_path / "opamp.md"
    doc.write_text(text)
    with pytest.raises(SupplyError):
        supply.check_markers(doc)


# The whole script on a stand-in signoff
#
# The stand-in takes the place of `signoff sim`: it writes one run of each bench into
# --out as told by SUPPLY_FAKE, so no simulation runs.

FAKE = """\
#!{python}
import os, sys
from pathlib import Path
words = sys.argv[1:]
out = Path(words[words.index("--out") + 1])
mode = os.environ["SUPPLY_FAKE"]
if mode == "crash":
    sys.exit(1)
for bench in words[2:words.index("--corner")]:
    folder = out / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\\n")
    (folder / "run.log").write_text("gbw_mhz_0 = 5x\\n" if mode == "garbled" else "")
"""


def made_up_sizing(monkeypatch, sizing=SIZING, targets=TARGETS):
    """Serves made-up sizing and targets files to the script in place of the project's."""
    original = supply.read_text
    texts = {supply.SIZING: sizing, supply.TARGETS: targets}
    monkeypatch.setattr(supply, "read_text", lambda path: texts[path] if path in texts else original(path))


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    install_signoff_stand_in(tmp_path, monkeypatch, FAKE)
    made_up_sizing(monkeypatch)
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    return doc


@pytest.mark.parametrize("mode, message", [
    ("garbled", "unreadable figure line"), ("empty", "gbw_mhz_0 0 times"), ("crash", "exited 1"),
])
def test_failed_or_garbled_run_fails_and_leaves_the_page(tmp_path, stand_in, monkeypatch, capsys, mode, message):
    monkeypatch.setenv("SUPPLY_FAKE", mode)
    assert supply.main(["--out", str(tmp_path / "out"), "--doc", str(stand_in)]) == 2
    assert message in capsys.readouterr().err
    assert stand_in.read_text() == PAGE


def test_page_without_markers_fails_before_any_run(tmp_path, stand_in, monkeypatch, capsys):
    monkeypatch.setenv("SUPPLY_FAKE", "crash")
    stand_in.write_text("# Op-amp\n")
    assert supply.main(["--out", str(tmp_path / "out"), "--doc", str(stand_in)]) == 2
    assert "must hold" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("table", ["box", "classab"])
def test_sizing_without_its_table_fails_before_any_run(tmp_path, stand_in, monkeypatch, capsys, table):
    monkeypatch.setenv("SUPPLY_FAKE", "empty")
    made_up_sizing(monkeypatch, SIZING.replace(f"[{table}]", "[other]", 1))
    assert supply.main(["--out", str(tmp_path / "out"), "--doc", str(stand_in)]) == 2
    assert f"no [{table}] table" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE
    assert not (tmp_path / "out").exists()


# The schematic at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The dc bench and the branches deck at tt, the branches deck at both supplies
    and the DC sweep, through signoff sim, two runs at a time."""
    folder = tmp_path_factory.mktemp("supply")
    config, devices, assigned, _ = supply.prepare(folder)
    found = {}
    for call in (
        supply.Call("table", ("supply_dc", "supply_branches"), ("tt",)),
        supply.Call("coefficient", ("supply_branches",), ("tt",), (("vdd", supply.SUPPLIES),)),
        supply.Call("sweep", ("supply_sweep",), ("tt",)),
    ):
        found[call.name] = supply.sim(call, config, folder / "runs", devices, jobs=2)
    return devices, assigned, found


def test_branches_sum_to_the_dc_bench_at_tt(typical):
    devices, assigned, found = typical
    branches = supply.by_corner(found["table"]["supply_branches"], ["tt"])["tt"]
    dc = supply.by_corner(found["table"]["supply_dc"], ["tt"])["tt"]
    currents, _ = supply.operating_point(branches, devices, assigned)
    assert abs(supply.check_sum(sum(currents.values()), dc.figures["iq_ua"], "tt")) <= supply.SUM_TOLERANCE
    assert min(currents.values()) > 0


def test_supply_coefficient_against_the_sweep_at_tt(typical):
    devices, _, found = typical
    ends = {run.point.vdd: run.figures["iq_ua"] for run in found["coefficient"]["supply_branches"]}
    assert sorted(ends) == list(supply.SUPPLIES)
    sweep = supply.by_corner(found["sweep"]["supply_sweep"], ["tt"])["tt"]
    compared = supply.compare_sweep((ends[1.62], ends[1.98]), supply.sweep_ends(sweep.figures))
    assert abs(compared["off"]) <= supply.SLOPE_TOLERANCE
    assert supply.coefficient_pct(ends[1.62], ends[1.98]) > 0
