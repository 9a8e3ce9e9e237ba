"""Tests of tilemint.netlist on a committed schematic and on broken ones."""

from pathlib import Path

import pytest

from tilemint import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PAIR = ROOT / "design" / "primitives" / "pair_nlvt_w4_l0p5_nf4.spice"


def test_pair_schematic():
    circuit = netlist.read(PAIR)

    assert circuit.name == "pair_nlvt_w4_l0p5_nf4"
    assert circuit.ports == ["da", "db", "ga", "gb", "s", "b"]
    assert len(circuit.devices) == 2
    for device in circuit.devices:
        assert device.model == "nfet_01v8_lvt"
        assert device.polarity == "n"
        assert device.width == pytest.approx(4.0, abs=1e-9)
        assert device.length == pytest.approx(0.5, abs=1e-9)
        assert device.fingers == 4

    first, second = circuit.devices
    assert first.nets == {"D": "da", "G": "ga", "S": "s", "B": "b"}
    assert second.nets == {"D": "db", "G": "gb", "S": "s", "B": "b"}


def test_device_names_as_in_schematic():
    circuit = netlist.read(PAIR)
    assert [device.name for device in circuit.devices] == ["xa", "xb"]


def test_missing_schematic(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        netlist.read(tmp_path / "pair_nokit.spice")


def test_line_that_is_no_element():
    with pytest.raises(RuntimeError, match="line 3"):
        netlist.read(CASES / "lib_garbled.spice")


# KLayout's reader takes an X line without a kit model as a call of an undefined
# subcircuit (its last node, or nokit_nfet) and gives no error, so read() must refuse it.
def test_device_without_model():
    with pytest.raises((RuntimeError, ValueError)) as error:
        netlist.read(CASES / "lib_pair_nomodel.spice")
    assert "xa" in str(error.value).lower()


def test_model_from_no_kit():
    with pytest.raises((RuntimeError, ValueError)) as error:
        netlist.read(CASES / "lib_pair_nokit.spice")
    assert "nokit_nfet" in str(error.value).lower()


def test_element_that_is_no_mos():
    with pytest.raises(ValueError, match="of class RES is no kit MOS device"):
        netlist.read(CASES / "lib_unit_resistor.spice")


@pytest.mark.parametrize("cell, model, polarity", [
    ("unit_n18_w1_l0p15_nf2", "nfet_01v8", "n"),
    ("unit_p18_w2_l0p5_nf4", "pfet_01v8", "p"),
    ("unit_n33nvt_w1p4_l0p5_nf2", "nfet_03v3_nvt", "n"),
])
def test_unit_schematics_of_the_new_kinds(cell, model, polarity):
    circuit = netlist.read(ROOT / "design" / "primitives" / f"{cell}.spice")
    (device,) = circuit.devices
    assert device.model == model
    assert device.polarity == polarity
    assert circuit.ports == ["d", "g", "s", "b"]


def test_kit_prefix_with_a_model_the_kit_lacks(tmp_path):
    path = tmp_path / "unit_nokit.spice"
    path.write_text(".subckt unit_nokit d g s b\nXM1 d g s b sky130_fd_pr__nfet_nokit W=1 L=0.5 nf=2\n.ends\n")
    with pytest.raises(RuntimeError, match="the kit has no model sky130_fd_pr__nfet_nokit") as error:
        netlist.read(path)
    assert "m1" in str(error.value).lower()
