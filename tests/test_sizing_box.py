"""Sizing over the operating box: passive corners, the box's budgets, the supply items and the area."""

import math

import pytest

from tilemint import sizing, spice
from tilemint.sizing import Corner, Design, Device, SizingError, SizingRefused


# Corners with passives

def test_box_has_every_process_temperature_supply_and_passive_setting_once():
    box = sizing.corner_grid(passives=sizing.PASSIVES)
    assert len(box) == 81
    assert len({c.name for c in box}) == 81
    assert len({(c.process, c.temp_c, c.vdd_v, c.passives) for c in box}) == 81
    assert len(sizing.box_extremes(box)) == 36


def test_box_keeps_the_named_corners():
    box = {(c.process, c.temp_c, c.vdd_v, c.passives): c.name for c in sizing.corner_grid(passives=sizing.PASSIVES)}
    for corner in sizing.CI_CORNERS + sizing.CROSSINGS:
        assert box[(corner.process, corner.temp_c, corner.vdd_v, corner.passives)] == corner.name


def test_unnamed_passive_corner_is_called_after_its_typical_one():
    names = {c.name for c in sizing.corner_grid(passives=sizing.PASSIVES)}
    assert {"tt_rc_low", "tt_rc_high", "ss_cold_low_rc_low", "ff_hot_low_rc_high"} <= names


def test_ci_corners_are_the_lock_and_the_project_corners():
    assert [c.name for c in sizing.CI_CORNERS] == ["tt", "ss_hot", "ff_cold", "ss_cold_rc_high", "ff_hot_rc_low", "ss_hot_rc_low",
                                                   "ff_hot_low_rc_high"]


def test_typical_grid_is_the_study_grid():
    grid = sizing.corner_grid()
    assert len(grid) == 27 and {c.passives for c in grid} == {"typical"}
    assert len({sizing.mos_key(c) for c in grid}) == 27


# MIM corners, by hand from the kit's parameter files

def test_mim_corner_scale_by_hand():
    ca_low, dw_low = sizing.mim_parameters("low")
    ca, dw = sizing.mim_parameters("typical")
    ca_high, dw_high = sizing.mim_parameters("high")
    assert (ca, dw) == pytest.approx((2.0e-15, 0.15))
    assert (ca_low, dw_low) == pytest.approx((1.78e-15, 0.055))
    assert (ca_high, dw_high) == pytest.approx((2.23e-15, 0.245))
    side = 37.265
    assert sizing.mim_scale(side, "low") == pytest.approx(1.78 * (side + 0.055) ** 2 / (2.0 * (side + 0.15) ** 2))
    assert sizing.mim_scale(side, "high") == pytest.approx(2.23 * (side + 0.245) ** 2 / (2.0 * (side + 0.15) ** 2))
    assert sizing.mim_scale(side, "typical") == 1.0


def test_mim_corner_refuses_an_unknown_or_garbled_corner(tmp_path):
    with pytest.raises(SizingError, match="capacitor corner"):
        sizing.mim_parameters("nominal")
    garbled = tmp_path / "parameters.spice"
    garbled.write_text(".param sw_cap_mim_ca = {two}\n.param sw_cap_mim_dw = {1.5e-07}\n")
    with pytest.raises(SizingError, match="sw_cap_mim_ca"):
        sizing.mim_parameters("low", garbled)
    with pytest.raises(SizingError, match="missing"):
        sizing.mim_parameters("low", tmp_path / "none.spice")


def test_miller_capacitance_follows_the_capacitor_corner():
    design = Design({"cc_pf": 6.0}, {}, {"cc": {"w": 37.265}}, {})
    typical = Corner("a", "tt", 27, 1.8)
    low = Corner("b", "tt", 27, 1.8, "low")
    assert sizing.miller_pf(design, typical) == 6.0
    assert sizing.miller_pf(design, low) == pytest.approx(6.0 * sizing.mim_scale(37.265, "low"))


# Model header of a passive corner

def test_model_lines_swap_the_passive_files_only():
    lines = spice.model_lines("ss", "high", "low")
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_high__cap_low.spice" in text
    assert "parameters_res_nom" not in text
    typical = "\n".join(spice.model_lines("tt"))
    assert "parameters_res_nom.spice" in typical and "rescap/res_typical__cap_typical.spice" in typical


def test_model_lines_refuse_an_unknown_corner():
    with pytest.raises(spice.SpiceError, match="passive corner"):
        spice.model_lines("tt", "nominal")
    with pytest.raises(spice.SpiceError, match="process"):
        spice.model_lines("nokit")


# The box's budgets

def test_least_gbw_is_the_share_of_gm_over_cc():
    assert sizing.least_gbw_mhz(8.0, 0.71) == pytest.approx(5.68)


@pytest.mark.parametrize("share", [0.0, -0.5, 1.2, float("nan"), None, "0.7", True])
def test_least_gbw_refuses_a_garbled_share(share):
    with pytest.raises(SizingError, match="share"):
        sizing.least_gbw_mhz(8.0, share)


def test_least_gbw_just_past_and_just_inside():
    sizing.check_least_gbw(5.5, 5.5, "a")
    sizing.check_least_gbw(5.501, 5.5, "a")
    with pytest.raises(SizingRefused, match="least GBW"):
        sizing.check_least_gbw(5.499, 5.5, "a")


def test_box_supply_current_just_past_and_just_inside():
    sizing.check_quiescent(240.0, 240.0, "a")
    with pytest.raises(SizingRefused, match="240.1 uA passes 240"):
        sizing.check_quiescent(240.1, 240.0, "a")


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_gbw_per_current_picks_the_least_gbw_and_the_largest_current(order):
    figures = {"slow": {"least_gbw_mhz": 5.0, "iq_ua": 150.0},
               "hungry": {"least_gbw_mhz": 7.0, "iq_ua": 240.0},
               "middle": {"least_gbw_mhz": 6.0, "iq_ua": 200.0}}
    if order == "slow_last":
        figures = dict(reversed(list(figures.items())))
    ratio, slowest, largest = sizing.gbw_per_current(figures)
    assert (slowest, largest) == ("slow", "hungry")
    assert ratio == pytest.approx(5.0 / 240.0)


def test_gbw_per_current_refuses_no_corners():
    with pytest.raises(SizingError):
        sizing.gbw_per_current({})


def test_gbw_per_current_just_past_and_just_inside():
    sizing.check_gbw_per_current(0.0229, 0.0229, "a", "b")
    with pytest.raises(SizingRefused, match="GBW per current"):
        sizing.check_gbw_per_current(0.02289, 0.0229, "a", "b")


# The bias table and the bias_op window

def bias_runs(**currents):
    return {name: {"bias_ua": value, "startup_ua": 0.7, "nbeta_v": 0.49, "pbeta_v": 1.24} for name, value in currents.items()}


TARGETS = {"budget": {"bias_op_margins": [0.8, 1.2]}}


def test_bias_op_window_comes_from_the_ci_corners_alone():
    currents = {c.name: 2.5 for c in sizing.CI_CORNERS}
    currents["ss_cold_rc_high"], currents["ff_hot_rc_low"] = 2.0, 3.0
    currents["far_away"] = 9.0
    table = sizing.bias_table(bias_runs(**currents), TARGETS)
    assert (table["bias_ua_ci_min"], table["bias_ua_ci_max"]) == (2.0, 3.0)
    assert (table["bias_op_min"], table["bias_op_max"]) == pytest.approx((1.6, 3.6))
    assert table["bias_ua_max"] == 9.0


def test_bias_table_refuses_a_missing_ci_corner():
    currents = {c.name: 2.5 for c in sizing.CI_CORNERS[:-1]}
    with pytest.raises(SizingError, match=sizing.CI_CORNERS[-1].name):
        sizing.bias_table(bias_runs(**currents), TARGETS)


# Supply items

QUIESCENT = {"replica_fraction": 0.25, "i0_ua": 20.0, "ccda_dead_band": 0.15, "fold_ua": 30.0,
             "output_quiescent_ua": 45.0, "classab_bias_p_ua": 4.5, "classab_bias_n_ua": 5.0, "cascode_bias_ua": 1.25,
             "reference_ua": 2.5, "line_ua": 1.25, "dac_lsb_ua": 0.07, "dac_bits": 6}


def test_supply_items_count_every_dac_unit_and_the_start_up():
    items = sizing.quiescent_items(Design(QUIESCENT, {}, {}, {}), 50.0, 0.73)
    # 63 units of the binary array run into fold_na or vss, beside the fixed 32
    assert items["trim DAC units"] == pytest.approx(95 * 0.07)
    assert items["start-up inverter"] == 0.73
    assert items["class-AB stacks (two)"] == pytest.approx(9.5)
    assert items["cascode bias (five lines)"] == pytest.approx(6.25)
    assert items["mirror bias lines (six, the trim DAC's among them)"] == pytest.approx(7.5)


@pytest.mark.parametrize("startup", [None, float("nan"), -0.1, "0.7", True])
def test_supply_items_refuse_a_garbled_start_up_current(startup):
    with pytest.raises(SizingError, match="start-up"):
        sizing.quiescent_items(Design(QUIESCENT, {}, {}, {}), 50.0, startup)


# Class-AB stack diodes in the output devices' bin

def test_stack_diode_is_one_output_finger_at_that_finger_current():
    out = Device("mp_out", "pfet_01v8_lvt", 27.09, 0.5, 14, 1, 45.0)
    diode = sizing.stack_finger(out, "mp_stack_out", "stack")
    assert (diode.w, diode.nf, diode.l, diode.count) == (1.935, 1, 0.5, 1)
    assert diode.id_ua == pytest.approx(45.0 / 14)
    assert diode.density == pytest.approx(out.density)


# Resistor kinds

def test_resistor_call_gives_the_width_only_where_the_model_takes_it():
    assert sizing.resistor_call("res_generic_nd", 2.0, 416.0) == "sky130_fd_pr__res_generic_nd w=2 l=416"
    assert sizing.resistor_call("res_xhigh_po_0p69", 0.69, 15.225) == "sky130_fd_pr__res_xhigh_po_0p69 l=15.225"
    with pytest.raises(SizingError, match="nokit"):
        sizing.resistor_call("nokit", 1.0, 1.0)


def test_beta_resistor_from_the_targets():
    kind = sizing.beta_resistor({"design": {"beta_resistor": "res_generic_nd", "beta_resistor_w_um": 2.0}})
    assert kind == {"model": "res_generic_nd", "w": 2.0}
    assert sizing.beta_resistor({"design": {}})["model"] == "res_xhigh_po_0p69"
    with pytest.raises(SizingError):
        sizing.beta_resistor({"design": {"beta_resistor": "res_generic_nd", "beta_resistor_w_um": 0.0}})


# Area

def test_area_counts_each_device_as_its_unit_cell_times_its_count():
    one = Design({}, {"a": Device("a", "nfet_01v8_lvt", 4.0, 1.0, 8, 1, 1.0)}, {}, {})
    three = Design({}, {"a": Device("a", "nfet_01v8_lvt", 4.0, 1.0, 8, 3, 1.0)}, {}, {})
    single, triple = sizing.predicted_area(one), sizing.predicted_area(three)
    assert single["gate_um2"] == pytest.approx(4.0)
    assert triple["mos_cells_um2"] == pytest.approx(3 * single["mos_cells_um2"])
    # the same size as the primitive unit_nlvt_w4_l1_nf8, whose cell measures 66.32 um2
    assert single["mos_cells_um2"] == pytest.approx(66.32, rel=0.02)


def test_area_adds_capacitors_and_resistors_as_drawn():
    design = Design({}, {}, {"cc": {"w": 10.0, "l": 20.0, "count": 2}}, {"r": {"w": 2.0, "l": 100.0}})
    area = sizing.predicted_area(design)
    assert (area["capacitor_um2"], area["resistor_um2"]) == (400.0, 200.0)
    assert area["total_um2"] == pytest.approx(600.0)
    assert math.isfinite(area["total_um2"])
