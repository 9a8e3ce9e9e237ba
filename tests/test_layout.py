"""Gate area, finger count and port labels of the built cells, worked out again from the GDS."""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from tilemint import tech
from tilemint.build import build

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATICS = sorted((ROOT / "design" / "primitives").glob("*.spice"))

# Dummy gates outside the unit instances: one at each end, and one between units in a pair
DUMMIES = {"pair": 5, "unit": 2}


def read_schematic(path):
    """(ports, {device: (W nm, L nm, nf)}) from a one-subcircuit SPICE file.

    Read without tilemint.netlist, so that a mistake in the reader cannot cancel
    the same mistake in the generators.
    """
    ports, devices = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0] in "xX":
            values = dict(word.lower().split("=") for word in words[6:])
            devices[words[0].lower()] = (round(float(values["w"]) * 1000), round(float(values["l"]) * 1000), int(values["nf"]))
    assert ports and devices, f"{path} holds no subcircuit with devices"
    return ports, devices


def gates(layout, cell):
    """poly AND diff of a cell and everything below it."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    return (poly & diff).merged()


def measure(path):
    """Gate region of each device's unit instances, and the gates outside them."""
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    (top,) = layout.top_cells()

    by_device = {}
    for instance in top.each_inst():
        if instance.property(tech.PROPERTY_ROLE) != "unit":
            continue
        assert not instance.is_regular_array()
        name = str(instance.property(tech.PROPERTY_DEVICE)).lower()
        placed = gates(layout, instance.cell).transformed(instance.trans)
        by_device[name] = by_device.get(name, db.Region()) + placed

    inside = db.Region()
    for region in by_device.values():
        inside += region
    outside = gates(layout, top) - inside
    return layout, top, {name: region.merged() for name, region in by_device.items()}, outside.merged()


def labels_on_metal(layout, top):
    """Texts of the top cell on met1 or met2 label layers that sit on metal of their level."""
    found = set()
    for label_layer, metal_layer in ((tech.MET1_LABEL, tech.MET1), (tech.MET2_LABEL, tech.MET2)):
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for shape in top.shapes(layout.layer(*label_layer)).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not metal.interacting(spot).is_empty():
                found.add(shape.text_string.lower())
    return found


def test_ten_schematics():
    assert len(SCHEMATICS) == 10


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_gates_match_schematic(schematic, tmp_path):
    ports, devices = read_schematic(schematic)
    path, _ = build(schematic, tmp_path)
    layout, top, by_device, outside = measure(path)

    assert top.name == schematic.stem
    assert set(by_device) == set(devices)
    for name, (width, length, fingers) in devices.items():
        region = by_device[name]
        assert region.area() == width * length, f"{name}: gate area"
        assert region.count() == fingers, f"{name}: gates in unit instances"
        for gate in region.each():
            assert gate.is_box() and gate.bbox().width() == length, f"{name}: gate {gate.bbox()}"

    assert outside.count() == DUMMIES[schematic.stem.split("_")[0]]

    missing = set(ports) - labels_on_metal(layout, top)
    assert not missing, f"ports without a label on met1 or met2: {sorted(missing)}"


def test_cell_kind_without_generator(tmp_path):
    schematic = tmp_path / "widget_nlvt.spice"
    shutil.copy(CASES / "lib_widget.spice", schematic)
    with pytest.raises(ValueError, match="no generator for cells named widget_"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


# W / nf = 2010 / 4 = 502.5 nm lies off the 5 nm grid, and must be refused rather than rounded.
def test_finger_width_off_grid(tmp_path):
    schematic = tmp_path / "unit_nlvt_w2p01_l0p5_nf4.spice"
    shutil.copy(CASES / "lib_unit_offgrid.spice", schematic)
    with pytest.raises(ValueError, match="finger width of 502.5 nm is off the 5 nm grid"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))
