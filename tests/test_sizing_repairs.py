"""The sizing's repairs of step 3b: the loop's output current required, the CCDA count
search refusing an edge, NaN gm refused, the headroom at the bottom node's VDSAT, and
the trim DAC in sigma(Vos)."""

import math
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np
import pytest

from tilemint import sizing, study
from tilemint.input_stage import VCM_STEPS
from tilemint.sizing import SizingError, SizingRefused

I0 = 20.0
TARGETS = sizing.load_targets(Path(__file__).resolve().parents[1] / "design" / "opamp" / "targets.toml")
TT = sizing.CI_CORNERS[0]

POINT = {"vgs_v": 0.5, "gm_id": 15.0, "vdsat_v": 0.1, "gds_id": 0.05, "vth_v": 0.4,
         "cgg_f_per_um": 1e-15, "noise_floor_v2_um": 1e-15, "noise_10k_v2_um": 1e-13}


# Stand-in design and study

class Devices(dict):
    """Devices made on first use, each at a length of its own, so that the table can
    tell which device a lookup is for."""

    def __missing__(self, name):
        model = "pfet_01v8_lvt" if name.startswith(("mp", "dac")) else "nfet_01v8_lvt"
        device = sizing.Device(name, model, 10.0, 1.0 + len(self) / 64, 1, 1, 10.0)
        self[name] = device
        return device


class Table:
    """Each device's figures from `given` (a dict, or a function of the current in uA),
    POINT's otherwise."""

    def __init__(self, devices, given):
        self.devices, self.given = devices, given

    def point(self, model, process, temp_c, l, density, vds_v, vsb_v=0.0):
        name = next(name for name, device in self.devices.items() if device.l == l)
        own = self.given.get(name, {})
        if callable(own):
            own = own(density * 1e6 * self.devices[name].w)
        return study.DevicePoint(model, process, temp_c, l, density, vds_v, vsb_v, **{**POINT, **own})


def design(devices=None, **values):
    base = {"i0_ua": I0, "cc_pf": 6.4, "output_quiescent_ua": 50.0, "tail_vds_v": 0.12, "dac_lsb_ua": 0.07,
            "fold_bottom_largest_ua": 60.0}
    return sizing.Design({**base, **values}, devices if devices is not None else Devices(), {}, {})


def evaluate(result, given, output_ua):
    # The DAC's mirror shares need the bias devices, which this design leaves out
    with mock.patch.object(sizing, "dac_share", return_value=1.0):
        return sizing.evaluate(result, Table(result.devices, given), TT, TARGETS, output_ua)


# The class-AB loop's output current is required

GARBLED_CURRENTS = [None, math.nan, math.inf, -math.inf, -30.0, -1e-9, 0.0, "50", True]


@pytest.mark.parametrize("output_ua", GARBLED_CURRENTS, ids=repr)
def test_evaluate_refuses_a_missing_or_garbled_output_current(output_ua):
    with pytest.raises(SizingError, match="output current"):
        evaluate(design(), {}, output_ua)


def test_evaluate_needs_the_output_current_given():
    with pytest.raises(TypeError):
        sizing.evaluate(design(), Table(Devices(), {}), TT, TARGETS)


@pytest.mark.parametrize("output_ua", [1e-6, 50.0, 68.0])
def test_evaluate_takes_the_loop_current_not_the_drawn_one(output_ua):
    figures = evaluate(design(), {}, output_ua)
    assert figures["output_quiescent_ua"] == output_ua
    assert figures["output_gm_us"] == pytest.approx(2 * 15.0 * output_ua)


QUIESCENT_VALUES = {"replica_fraction": 0.25, "i0_ua": I0, "ccda_dead_band": 0.15, "fold_ua": 27.0,
                    "output_quiescent_ua": 50.0, "classab_bias_p_ua": 5.0, "classab_bias_n_ua": 6.25,
                    "cascode_bias_ua": 2.0, "reference_ua": 2.0, "line_ua": 2.0, "dac_lsb_ua": 0.07, "dac_bits": 6}
STARTUP_UA = 0.73


@pytest.mark.parametrize("output_ua", GARBLED_CURRENTS, ids=repr)
def test_quiescent_items_refuse_a_missing_or_garbled_output_current(output_ua):
    with pytest.raises(SizingError, match="output current"):
        sizing.quiescent_items(sizing.Design(QUIESCENT_VALUES, {}, {}, {}), output_ua, STARTUP_UA)


@pytest.mark.parametrize("output_ua", [1e-6, 68.0])
def test_quiescent_items_take_the_loop_current(output_ua):
    items = sizing.quiescent_items(sizing.Design(QUIESCENT_VALUES, {}, {}, {}), output_ua, STARTUP_UA)
    assert items["output stage"] == output_ua
    drawn = sizing.quiescent_items(sizing.Design(QUIESCENT_VALUES, {}, {}, {}), 50.0, STARTUP_UA)
    assert sum(items.values()) - sum(drawn.values()) == pytest.approx(output_ua - 50.0)


# NaN gm in the constant-gm solve

def weak_gm(tail_ua):
    """Weak inversion, one device at half the tail: K = 1 for twice its gm at I0."""
    return tail_ua / 2 / (1.3 * 0.02585)


def test_constant_gm_k_refuses_nan_inside_the_bracket():
    # NaN only for tails of 30 to 100 uA: both ends of the bracket (20 and 180 uA)
    # read fine, and the root (40 uA) lies in the hole.
    def holed(tail_ua):
        return math.nan if 30 <= tail_ua < 100 else weak_gm(tail_ua)

    with pytest.raises(SizingError, match="NaN"):
        sizing.constant_gm_k(holed, 2 * weak_gm(I0), I0)


@pytest.mark.parametrize("where", ["at_i0", "at_k_max"])
def test_constant_gm_k_refuses_nan_from_the_side(where):
    bad_tail = I0 if where == "at_i0" else 9 * I0

    def side(tail_ua):
        return math.nan if tail_ua == pytest.approx(bad_tail) else weak_gm(tail_ua)

    with pytest.raises(SizingError, match="NaN"):
        sizing.constant_gm_k(side, 2 * weak_gm(I0), I0)


@pytest.mark.parametrize("gm_mid", [math.nan, math.inf, 0.0, -1.0])
def test_constant_gm_k_refuses_a_garbled_gm_of_both_pairs(gm_mid):
    with pytest.raises(SizingError, match="both pairs"):
        sizing.constant_gm_k(weak_gm, gm_mid, I0)


@pytest.mark.parametrize("value", [math.inf, 0.0, -5.0])
def test_constant_gm_k_refuses_a_side_gm_that_is_not_positive_and_finite(value):
    with pytest.raises(SizingError, match="one pair's gm"):
        sizing.constant_gm_k(lambda tail_ua: value if tail_ua > 100 else weak_gm(tail_ua), 2 * weak_gm(I0), I0)


def test_constant_gm_k_with_every_gm_sound_still_solves():
    assert sizing.constant_gm_k(weak_gm, 2 * weak_gm(I0), I0) == pytest.approx(1.0, abs=1e-4)


# Output headroom at the VDSAT that sets the bottom node

def density_vdsat(current_ua):
    """VDSAT of 1 mV a microampere, so that the current of a lookup can be read back."""
    return {"vdsat_v": current_ua * 1e-3}


@pytest.mark.parametrize("largest, mid", [(73.5, 27.4), (27.4, 73.5)], ids=["largest_above_mid", "largest_below_mid"])
def test_nmos_headroom_takes_the_vdsat_at_the_largest_current(largest, mid):
    devices = Devices()
    devices["mn_fold"] = sizing.Device("mn_fold", "nfet_01v8_lvt", 10.0, 8.0, 5, 2, mid)
    given = {"mn_fold": density_vdsat, "mn_out": {"vgs_v": 0.55}, "mn_fold_cascode": {"vdsat_v": 0.12}}
    figures = evaluate(design(devices, fold_bottom_largest_ua=largest), given, 50.0)
    assert figures["output_headroom_n_mv"] == pytest.approx((0.55 - largest * 1e-3 - 0.12) * 1e3)
    assert figures["output_headroom_n_mv"] != pytest.approx((0.55 - mid * 1e-3 - 0.12) * 1e3)


def test_nmos_headroom_uses_the_larger_vdsat_of_the_real_order():
    """The drawn design's order: the largest current is above the mid-supply one, so
    its VDSAT is the larger and the headroom the smaller, 46.1 mV less here."""
    devices = Devices()
    devices["mn_fold"] = sizing.Device("mn_fold", "nfet_01v8_lvt", 10.0, 8.0, 5, 2, 27.4)
    given = {"mn_fold": density_vdsat, "mn_out": {"vgs_v": 0.55}, "mn_fold_cascode": {"vdsat_v": 0.12}}
    figures = evaluate(design(devices, fold_bottom_largest_ua=73.5), given, 50.0)
    assert figures["output_headroom_n_mv"] == pytest.approx(356.5)
    assert (0.55 - 0.0274 - 0.12) * 1e3 - figures["output_headroom_n_mv"] == pytest.approx(46.1)


def test_nmos_headroom_just_inside_and_just_past_the_margin():
    """50 mV of margin: the bottom node's VDSAT at 0.3775 V leaves 52.5 mV, at
    0.3825 V it leaves 47.5 mV."""
    margin = TARGETS["budget"]["headroom_margin_mv"]
    for largest, refused in ((377.5, False), (382.5, True)):
        devices = Devices()
        devices["mn_fold"] = sizing.Device("mn_fold", "nfet_01v8_lvt", 10.0, 8.0, 5, 2, 27.4)
        given = {"mn_fold": density_vdsat, "mn_out": {"vgs_v": 0.55}, "mn_fold_cascode": {"vdsat_v": 0.12},
                 "mp_out": {"vgs_v": 0.9}}
        figures = evaluate(design(devices, fold_bottom_largest_ua=largest), given, 50.0)
        assert figures["output_headroom_mv"] == pytest.approx(figures["output_headroom_n_mv"])
        if refused:
            with pytest.raises(SizingRefused, match="output headroom"):
                sizing.check_headroom(figures["output_headroom_mv"], margin, "here")
        else:
            sizing.check_headroom(figures["output_headroom_mv"], margin, "here")


def test_nmos_headroom_needs_the_largest_current():
    values = design().values
    del values["fold_bottom_largest_ua"]
    with pytest.raises(KeyError):
        evaluate(sizing.Design(values, Devices(), {}, {}), {}, 50.0)


# The trim DAC in sigma(Vos)

def offset_design(with_dac):
    """Input pairs at gm/ID 20 (NMOS) and 14 (PMOS), the DAC unit at 25, so that by
    hand Gm = (20 + 14) x 10 uA = 340 uS and one 32-unit group at 0.0714 uA a unit
    has gm = 25 x 2.2848 uA = 57.12 uS."""
    devices = Devices()
    for name, model, l in (("mn_in", "nfet_01v8_lvt", 2.0), ("mp_in", "pfet_01v8_lvt", 1.0),
                           ("mp_fold", "pfet_01v8_lvt", 3.0), ("mn_fold", "nfet_01v8_lvt", 8.0)):
        devices[name] = sizing.Device(name, model, 40.0, l, 4, 2, I0 / 2)
    if with_dac:
        devices["dac_unit"] = sizing.Device("dac_unit", "pfet_01v8_lvt", 2.0, 4.0, 1, 95, 0.0714)
    given = {"mn_in": {"gm_id": 20.0}, "mp_in": {"gm_id": 14.0}, "mp_fold": {"gm_id": 10.0},
             "mn_fold": {"gm_id": 9.0}, "dac_unit": {"gm_id": 25.0}}
    result = design(devices)
    return result, Table(devices, given)


def test_dac_term_of_the_offset_by_hand():
    without = sizing.signal_path(*offset_design(False), TT)
    with_dac = sizing.signal_path(*offset_design(True), TT)
    assert with_dac["gm_us"] == pytest.approx(340.0) == without["gm_us"]

    # Two groups of 32 units, W = 64 um, L = 4 um: sigma(VT) = 10.89 mV um / 16 um
    # each, referred to the input by 57.12 uS / 340 uS, twice for the pair.
    a_vt = sizing.mismatch_coefficients()["pfet_01v8_lvt"]
    assert a_vt == pytest.approx(10.89e-3)
    hand_mv2 = (57.12 / 340) ** 2 * 2 * (10.89 / 16) ** 2
    assert hand_mv2 == pytest.approx(0.026149, abs=1e-6)
    found_mv2 = with_dac["offset_sigma_mv"] ** 2 - without["offset_sigma_mv"] ** 2
    assert found_mv2 == pytest.approx(hand_mv2, rel=1e-9)
    # One group alone, or W taken as one unit's, would be off by 2 or by 32
    assert abs(found_mv2 / (hand_mv2 / 2) - 1) > 0.5
    assert abs(found_mv2 / (hand_mv2 * 2) - 1) > 0.4


def test_size_trim_sizes_before_the_dac_exists(monkeypatch):
    seen = []

    def recording_signal_path(result, table, corner):
        seen.append("dac_unit" in result.devices)
        return {"offset_sigma_mv": 1.0, "gm_us": 400.0}

    monkeypatch.setattr(sizing, "signal_path", recording_signal_path)
    result = sizing.Design({"i0_ua": I0}, {}, {}, {})
    targets = {"budget": {"trim_sigmas": 4.0, "trim_extra_mv": 0.5}, "design": {"dac_bits": 6},
               "group": {"dac_unit": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "nf": 1}}}
    sizing._size_trim(result, None, targets, [TT, sizing.CI_CORNERS[1]])
    assert seen == [False, False]
    assert result.devices["dac_unit"].count == 95


# The CCDA count search refuses a best count at its edge

@pytest.mark.parametrize("spreads, expected", [
    ({26: 9.0, 27: 7.0, 28: 5.0, 29: 4.0}, (29, 1)),
    ({29: 4.0, 28: 5.0, 27: 7.0, 26: 9.0}, (29, 1)),
    ({26: 4.0, 27: 5.0, 28: 7.0, 29: 9.0}, (26, -1)),
    ({29: 9.0, 28: 7.0, 27: 5.0, 26: 4.0}, (26, -1)),
    ({26: 6.0, 27: 4.0, 28: 5.0, 29: 8.0}, (27, 0)),
    ({29: 8.0, 28: 5.0, 27: 4.0, 26: 6.0}, (27, 0)),
], ids=["top", "top_reversed", "bottom", "bottom_reversed", "inside", "inside_reversed"])
def test_search_edge_in_either_order(spreads, expected):
    assert sizing.search_edge(spreads) == expected


def test_search_edge_just_inside_and_just_past_the_top():
    # 28 beats 29 by 0.01 point: inside; 29 beats 28 by 0.01 point: at the edge
    assert sizing.search_edge({27: 5.0, 28: 4.00, 29: 4.01}) == (28, 0)
    assert sizing.search_edge({27: 5.0, 28: 4.01, 29: 4.00}) == (29, 1)


def test_search_edge_at_the_least_count_the_search_can_reach():
    assert sizing.search_edge({1: 3.0, 2: 4.0, 3: 5.0}) == (1, 0)
    assert sizing.search_edge({2: 3.0, 3: 4.0, 4: 5.0}) == (2, -1)
    assert sizing.search_edge({2: 3.0, 4: 4.0, 6: 5.0}, floor=sizing.least_count(3)) == (2, 0)
    assert [sizing.least_count(m) for m in (1, 2, 3, 8)] == [2, 1, 2, 1]


@pytest.mark.parametrize("spreads", [{}, {27: 4.0, 28: math.nan, 29: 5.0}, {27: 4.0, 28: math.inf}, {27: "4.0", 28: 5.0}],
                         ids=["empty", "nan", "inf", "text"])
def test_search_edge_refuses_a_garbled_table(spreads):
    with pytest.raises(SizingError):
        sizing.search_edge(spreads)


def gm_sweep(below_pct, above_pct):
    gm = np.full(VCM_STEPS + 1, 400.0)
    gm[0] = 400 * (1 - below_pct / 100)
    gm[VCM_STEPS] = 400 * (1 + above_pct / 100)
    return SimpleNamespace(gm_us=gm)


def made_up_stage(spread_above, spread_below, batches):
    """A run_stage stand-in: each candidate's sweep carries the given spreads, the
    same at every corner. `batches` collects the CCDA1 counts of each call."""
    def run(sizes_path, corners, nodes, folder, jobs, kinds, candidates):
        batches.append([units[0][1] for units in candidates.values()])
        return {(label, corner.name, "flat"): gm_sweep(spread_below(n2), spread_above(n1))
                for label, ((_, n1), (_, n2)) in candidates.items() for corner in corners}
    return run


def refine(monkeypatch, tmp_path, spread_above, spread_below):
    batches = []
    monkeypatch.setattr(sizing, "run_stage", made_up_stage(spread_above, spread_below, batches))
    result = sizing.Design({"ccda1_units": [8, 28], "ccda2_units": [2, 32]}, {}, {}, {})
    corners = [sizing.Corner(name, "tt", 27, 1.8) for name in ("a", "b")]
    return sizing.refine_units(result, TARGETS, None, corners, {}, tmp_path, 1), batches


def test_refine_units_refuses_a_spread_still_falling_after_the_last_batch(monkeypatch, tmp_path):
    # CCDA1's spread falls with every count added, so the best stays at the top edge.
    with pytest.raises(SizingRefused, match="ccda units") as refused:
        refine(monkeypatch, tmp_path, lambda n: 50.0 - n, lambda n: 5 + abs(n - 33))
    assert refused.value.budget == "ccda units"
    assert "CCDA1" in str(refused.value) and "CCDA2" not in str(refused.value)
    assert "greatest" in str(refused.value)


def test_refine_units_refuses_a_bottom_edge_of_ccda2(monkeypatch, tmp_path):
    with pytest.raises(SizingRefused, match="CCDA2's best count 2:2[0-9] .* least") as refused:
        refine(monkeypatch, tmp_path, lambda n: 5 + abs(n - 29), lambda n: float(n))
    assert "CCDA1" not in str(refused.value)


@pytest.mark.parametrize("least, kept", [(42, True), (43, False)], ids=["just_inside", "just_past"])
def test_refine_units_at_the_edge_of_the_last_batch(monkeypatch, tmp_path, least, kept):
    """CCDA1's batches try 26 to 31, 32 to 37 and 38 to 43, each past the best count
    at the top of the one before. A least spread at 42 is found inside the last batch,
    one at 43 sits on its top edge."""
    def above(n):
        return 5 + abs(n - least)

    if not kept:
        with pytest.raises(SizingRefused, match="CCDA1's best count 8:43 .* greatest of 8:26 to 8:43"):
            refine(monkeypatch, tmp_path, above, lambda n: 5 + abs(n - 33))
        return
    ((one, two), rows), batches = refine(monkeypatch, tmp_path, above, lambda n: 5 + abs(n - 33))
    assert one == (8, 42) and two == (2, 33)
    assert len(rows) == 18
    assert batches == [list(range(26, 32)), list(range(32, 38)), list(range(38, 44))]


def test_refine_units_stops_once_both_are_inside(monkeypatch, tmp_path):
    ((one, two), rows), batches = refine(monkeypatch, tmp_path, lambda n: 5 + abs(n - 29), lambda n: 5 + abs(n - 33))
    assert (one, two) == ((8, 29), (2, 33))
    assert batches == [[26, 27, 28, 29, 30, 31]]
