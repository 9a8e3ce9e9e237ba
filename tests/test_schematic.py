"""Tests of tilemint.schematic: the views, the netgen report reader and the comparison."""

import re
import shutil
from pathlib import Path

import pytest

from tilemint import schematic

ROOT = Path(__file__).resolve().parents[1]
OPAMP = ROOT / "design" / "opamp"
CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "schematic_standin.spice"
GENERATOR = "design/opamp/write_schematics.py"
CELLS = ["input_stage", "bias", "trim_bit", "output", "opamp"]

NFET_N1 = "XN1 outp inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8"


def views(folder, spice_text=None):
    """The stand-in netlist and its views in `folder`; the netlist may then be changed."""
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / "opamp.spice"
    spice.write_text(STANDIN.read_text())
    schematic.write_views(schematic.read_netlist(spice), folder, GENERATOR)
    if spice_text is not None:
        spice.write_text(spice_text)
    return folder / "opamp.sch", spice


def planted(old, new):
    text = STANDIN.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def compare(folder, spice_text=None):
    sch, spice = views(folder, spice_text)
    return schematic.check(sch, spice, folder / "out")


@pytest.fixture(scope="module")
def standin_report(tmp_path_factory):
    """Text of netgen's report on the unchanged stand-in."""
    folder = tmp_path_factory.mktemp("standin")
    report, differences = compare(folder)
    assert differences == []
    return (folder / "out" / "report.txt").read_text()


# Views

def test_views_of_every_subcircuit(tmp_path):
    views(tmp_path)
    for cell in CELLS:
        for suffix in (".sch", ".sym"):
            lines = (tmp_path / f"{cell}{suffix}").read_text().splitlines()
            assert lines[0].startswith("v {xschem version=")
            assert lines[1] == f"* Written by {GENERATOR} from opamp.spice, do not edit"


def test_views_use_kit_symbols_and_labels(tmp_path):
    views(tmp_path)
    text = (tmp_path / "output.sch").read_text()
    assert "C {sky130_fd_pr/pfet_01v8_lvt.sym}" in text
    assert "C {sky130_fd_pr/cap_mim_m3_1.sym}" in text
    assert "C {sky130_fd_pr/res_xhigh_po_0p69.sym}" in text
    assert "name=P1 W=40 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X" in text
    assert text.count("devices/lab_pin.sym") == 4 + 4 + 2 + 3
    top = (tmp_path / "opamp.sch").read_text()
    assert top.count("C {trim_bit.sym}") == 6
    assert "m=" not in top


def test_stale_views_removed(tmp_path):
    (tmp_path / "gone.sch").write_text(f"v {{xschem version=3.4.7 file_version=1.2\n* Written by {GENERATOR} "
                                       "from opamp.spice, do not edit\n}\n")
    (tmp_path / "drawn.sch").write_text("v {xschem version=3.4.7 file_version=1.2\n}\n")
    views(tmp_path)
    assert not (tmp_path / "gone.sch").exists()
    assert (tmp_path / "drawn.sch").exists()


# Comparison of the stand-in

def test_unchanged_copy_matches(tmp_path):
    report, differences = compare(tmp_path)
    assert differences == []
    assert report.ok
    assert sorted(report.matched) == sorted(CELLS)


@pytest.mark.parametrize("old, new", [
    (NFET_N1, NFET_N1.replace("w=8 ", "w=8.08 ")),
    (NFET_N1, NFET_N1.replace("w=8 ", "w=7.92 ")),
    (NFET_N1, NFET_N1.replace("l=1 ", "l=1.01 ")),
    (NFET_N1, NFET_N1.replace("nf=8", "nf=4")),
    ("XP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4", "XP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.04"),
    ("sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10"),
    ("sky130_fd_pr__res_xhigh_po_0p69 l=5", "sky130_fd_pr__res_xhigh_po_0p69 l=5.05"),
    ("sky130_fd_pr__res_xhigh_po_0p35 l=20", "sky130_fd_pr__res_xhigh_po_0p35 l=20.2"),
], ids=["nfet_w_plus1pc", "nfet_w_minus1pc", "nfet_l_plus1pc", "nfet_nf", "pfet_w_plus1pc", "cap_w_plus1pc",
        "res0p69_l_plus1pc", "res0p35_l_plus1pc"])
def test_changed_parameter_fails(tmp_path, old, new):
    report, differences = compare(tmp_path, planted(old, new))
    assert differences
    assert any("property errors" in line for line in differences)


# Just past the tolerance and just within it
def test_tolerance_edges(tmp_path):
    past = 1 + 2 * schematic.TOLERANCE
    within = 1 + schematic.TOLERANCE / 2
    _, differences = compare(tmp_path / "past", planted(NFET_N1, NFET_N1.replace("w=8 ", f"w={8 * past!r} ")))
    assert differences
    _, differences = compare(tmp_path / "within", planted(NFET_N1, NFET_N1.replace("w=8 ", f"w={8 * within!r} ")))
    assert differences == []


def test_changed_schematic_fails(tmp_path):
    sch, spice = views(tmp_path)
    view = tmp_path / "input_stage.sch"
    text = view.read_text()
    assert text.count("name=N1 W=8 ") == 1
    view.write_text(text.replace("name=N1 W=8 ", "name=N1 W=8.08 "))
    _, differences = schematic.check(sch, spice, tmp_path / "out")
    assert any("property errors in input_stage" in line for line in differences)


def test_swapped_gate_fails(tmp_path):
    report, differences = compare(tmp_path, planted(NFET_N1, NFET_N1.replace("outp inp", "outp inn")))
    assert any(line.startswith("final result: ") for line in differences)


def test_dropped_instance_fails(tmp_path):
    report, differences = compare(tmp_path, planted("Xtrim5 vss trim5 outn nbias trim_bit\n", ""))
    assert "final result: Top level cell failed pin matching." in differences


# netgen flattens a subcircuit that has no partner, and the flat netlists then match
def test_renamed_subcircuit_fails(tmp_path):
    report, differences = compare(tmp_path, STANDIN.read_text().replace("trim_bit", "trim_cell"))
    assert report.final == "Circuits match uniquely."
    assert any("Flattening" in line for line in differences)
    assert "not matched as cells of their own: trim_cell" in differences


# xschem ships a res.sym of its own, which must not stand in for our part
def test_part_named_like_xschem_symbol(tmp_path):
    spice = tmp_path / "opamp.spice"
    spice.write_text(STANDIN.read_text().replace("trim_bit", "res"))
    schematic.write_views(schematic.read_netlist(spice), tmp_path, GENERATOR)
    _, differences = schematic.check(tmp_path / "opamp.sch", spice, tmp_path / "out")
    assert differences == []


def test_netlist_of_record_not_overwritten(tmp_path):
    sch, spice = views(tmp_path)
    with pytest.raises(schematic.SchematicError, match="over"):
        schematic.check(sch, spice, tmp_path)
    assert spice.read_text() == STANDIN.read_text()


def test_main_exit_codes(tmp_path, capsys):
    sch, spice = views(tmp_path)
    assert schematic.main([str(sch), str(spice), "--out", str(tmp_path / "out")]) == 0
    assert "schematic: PASS" in capsys.readouterr().out
    spice.write_text(planted(NFET_N1, NFET_N1.replace("w=8 ", "w=8.08 ")))
    assert schematic.main([str(sch), str(spice), "--out", str(tmp_path / "out")]) == 1
    assert "schematic: FAIL" in capsys.readouterr().out
    assert schematic.main([str(tmp_path / "none.sch"), str(spice), "--out", str(tmp_path / "out")]) == 1
    assert "schematic: FAIL" in capsys.readouterr().out


def test_missing_symbol_fails(tmp_path):
    sch, spice = views(tmp_path)
    (tmp_path / "bias.sym").unlink()
    with pytest.raises(schematic.SchematicError, match="bias"):
        schematic.check(sch, spice, tmp_path / "out")


def test_missing_netlist_fails(tmp_path):
    sch, spice = views(tmp_path)
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.netgen_compare(tmp_path / "none.spice", spice, "opamp", [], tmp_path / "out")


# Report reader

def test_report_match(standin_report):
    report = schematic.read_report(standin_report)
    assert report.ok
    assert report.differences == []
    assert sorted(report.matched) == sorted(CELLS)


def test_report_mismatch(tmp_path):
    compare(tmp_path, planted(NFET_N1, NFET_N1.replace("outp inp", "outp inn")))
    report = schematic.read_report((tmp_path / "out" / "report.txt").read_text())
    assert not report.ok
    assert report.final == "Top level cell failed pin matching."
    assert "input_stage" not in report.matched


# The final line says the circuits match; only the property lines tell
def test_report_property_errors(tmp_path):
    compare(tmp_path, planted(NFET_N1, NFET_N1.replace("w=8 ", "w=8.08 ")))
    report = schematic.read_report((tmp_path / "out" / "report.txt").read_text())
    assert report.final == "Circuits match uniquely."
    assert not report.ok
    assert any("W circuit1: 8 " in line and "circuit2: 8.08 " in line for line in report.differences)


def test_report_unequal_pin_row(standin_report):
    row = next(line for line in standin_report.splitlines() if line.startswith("inp ") and "|inp" in line)
    for left, right in (("inp", "inx"), ("inx", "inp")):
        text = standin_report.replace(row, row.replace("inp ", f"{left} ", 1).replace("|inp", f"|{right}"), 1)
        report = schematic.read_report(text)
        assert not report.ok
        assert any(f"{left} | {right}" in line for line in report.differences)


def test_report_garbled(standin_report):
    lines = standin_report.splitlines()
    index = lines.index("Cell pin lists are equivalent.")
    with pytest.raises(schematic.ReportError, match="does not know"):
        schematic.read_report("\n".join(lines[:index] + ["Cell pin lists are e#uiv%lent."] + lines[index + 1:]))


def test_report_truncated(standin_report):
    lines = standin_report.splitlines()
    with pytest.raises(schematic.ReportError, match="0 final results"):
        schematic.read_report("\n".join(lines[: len(lines) // 2]))


def test_report_twice(standin_report):
    with pytest.raises(schematic.ReportError, match="2 final results"):
        schematic.read_report(standin_report + standin_report)


@pytest.mark.parametrize("text", ["", "\n\n  \n"], ids=["empty", "blank"])
def test_report_empty(text):
    with pytest.raises(schematic.ReportError, match="empty"):
        schematic.read_report(text)


# Netlist reader

@pytest.mark.parametrize("old, new, message", [
    (NFET_N1, "R1 outp tailn 1k", "neither"),
    ("Xbias vdd vss nbias pbias bias", "Xbias vdd vss nbias pbias bias m=2", "no parameters"),
    (NFET_N1, NFET_N1.replace("nfet_01v8_lvt", "nfet_01v8"), "no kit device"),
    (NFET_N1, NFET_N1.replace("sky130_fd_pr__", "nokit_"), "not defined"),
    (NFET_N1, NFET_N1.replace(" nf=8", ""), "takes exactly"),
    (NFET_N1, NFET_N1 + " mult=2", "takes exactly"),
    (NFET_N1, NFET_N1.replace("nf=8", "nf=2.5"), "whole number"),
    (NFET_N1, NFET_N1.replace("w=8", "w=8u"), "positive number"),
    (NFET_N1, NFET_N1.replace("w=8", "w=-8"), "positive number"),
    (NFET_N1, NFET_N1.replace("outp inp ", "outp "), "3 nodes"),
    ("Xbias vdd vss nbias pbias bias", "Xbias vdd vss nbias bias", "3 nodes"),
    ("Xout vdd vss outn out output", "Xout vdd vss outn out output2", "not defined"),
    ("Xout vdd vss outn out output\n", "", "not used under opamp"),
    ("XN2 mid nbias vss vss", "XN1 mid nbias vss vss", "two instances"),
    (".subckt opamp", ".subckt amp", "no subcircuit opamp"),
    ("Xout vdd vss outn out output\n.ends", "Xout vdd vss outn out output", "no .ends"),
    ("Xin vdd vss inp", "Xin vdd vss in[0]", "plain name"),
    ("XN2 mid nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2", "XN2 vss bit out nbias trim_bit",
     "calls itself"),
    ("XN1 out bit mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2\n"
     "XN2 mid nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2\n", "", "holds no devices"),
], ids=["ideal_resistor", "m_on_subcircuit", "other_kit_device", "no_kit", "missing_nf", "extra_mult",
        "fractional_nf", "unit_suffix", "negative_w", "device_nodes", "call_nodes", "undefined_call",
        "unused_subcircuit", "repeated_instance", "no_top", "no_ends", "bus_name", "recursion", "empty_subcircuit"])
def test_netlist_refused(tmp_path, old, new, message):
    spice = tmp_path / "opamp.spice"
    spice.write_text(planted(old, new))
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.read_netlist(spice)


def test_netlist_missing(tmp_path):
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.read_netlist(tmp_path / "opamp.spice")


def test_netlist_standin():
    netlist = schematic.read_netlist(STANDIN)
    assert list(netlist.subcircuits) == CELLS
    assert netlist.subcircuits["opamp"].ports == ["vdd", "vss", "inp", "inn", "out"] + [f"trim{i}" for i in range(6)]
    assert netlist.models() == ["cap_mim_m3_1", "nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po_0p35",
                                "res_xhigh_po_0p69"]


# The op-amp of record, copied so that the committed files stay untouched

def opamp_copy(folder):
    for path in [OPAMP / "opamp.spice", *OPAMP.glob("*.sch"), *OPAMP.glob("*.sym")]:
        shutil.copy(path, folder)
    return folder / "opamp.sch", folder / "opamp.spice"


def test_opamp_views_up_to_date(tmp_path):
    netlist = schematic.read_netlist(OPAMP / "opamp.spice")
    written = schematic.write_views(netlist, tmp_path, GENERATOR)
    committed = sorted(path.name for path in [*OPAMP.glob("*.sch"), *OPAMP.glob("*.sym")])
    assert sorted(path.name for path in written) == committed
    for path in written:
        assert path.read_text() == (OPAMP / path.name).read_text(), f"{path.name} is stale, run make schematics"


def test_opamp_matches(tmp_path):
    sch, spice = opamp_copy(tmp_path)
    assert schematic.main([str(sch), str(spice), "--out", str(tmp_path / "out")]) == 0


def test_opamp_planted_width_fails(tmp_path):
    sch, spice = opamp_copy(tmp_path)
    text = spice.read_text()
    device = re.search(r"^X\S+ (\S+ ){4}sky130_fd_pr__[np]fet_01v8_lvt W=(\S+) ", text, flags=re.M)
    width = float(device.group(2))
    spice.write_text(text[:device.start(2)] + f"{width * 1.01:.6g}" + text[device.end(2):])
    assert schematic.main([str(sch), str(spice), "--out", str(tmp_path / "out")]) == 1
    report = (tmp_path / "out" / "report.txt").read_text()
    assert f"circuit2: {width * 1.01:.6g}" in report
