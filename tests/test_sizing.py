"""Design equations and budgets of tilemint.sizing against hand calculations."""

import itertools
import math
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np
import pytest

from tilemint import sizing, study
from tilemint.input_stage import MID, VCM_STEPS
from tilemint.sizing import SizingError, SizingRefused

I0 = 20.0
TARGETS = sizing.load_targets(Path(__file__).resolve().parents[1] / "design" / "opamp" / "targets.toml")


# Constant gm

def weak_gm(tail_ua):
    """Weak inversion: gm = ID / (n Vt), n = 1.3, at 27 C, one device at half the tail."""
    return tail_ua / 2 / (1.3 * 0.02585)


def square_gm(tail_ua):
    """Square law: gm = sqrt(2 beta ID), beta = 200 uA/V^2, one device at half the tail."""
    return math.sqrt(2 * 200 * tail_ua / 2)


def test_weak_inversion_needs_k_of_one():
    assert sizing.constant_gm_k(weak_gm, 2 * weak_gm(I0), I0) == pytest.approx(1.0, abs=1e-4)


def test_square_law_needs_k_of_three():
    assert sizing.constant_gm_k(square_gm, 2 * square_gm(I0), I0) == pytest.approx(3.0, abs=1e-4)


def test_constant_gm_refuses_a_pair_already_too_strong():
    with pytest.raises(SizingRefused, match="constant gm"):
        sizing.constant_gm_k(weak_gm, 0.9 * weak_gm(I0), I0)


def test_constant_gm_pair_just_short_of_both_passes_and_just_over_fails():
    assert sizing.constant_gm_k(weak_gm, 1.01 * weak_gm(I0), I0) == pytest.approx(0.01, abs=1e-4)
    with pytest.raises(SizingRefused, match="already gives"):
        sizing.constant_gm_k(weak_gm, 0.99 * weak_gm(I0), I0)


def test_constant_gm_k_just_inside_and_just_past_k_max():
    # In weak inversion gm goes with the tail, so the K needed is the gm ratio less 1.
    assert sizing.constant_gm_k(weak_gm, 8.99 * weak_gm(I0), I0) == pytest.approx(7.99, abs=1e-4)
    with pytest.raises(SizingRefused, match="no K up to 8"):
        sizing.constant_gm_k(weak_gm, 9.01 * weak_gm(I0), I0)
    # The square law needs 3, against a k_max given on either side of it
    assert sizing.constant_gm_k(square_gm, 2 * square_gm(I0), I0, k_max=3.01) == pytest.approx(3.0, abs=1e-4)
    with pytest.raises(SizingRefused, match="no K up to 2.99"):
        sizing.constant_gm_k(square_gm, 2 * square_gm(I0), I0, k_max=2.99)


def test_constant_gm_k_fails_on_a_garbled_gm():
    def gm_lost_at_high_current(tail_ua):
        return weak_gm(tail_ua) if tail_ua < 100 else math.nan

    with pytest.raises(SizingError, match="NaN"):
        sizing.constant_gm_k(gm_lost_at_high_current, 2 * weak_gm(I0), I0)
    with pytest.raises(SizingError, match="NaN"):
        sizing.constant_gm_k(weak_gm, math.nan, I0)


def test_minimax_k_sits_between_the_corners_in_either_order():
    sides = [(weak_gm, 2 * weak_gm(I0)), (square_gm, 2 * square_gm(I0))]
    forward = sizing.minimax_k(sides, I0)
    backward = sizing.minimax_k(list(reversed(sides)), I0)
    assert forward == backward
    k, deviation = forward
    assert 1.0 < k < 3.0
    # The best K leaves both corners equally far off, one low and one high.
    low = weak_gm((1 + k) * I0) / (2 * weak_gm(I0)) - 1
    high = square_gm((1 + k) * I0) / (2 * square_gm(I0)) - 1
    assert low > 0 > high
    assert abs(low) == pytest.approx(abs(high), abs=0.01)
    assert deviation == pytest.approx(max(abs(low), abs(high)), abs=1e-9)


@pytest.mark.parametrize("k, fraction, expected", [(1.5, 1.0, (2, 3)), (1.75, 0.25, (2, 14)), (2.0, 0.5, (1, 4))])
def test_ccda_units(k, fraction, expected):
    m, n, drawn = sizing.ccda_units(k, fraction)
    assert (m, n) == expected
    assert drawn == pytest.approx(fraction * n / m)


def test_ccda_units_never_both_odd():
    for k in np.linspace(0.5, 4, 36):
        m, n, _ = sizing.ccda_units(k, 0.25)
        assert not (m % 2 and n % 2)


# Compensation and output pole

def test_miller_capacitance_by_hand():
    # 400 uS / (2 pi 8 MHz) = 7.958 pF
    assert sizing.miller_cc_pf(400, 8) == pytest.approx(7.9577, abs=1e-3)
    assert sizing.gbw_mhz(400, 7.9577) == pytest.approx(8.0, abs=1e-3)


def test_output_pole_by_hand():
    # 1 mS / (2 pi (5 pF + 1 pF)) = 26.53 MHz
    assert sizing.output_pole_mhz(1000, 5, 1) == pytest.approx(26.526, abs=1e-2)


def test_output_pole_limit():
    sizing.check_output_pole(30.01, 8, 3.75, "here")
    with pytest.raises(SizingRefused, match="output pole"):
        sizing.check_output_pole(29.99, 8, 3.75, "here")


def test_slew_by_hand():
    # 2 x 20 uA / 8 pF = 5 V/us
    assert sizing.slew_vus(20, 8) == pytest.approx(5.0)


# Input overlap

def test_overlap_by_hand():
    # NMOS pair runs above 0.55 + 0.1, PMOS pair below 1.62 - 0.7 - 0.1: 0.17 V of overlap
    assert sizing.overlap_v(0.55, 0.1, 0.7, 0.1, 1.62) == pytest.approx(0.17)


def test_overlap_gap_of_one_millivolt_fails_and_one_millivolt_passes():
    with pytest.raises(SizingRefused, match="input overlap"):
        sizing.check_overlap(sizing.overlap_v(0.8, 0.1, 0.8, 0.1, 1.799), "here")
    sizing.check_overlap(sizing.overlap_v(0.8, 0.1, 0.8, 0.1, 1.801), "here")


# Tail currents

def test_tail_one_percent_above_the_ceiling_fails():
    k = 1.75
    ceiling = (1 + k) * I0
    sizing.check_tails(I0, k, [I0, ceiling], [True, True], I0, 0.05, "here")
    with pytest.raises(SizingRefused, match="tail current"):
        sizing.check_tails(I0, k, [I0, 1.01 * ceiling], [True, True], I0, 0.05, "here")


def test_tail_at_mid_supply_within_five_percent():
    sizing.check_tails(I0, 1.75, [I0], [True], 1.049 * I0, 0.05, "here")
    with pytest.raises(SizingRefused, match="VDD/2"):
        sizing.check_tails(I0, 1.75, [I0], [True], 1.051 * I0, 0.05, "here")
    with pytest.raises(SizingRefused, match="VDD/2"):
        sizing.check_tails(I0, 1.75, [I0], [True], 0.949 * I0, 0.05, "here")


def test_tail_starved_where_the_pair_runs_fails_and_off_is_allowed():
    sizing.check_tails(I0, 1.75, [0.0, I0], [False, True], None, 0.05, "here")
    with pytest.raises(SizingRefused, match="where the pair runs"):
        sizing.check_tails(I0, 1.75, [0.9 * I0, I0], [True, True], None, 0.05, "here")


def test_tail_floor_where_the_pair_runs_just_inside_and_just_past():
    tolerance = TARGETS["budget"]["tail_mid_tolerance"]
    floor = (1 - tolerance) * I0
    sizing.check_tails(I0, 1.75, [I0, floor + 0.01], [True, True], None, tolerance, "here")
    with pytest.raises(SizingRefused, match="where the pair runs"):
        sizing.check_tails(I0, 1.75, [I0, floor - 0.01], [True, True], None, tolerance, "here")


def test_tail_max_ratio_picks_the_largest_in_either_order():
    assert sizing.tail_max_ratio(I0, [20, 55], [30]) == pytest.approx(2.75)
    assert sizing.tail_max_ratio(I0, [30], [55, 20]) == pytest.approx(2.75)


# Class-AB stack and output headroom

def test_stack_one_millivolt_over_fails():
    stack = sizing.class_ab_stack_v(0.74, 0.58, 0.101)
    assert stack == pytest.approx(1.421)
    with pytest.raises(SizingRefused, match="class-AB stack"):
        sizing.check_stack(stack, 1.52, 0.1, "here")
    sizing.check_stack(1.419, 1.52, 0.1, "here")


def test_headroom_49_fails_and_51_passes():
    assert sizing.output_headroom_mv(0.35, 0.2, 0.1) == pytest.approx(50.0)
    with pytest.raises(SizingRefused, match="output headroom"):
        sizing.check_headroom(sizing.output_headroom_mv(0.349, 0.2, 0.1), 50, "here")
    sizing.check_headroom(sizing.output_headroom_mv(0.351, 0.2, 0.1), 50, "here")


# Noise

def test_noise_by_hand():
    # One device with gm = Gm and 10 nV/rtHz at its gate gives 10 nV/rtHz at the input.
    assert sizing.input_noise_nv([(100, (10e-9) ** 2)], 100) == pytest.approx(10.0)
    # Four equal devices each at half of Gm: sqrt(4 x 0.25) x 10 nV = 10 nV
    assert sizing.input_noise_nv([(50, (10e-9) ** 2)] * 4, 100) == pytest.approx(10.0)
    # A folding device with gm at half of Gm and 20 nV/rtHz adds 10 nV in quadrature.
    assert sizing.input_noise_nv([(100, (10e-9) ** 2), (50, (20e-9) ** 2)], 100) == pytest.approx(math.sqrt(200))


def test_noise_limit():
    sizing.check_noise(24.0, 24, "here")
    with pytest.raises(SizingRefused, match="noise"):
        sizing.check_noise(24.01, 24, "here")


# Offset and trim

def test_offset_sigma_by_hand():
    # One pair carrying all of Gm, A_VT 5.456 mV um, 40 um x 1 um: sqrt(2) x 5.456 / sqrt(40) = 1.220 mV
    assert sizing.offset_sigma_mv([(100, 5.456e-3, 40, 1)], 100) == pytest.approx(1.2200, abs=1e-3)
    # Two pairs at half of Gm each add in quadrature: 1.220 / sqrt(2)
    assert sizing.offset_sigma_mv([(50, 5.456e-3, 40, 1)] * 2, 100) == pytest.approx(1.2200 / math.sqrt(2), abs=1e-3)


def test_trim_reach_and_lsb_by_hand():
    # 0.1 uA into 400 uS is 0.25 mV; 31 LSB reach 7.75 mV
    assert sizing.trim_lsb_mv(0.1, 400) == pytest.approx(0.25)
    assert sizing.trim_reach_mv(0.1, 400) == pytest.approx(7.75)


def test_trim_limits():
    sizing.check_trim(4.51, 0.2, 1.0, 4, 0.5, 0.6, "here")
    with pytest.raises(SizingRefused, match="trim reach"):
        sizing.check_trim(4.49, 0.2, 1.0, 4, 0.5, 0.6, "here")
    with pytest.raises(SizingRefused, match="trim LSB"):
        sizing.check_trim(20, 0.601, 1.0, 4, 0.5, 0.6, "here")


def test_trim_lsb_just_inside_and_just_past_the_target():
    budget = TARGETS["budget"]
    limit = budget["trim_lsb_mv"]
    rules = (budget["trim_sigmas"], budget["trim_extra_mv"], limit, "here")
    sizing.check_trim(20, limit - 0.001, 1.0, *rules)
    with pytest.raises(SizingRefused, match="trim LSB"):
        sizing.check_trim(20, limit + 0.001, 1.0, *rules)


def test_trim_reach_just_inside_and_just_past_the_target():
    budget = TARGETS["budget"]
    sigma = 1.2
    need = budget["trim_sigmas"] * sigma + budget["trim_extra_mv"]
    rules = (budget["trim_sigmas"], budget["trim_extra_mv"], budget["trim_lsb_mv"], "here")
    sizing.check_trim(need + 0.01, 0.1, sigma, *rules)
    with pytest.raises(SizingRefused, match="trim reach"):
        sizing.check_trim(need - 0.01, 0.1, sigma, *rules)


def test_quiescent_limit():
    sizing.check_quiescent(200.0, 200)
    with pytest.raises(SizingRefused, match="quiescent current"):
        sizing.check_quiescent(200.1, 200)


# Worst picks and spreads

def test_worst_picks_in_either_order():
    assert sizing.worst([3, 1, 2]) == 1
    assert sizing.worst([2, 1, 3]) == 1
    assert sizing.worst([1, 3, 2], lowest=False) == 3
    assert sizing.worst([3, 1, 2], lowest=False) == 3
    with pytest.raises(SizingError):
        sizing.worst([])


def test_spread_in_either_order():
    assert sizing.spread_pct([100, 80, 110], 100) == pytest.approx(20)
    assert sizing.spread_pct([110, 80, 100], 100) == pytest.approx(20)
    assert sizing.spread_pct([100, 120, 90], 100) == pytest.approx(20)


# Inputs that must fail

def test_mismatch_coefficients_from_the_kit():
    found = sizing.mismatch_coefficients()
    assert found["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert found["pfet_01v8_lvt"] == pytest.approx(10.89e-3)


def test_mismatch_coefficients_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.mismatch_coefficients(tmp_path / "nothing.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = five ; text\n")
    with pytest.raises(SizingError, match="unreadable"):
        sizing.mismatch_coefficients(garbled)
    partial = tmp_path / "partial.spice"
    partial.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ; Nmos\n")
    with pytest.raises(SizingError, match="pfet_01v8_lvt"):
        sizing.mismatch_coefficients(partial)


def test_targets_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.load_targets(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[design\n")
    with pytest.raises(SizingError, match="not TOML"):
        sizing.load_targets(garbled)
    short = tmp_path / "short.toml"
    short.write_text("[design]\ni0_ua = 20\n")
    with pytest.raises(SizingError, match="budget"):
        sizing.load_targets(short)


def test_doc_markers_must_be_there(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("text\n<!-- begin a -->\nold\n<!-- end a -->\nmore\n")
    sizing.fill_doc(page, {"a": "new"})
    assert page.read_text() == "text\n<!-- begin a -->\nnew\n<!-- end a -->\nmore\n"
    with pytest.raises(SizingError, match="begin b"):
        sizing.fill_doc(page, {"b": "new"})


def test_toml_refuses_non_finite():
    with pytest.raises(SizingError):
        sizing.toml_text({"design": {"x": float("nan")}})


def test_gbw_flat_band():
    assert sizing.gbw_flat_band(15.0, 50.0) == (20.0, 45.0)
    # a nominal spread 1 point short of the fault's, less both margins, leaves none
    assert sizing.gbw_flat_band(15.0, 24.0) == (None, None)
    assert sizing.gbw_flat_band(15.0, 25.1)[0] == pytest.approx(20.0)


def test_gm_spread_limit():
    sizing.check_gm_spread(25.0, 25, "here")
    with pytest.raises(SizingRefused, match="gm spread"):
        sizing.check_gm_spread(25.1, 25, "here")


# Input-stage figures, on made-up sweeps

def stage_runs(tail_n_mid=20.0, tail_n_top=38.0, tail_p_low=60.0, ramp_peak=30.0):
    points = VCM_STEPS + 1
    low, high = 10, 26
    tail_n = np.array([0.0] * low + [tail_n_mid] * (high - low) + [tail_n_top] * (points - high))
    tail_p = np.array([tail_p_low] * low + [20.0] * (high - low) + [0.0] * (points - high))
    replica_n = np.array([0.0] * low + [5.0] * (points - low))
    replica_p = np.array([5.0] * high + [0.0] * (points - high))
    gm = np.full(points, 400.0)
    gm[0] = 300.0
    flat = SimpleNamespace(tail_n_ua=tail_n, tail_p_ua=tail_p, replica_n_ua=replica_n, replica_p_ua=replica_p, gm_us=gm)
    ratio1 = SimpleNamespace(gm_us=np.full(points, 400.0) * np.linspace(0.5, 1.0, points))
    ramp = SimpleNamespace(tail_n_ua=np.array([5.0, ramp_peak, 20.0]), tail_p_ua=np.array([5.0, 15.0, 20.0]))
    assert low < MID < high
    return flat, ratio1, ramp


def test_stage_figures_by_hand():
    figures, problems = sizing.stage_figures(20.0, 1.0, 2.0, *stage_runs(), 0.05, "here")
    assert problems == []
    assert figures["tail_max_ratio"] == pytest.approx(3.0)
    assert figures["gm_spread_pct"] == pytest.approx(25.0)
    # the ratio-1 Gm runs from 0.5 to 1.0 of 400 uS and is 0.75 of it at VDD/2
    assert figures["gm_spread_k1_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("change, where", [
    ({"tail_n_top": 40.4}, "NMOS tail over common mode"),
    ({"tail_n_mid": 18.9}, "NMOS tail over common mode"),
    ({"tail_p_low": 60.7}, "PMOS tail over common mode"),
    ({"ramp_peak": 40.5}, "NMOS tail on the supply ramp"),
])
def test_stage_figures_refuse_just_past(change, where):
    _, problems = sizing.stage_figures(20.0, 1.0, 2.0, *stage_runs(**change), 0.05, "here")
    assert [problem.budget for problem in problems] == ["tail current"]
    assert where in str(problems[0])


@pytest.mark.parametrize("side, index, where", [
    ("tail_n_ua", MID + 2, "NMOS tail over common mode"),
    ("tail_p_ua", MID - 2, "PMOS tail over common mode"),
], ids=["nmos", "pmos"])
def test_stage_tail_floor_off_mid_just_inside_and_just_past(side, index, where):
    """A running tail a step away from VDD/2, so that the floor and not the mid-supply
    rule decides."""
    floor = (1 - 0.05) * 20.0
    for value, refused in ((floor + 0.01, False), (floor - 0.01, True)):
        flat, ratio1, ramp = stage_runs()
        getattr(flat, side)[index] = value
        _, problems = sizing.stage_figures(20.0, 1.0, 2.0, flat, ratio1, ramp, 0.05, "here")
        if refused:
            assert [problem.budget for problem in problems] == ["tail current"]
            assert where in str(problems[0]) and "where the pair runs" in str(problems[0])
        else:
            assert problems == []


def test_mim_side_by_hand():
    # 3.55 pF at 2 fF/um2 with 0.15 um added to each side: sqrt(1775) - 0.15 = 41.98 um
    assert sizing.mim_side_um(3.55) == pytest.approx(41.98, abs=0.01)


def test_mim_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.mim_side_um(1.0, tmp_path / "none.spice")
    garbled = tmp_path / "cap.spice"
    garbled.write_text(".param sw_cap_mim_ca = two\n")
    with pytest.raises(SizingError, match="sw_cap_mim_ca"):
        sizing.mim_side_um(1.0, garbled)


def test_resistor_length_by_hand():
    # 100 kOhm on 200 Ohm of ends at 3,000 Ohm/um is 33.27 um, on the 5 nm grid
    assert sizing.resistor_length(100e3, (200.0, 3000.0)) == pytest.approx(33.265, abs=0.003)
    with pytest.raises(SizingError):
        sizing.resistor_length(150.0, (200.0, 3000.0))


# CCDA2 counts given by the targets

def test_chosen_units_keep_the_search_without_a_target():
    assert sizing.chosen_units(((8, 28), (2, 34)), {}) == ((8, 28), (2, 34))


def test_chosen_units_take_ccda2_from_the_targets():
    assert sizing.chosen_units(((8, 28), (2, 34)), {"ccda2_units": [2, 32]}) == ((8, 28), (2, 32))


@pytest.mark.parametrize("given", [[2], [2, 32, 1], [0, 32], [3, 2], [2.0, 32], ["2", "32"], [True, 32], "2:32"])
def test_chosen_units_refuse_a_garbled_target(given):
    with pytest.raises(SizingError):
        sizing.chosen_units(((8, 28), (2, 34)), {"ccda2_units": given})


# Bottom folding node

class DensityTable:
    """A stand-in study whose VDSAT is the current density in A/m, so that the
    current a lookup used can be read back."""

    def point(self, model, process, temp_c, l, density, vds_v, vsb_v):
        return type("Point", (), {"vdsat_v": density})()


@pytest.mark.parametrize("largest, mid", [(73.5, 27.4), (27.4, 73.5)])
def test_bottom_fold_vdsat_is_read_at_the_largest_current(largest, mid):
    device = sizing.Device("mn_fold", "nfet_01v8_lvt", 10.0, 8.0, 5, 2, mid)
    result = sizing.Design({"fold_bottom_largest_ua": largest}, {"mn_fold": device}, {}, {})
    found = sizing.bottom_fold_vdsat(result, DensityTable(), sizing.CI_CORNERS[0])
    assert found == pytest.approx(largest * 1e-6 / 10.0)


def test_bottom_fold_vdsat_needs_the_largest_current():
    device = sizing.Device("mn_fold", "nfet_01v8_lvt", 10.0, 8.0, 5, 2, 27.4)
    result = sizing.Design({}, {"mn_fold": device}, {}, {})
    with pytest.raises(KeyError):
        sizing.bottom_fold_vdsat(result, DensityTable(), sizing.CI_CORNERS[0])


# Worst picks inside the procedure, on stub tables

class NamedDevices(dict):
    """Devices made on first use, each at a length of its own, so that a stub table
    can tell which device a lookup is for."""

    def __missing__(self, name):
        model = "pfet_01v8_lvt" if name.startswith("mp") else "nfet_01v8_lvt"
        device = sizing.Device(name, model, 10.0, 1.0 + len(self) / 64, 1, 1, 10.0)
        self[name] = device
        return device


DEFAULT_POINT = {"vgs_v": 0.5, "gm_id": 15.0, "vdsat_v": 0.1, "gds_id": 0.05, "vth_v": 0.4,
                 "cgg_f_per_um": 1e-15, "noise_floor_v2_um": 1e-15, "noise_10k_v2_um": 1e-13}


class NamedTable:
    """A stand-in study giving each device the figures named for it, DEFAULT_POINT's
    otherwise, whatever its current or bias."""

    def __init__(self, devices, given):
        self.devices, self.given = devices, given

    def point(self, model, process, temp_c, l, density, vds_v, vsb_v=0.0):
        name = next(name for name, device in self.devices.items() if device.l == l)
        figures = {**DEFAULT_POINT, **self.given.get(name, {})}
        return study.DevicePoint(model, process, temp_c, l, density, vds_v, vsb_v, **figures)


def evaluate_stub(given, output_ua=50.0):
    values = {"i0_ua": I0, "cc_pf": 6.4, "output_quiescent_ua": 50.0, "tail_vds_v": 0.12, "dac_lsb_ua": 0.07,
              "fold_bottom_largest_ua": 60.0}
    result = sizing.Design(values, NamedDevices(), {}, {})
    # The DAC's mirror shares need the bias devices, which this design leaves out
    with mock.patch.object(sizing, "dac_share", return_value=1.0):
        return sizing.evaluate(result, NamedTable(result.devices, given), sizing.CI_CORNERS[0], TARGETS, output_ua)


@pytest.mark.parametrize("vgs_p, vgs_n, expected", [(0.45, 0.55, 100.0), (0.62, 0.40, 30.0)], ids=["pmos_less", "nmos_less"])
def test_evaluate_reports_the_lesser_headroom_side(vgs_p, vgs_n, expected):
    # PMOS side leaves VSG - 0.20 - 0.15 V, NMOS side VGS - 0.25 - 0.12 V
    figures = evaluate_stub({
        "mp_out": {"vgs_v": vgs_p}, "mp_fold": {"vdsat_v": 0.20}, "mp_fold_cascode": {"vdsat_v": 0.15},
        "mn_out": {"vgs_v": vgs_n}, "mn_fold": {"vdsat_v": 0.25}, "mn_fold_cascode": {"vdsat_v": 0.12},
    })
    assert figures["output_headroom_p_mv"] == pytest.approx((vgs_p - 0.35) * 1e3)
    assert figures["output_headroom_n_mv"] == pytest.approx((vgs_n - 0.37) * 1e3)
    assert figures["output_headroom_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("stack_p, stack_n, expected", [
    ((0.70, 0.60, 0.10), (0.65, 0.55, 0.12), 1.40),
    ((0.60, 0.50, 0.10), (0.72, 0.60, 0.13), 1.45),
], ids=["pmos_greater", "nmos_greater"])
def test_evaluate_reports_the_greater_stack_side(stack_p, stack_n, expected):
    """Each stack is the output diode's VGS, the floating diode's VGS and the
    source's VDSAT."""
    figures = evaluate_stub({
        "mp_stack_out": {"vgs_v": stack_p[0]}, "mp_stack_ab": {"vgs_v": stack_p[1]}, "mn_stack_source": {"vdsat_v": stack_p[2]},
        "mn_stack_out": {"vgs_v": stack_n[0]}, "mn_stack_ab": {"vgs_v": stack_n[1]}, "mp_stack_source": {"vdsat_v": stack_n[2]},
    })
    assert figures["classab_stack_p_v"] == pytest.approx(sum(stack_p))
    assert figures["classab_stack_n_v"] == pytest.approx(sum(stack_n))
    assert figures["classab_stack_v"] == pytest.approx(expected)


# sigma (mV) and Gm (uS) per corner: b has neither the largest sigma nor the largest
# Gm, but the largest need, (4 x 0.5 + 0.5) mV x 800 uS / 31 = 64.5 nA.
TRIM_CORNERS = {"a": (1.0, 400.0), "b": (0.5, 800.0), "c": (0.1, 1000.0)}
TRIM_TARGETS = {"budget": {"trim_sigmas": 4.0, "trim_extra_mv": 0.5}, "design": {"dac_bits": 6},
                "group": {"dac_unit": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "nf": 1}}}


@pytest.mark.parametrize("order", list(itertools.permutations(TRIM_CORNERS)), ids="".join)
def test_size_trim_takes_the_largest_need_over_the_grid(monkeypatch, order):
    def made_up_signal_path(result, table, corner):
        sigma, gm = TRIM_CORNERS[corner.name]
        return {"offset_sigma_mv": sigma, "gm_us": gm}

    monkeypatch.setattr(sizing, "signal_path", made_up_signal_path)
    result = sizing.Design({"i0_ua": I0}, {}, {}, {})
    grid = [sizing.Corner(name, "tt", 27, 1.8) for name in order]
    sizing._size_trim(result, None, TRIM_TARGETS, grid)
    # 64.5 nA with a tenth to spare
    assert result.values["dac_lsb_ua"] == pytest.approx(0.071)
    assert result.devices["dac_unit"].id_ua == pytest.approx(0.071)


def gm_sweep(changes):
    gm = np.full(VCM_STEPS + 1, 400.0)
    for index, value in changes.items():
        gm[index] = value
    return SimpleNamespace(gm_us=gm)


@pytest.mark.parametrize("low_side, high_side", [((340.0, 470.0), (380.0, 430.0)), ((470.0, 340.0), (430.0, 380.0))],
                         ids=["dip_first", "rise_first"])
def test_half_spreads_take_the_largest_on_each_side_in_either_order(low_side, high_side):
    # Below VDD/2 a 15 % dip and a 17.5 % rise, above it a 5 % dip and a 7.5 % rise
    sweep = gm_sweep({2: low_side[0], MID - 3: low_side[1], MID + 3: high_side[0], VCM_STEPS - 1: high_side[1]})
    below, above = sizing.half_spreads(sweep)
    assert below == pytest.approx(17.5)
    assert above == pytest.approx(7.5)


# Made-up spreads (%) of each candidate count at corners a and b. The least worst
# over both corners is CCDA1 8:29 (11 %) and CCDA2 2:33 (11 %). Corner a alone would
# pick the top count of each batch and corner b the bottom one.
def spread_above(n, corner):
    return 12 + 4 * (28 - n) if corner == "a" else 8 + 3 * (n - 28)


def spread_below(n, corner):
    return 5 + 2 * (n - 30) if corner == "a" else 18 - 3 * (n - 30)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_refine_units_takes_the_least_worst_spread_over_corners(monkeypatch, tmp_path, order):
    """refine_units runs the input stage for every count; here a made-up run_stage
    stands in for those ngspice runs."""
    def made_up_runs(sizes_path, corners, nodes, folder, jobs, kinds, candidates):
        runs = {}
        for label, ((_, n1), (_, n2)) in candidates.items():
            for corner in corners:
                changes = {0: 400 * (1 - spread_below(n2, corner.name) / 100),
                           VCM_STEPS: 400 * (1 + spread_above(n1, corner.name) / 100)}
                runs[(label, corner.name, "flat")] = gm_sweep(changes)
        return runs

    monkeypatch.setattr(sizing, "run_stage", made_up_runs)
    result = sizing.Design({"ccda1_units": [8, 28], "ccda2_units": [2, 32]}, {}, {}, {})
    corners = [sizing.Corner(name, "tt", 27, 1.8) for name in order]
    (one, two), rows = sizing.refine_units(result, TARGETS, None, corners, {}, tmp_path, 1)
    assert (one, two) == ((8, 29), (2, 33))
    assert len(rows) == 6


# Mirror shares of the trim DAC
#
# A square-law table with channel-length modulation: ID / W = K (VGS - VT)^2 (1 + LAMBDA VDS).
# A diode at density D sits at VGS = VT + sqrt(D / (K (1 + LAMBDA VGS))), and an output
# at the same VGS and VDS = V carries (1 + LAMBDA V) / (1 + LAMBDA VGS) of its density.

SQUARE_K, SQUARE_VT, SQUARE_LAMBDA = 2e-5, 0.4, 0.2
VDS_GRID = [0.1, 0.2, 0.5, 0.99]


class SquareTable:
    def point(self, model, process, temp_c, l, density, vds_v, vsb_v=0.0):
        vgs = SQUARE_VT + math.sqrt(density / (SQUARE_K * (1 + SQUARE_LAMBDA * vds_v)))
        return study.DevicePoint(model, process, temp_c, l, density, vds_v, vsb_v, **{**DEFAULT_POINT, "vgs_v": vgs})

    def density_for(self, model, process, temp_c, l, vds_v, vsb_v=0.0, *, gm_id=None, vgs_v=None):
        return SQUARE_K * (vgs_v - SQUARE_VT) ** 2 * (1 + SQUARE_LAMBDA * vds_v)


def square_diode_vgs(density):
    vgs = 0.5
    for _ in range(60):
        vgs = SQUARE_VT + math.sqrt(density / (SQUARE_K * (1 + SQUARE_LAMBDA * vgs)))
    return vgs


@pytest.mark.parametrize("vds_v", [0.2, 0.9], ids=["below_the_diode", "above_the_diode"])
def test_mirror_share_follows_the_output_vds_by_hand(vds_v):
    diode = sizing.Device("diode", "nfet_01v8_lvt", 10.0, 4.0, 1, 1, 1.0, "rail", "")
    share = sizing.mirror_share(SquareTable(), diode, diode, sizing.CI_CORNERS[0], vds_v, VDS_GRID)
    vgs = square_diode_vgs(1e-6 / 10.0)
    assert share == pytest.approx((1 + SQUARE_LAMBDA * vds_v) / (1 + SQUARE_LAMBDA * vgs), rel=1e-6)
    assert (share > 1) == (vds_v > vgs)
