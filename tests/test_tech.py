"""Tests of tilemint.tech: the kit's layer map, the MOS kinds and the 5 nm grid."""

from pathlib import Path

import pytest

from tilemint import tech

CASES = Path(__file__).resolve().parent / "cases"

# SKY130 layer numbers, as the <name> entries of the kit's sky130A.lyp give them
KIT_LAYERS = {
    "diff.drawing": (65, 20),
    "poly.drawing": (66, 20),
    "licon1.drawing": (66, 44),
    "li1.drawing": (67, 20),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20),
    "via.drawing": (68, 44),
    "met2.drawing": (69, 20),
    "tap.drawing": (65, 44),
    "nwell.drawing": (64, 20),
    "nsdm.drawing": (93, 44),
    "psdm.drawing": (94, 20),
    "lvtn.drawing": (125, 44),
    "hvi.drawing": (75, 20),
    "hvntm.drawing": (125, 20),
    "areaid.lvNative": (81, 60),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
}


@pytest.mark.parametrize("name, expected", sorted(KIT_LAYERS.items()))
def test_kit_layer_numbers(name, expected):
    assert tech.read_layer_map()[name] == expected


def test_module_constants_follow_the_map():
    assert (tech.DIFF, tech.POLY, tech.LICON, tech.MET1, tech.MET2) == (
        (65, 20), (66, 20), (66, 44), (68, 20), (69, 20))
    assert tech.LABEL_OF[tech.MET1] == (68, 5)
    assert tech.LABEL_OF[tech.MET2] == (69, 5)


def test_thick_oxide_layers_follow_the_map():
    assert (tech.HVI, tech.HVNTM, tech.LVID) == ((75, 20), (125, 20), (81, 60))


def test_every_drawn_kind_is_a_kit_model():
    assert set(tech.MOS_KINDS) <= tech.kit_models()


@pytest.mark.parametrize("model, polarity, least_length, layers", [
    ("nfet_01v8_lvt", "n", 150, {"lvtn"}),
    ("pfet_01v8_lvt", "p", 350, {"lvtn"}),
    ("nfet_01v8", "n", 150, set()),
    ("pfet_01v8", "p", 150, set()),
    ("nfet_03v3_nvt", "n", 500, {"lvtn", "thick", "native"}),
])
def test_mos_kinds(model, polarity, least_length, layers):
    kind = tech.mos_kind(model)
    assert kind.polarity == polarity
    assert kind.least_length == least_length
    assert kind.least_width == tech.RULE["diff/tap.2"]
    assert {name for name in ("lvtn", "thick", "native") if getattr(kind, name)} == layers


def test_thick_kinds_meet_the_thick_oxide_gate_length():
    for kind in tech.MOS_KINDS.values():
        if kind.thick:
            assert kind.least_length >= tech.RULE["poly.13"]
            assert kind.least_width >= tech.RULE["diff/tap.14"]


def test_model_the_kit_lacks():
    with pytest.raises(ValueError, match="the kit has no model sky130_fd_pr__nfet_nokit"):
        tech.mos_kind("nfet_nokit")


def test_kit_model_that_is_not_drawn():
    with pytest.raises(ValueError, match="sky130_fd_pr__nfet_05v0_nvt is a kit model that tilemint does not draw"):
        tech.mos_kind("nfet_05v0_nvt")


def test_missing_model_folder(tmp_path):
    with pytest.raises(RuntimeError, match="model folder is missing"):
        tech.kit_models(tmp_path / "nokit")


def test_missing_layer_map(tmp_path):
    path = tmp_path / "nokit.lyp"
    with pytest.raises(RuntimeError, match="layer map is missing") as error:
        tech.read_layer_map(path)
    assert str(path) in str(error.value)


def test_garbled_layer_map():
    path = CASES / "lib_garbled.lyp"
    with pytest.raises(RuntimeError, match="no layer could be read") as error:
        tech.read_layer_map(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("value, expected", [
    (0, 0), (5, 5), (7, 5), (8, 10), (12.4, 10), (149.9, 150), (502, 500), (-7, -5), (-8, -10),
])
def test_snap(value, expected):
    assert tech.snap(value) == expected


def test_on_grid():
    assert tech.on_grid(0.5, "L") == 500
    assert tech.on_grid(0.15, "L") == 150
    assert tech.on_grid(2 / 4, "finger width") == 500
    with pytest.raises(ValueError, match="finger width of 502.5 nm is off the 5 nm grid"):
        tech.on_grid(2.01 / 4, "finger width")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.on_grid(0.152, "L")
