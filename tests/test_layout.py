"""Gate area, finger count and port labels of the built cells, worked out again from the GDS."""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from tilemint import tech
from tilemint.build import build
from tilemint.check import check_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATICS = sorted((ROOT / "design" / "primitives").glob("*.spice"))

# Rows of each matched kind: a quad has two, a mirror of more than 16 units two, the rest one
ROWS = {"pair": 1, "quad": 2, "row": 1, "unit": 1}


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


def mirror_sides(schematic, devices):
    """A mirror's devices summed by drain net, which names its units in the layout."""
    drains = {}
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            drains[words[0].lower()] = words[1].lower()
    sides = {}
    for name, (width, length, fingers) in devices.items():
        total = sides.get(drains[name], (0, length, 0))
        sides[drains[name]] = (total[0] + width, length, total[2] + fingers)
    return sides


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


def test_twenty_six_schematics():
    assert len(SCHEMATICS) == 26


def dummies(kind, units):
    """Dummy gates outside the unit instances: one at each end of a row and one between
    every two units of a matched row."""
    rows = ROWS.get(kind, 2 if units > 16 else 1)
    return 2 if kind == "unit" else units + rows


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_gates_match_schematic(schematic, tmp_path):
    ports, devices = read_schematic(schematic)
    path, _ = build(schematic, tmp_path)
    layout, top, by_device, outside = measure(path)

    assert top.name == schematic.stem
    if schematic.stem.startswith("mirror_"):
        devices = mirror_sides(schematic, devices)
    assert set(by_device) == set(devices)
    for name, (width, length, fingers) in devices.items():
        region = by_device[name]
        assert region.area() == width * length, f"{name}: gate area"
        assert region.count() == fingers, f"{name}: gates in unit instances"
        for gate in region.each():
            assert gate.is_box() and gate.bbox().width() == length, f"{name}: gate {gate.bbox()}"

    units = sum(1 for instance in top.each_inst() if instance.property(tech.PROPERTY_ROLE) == "unit")
    assert outside.count() == dummies(schematic.stem.split("_")[0], units)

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


# Layers that the device kind adds to the common row, by the cell's kind prefix
KIND_LAYERS = {
    "nlvt": {"lvtn.drawing"},
    "plvt": {"lvtn.drawing", "nwell.drawing"},
    "n18": set(),
    "p18": {"nwell.drawing"},
    "n33nvt": {"lvtn.drawing", "hvi.drawing", "hvntm.drawing", "areaid.lvNative"},
}
OPTIONAL_LAYERS = set().union(*KIND_LAYERS.values())


def layer_region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.read_layer_map()[name]))).merged()


@pytest.mark.parametrize("kind", sorted(KIND_LAYERS))
def test_kind_layers(kind, tmp_path):
    schematics = [path for path in SCHEMATICS if path.stem.startswith(f"unit_{kind}_")]
    assert len(schematics) >= 2, f"fewer than two unit sizes of {kind}"
    for schematic in schematics:
        path, _ = build(schematic, tmp_path)
        layout, top, by_device, _ = measure(path)
        drawn = {name for name in OPTIONAL_LAYERS if not layer_region(layout, top, name).is_empty()}
        assert drawn == KIND_LAYERS[kind], f"{schematic.stem}: {sorted(drawn)}"

        # every gate, dummies included, lies under the kind's threshold and native layers
        all_gates = gates(layout, top)
        for name in KIND_LAYERS[kind] & {"lvtn.drawing", "areaid.lvNative"}:
            assert (all_gates - layer_region(layout, top, name)).is_empty(), f"{schematic.stem}: gate outside {name}"


def test_thick_oxide_enclosures(tmp_path):
    schematic = ROOT / "design" / "primitives" / "unit_n33nvt_w1p4_l0p5_nf2.spice"
    path, _ = build(schematic, tmp_path)
    layout, top, _, _ = measure(path)
    diff = layer_region(layout, top, "diff.drawing")
    tap = layer_region(layout, top, "tap.drawing")
    oxide = layer_region(layout, top, "hvi.drawing")
    implant = layer_region(layout, top, "hvntm.drawing")

    # hvi over diffusion and ring by diff/tap.22, hvntm over the diffusion by hvntm.3
    assert ((diff + tap).sized(tech.RULE["diff/tap.22"]) - oxide).is_empty()
    assert (diff.sized(tech.RULE["hvntm.3"]) - implant).is_empty()
    assert implant.separation_check(tap, tech.RULE["hvntm.6a"]).is_empty()
    assert (implant & tap).is_empty()
    assert oxide.width_check(tech.RULE["hvi.1"]).is_empty()
    assert implant.width_check(tech.RULE["hvntm.1"]).is_empty()


def write_unit(folder, name, model, width, length, fingers):
    schematic = folder / f"{name}.spice"
    schematic.write_text(f".subckt {name} d g s b\nXM1 d g s b {model} W={width} L={length} nf={fingers}\n.ends\n")
    return schematic


def test_model_the_kit_lacks(tmp_path):
    schematic = write_unit(tmp_path, "unit_nokit_w1_l0p5_nf2", "sky130_fd_pr__nfet_nokit", 1, 0.5, 2)
    with pytest.raises(RuntimeError, match="the kit has no model sky130_fd_pr__nfet_nokit"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def test_kit_model_that_is_not_drawn(tmp_path):
    schematic = write_unit(tmp_path, "unit_n5nvt_w1_l1_nf2", "sky130_fd_pr__nfet_05v0_nvt", 1, 1, 2)
    with pytest.raises(RuntimeError, match="nfet_05v0_nvt is a kit model that tilemint does not draw"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("model, length", [("nfet_03v3_nvt", 0.45), ("pfet_01v8_lvt", 0.3), ("nfet_01v8", 0.14)])
def test_length_below_the_model(tmp_path, model, length):
    schematic = write_unit(tmp_path, "unit_short_w1_l0p1_nf2", f"sky130_fd_pr__{model}", 1, length, 2)
    with pytest.raises(ValueError, match=f"{model} needs L of"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def write_pair(folder, name, model, width, length, fingers):
    schematic = folder / f"{name}.spice"
    schematic.write_text(f".subckt {name} da db ga gb s b\n"
                         f"XA da ga s b {model} W={width} L={length} nf={fingers}\n"
                         f"XB db gb s b {model} W={width} L={length} nf={fingers}\n.ends\n")
    return schematic


def test_pair_takes_the_layers_of_its_kind(tmp_path):
    """A pair of standard nfet_01v8 is the lvt pair without lvtn."""
    path, _ = build(write_pair(tmp_path, "pair_n18_w4_l0p5_nf4", "sky130_fd_pr__nfet_01v8", 4, 0.5, 4), tmp_path)
    layout, top, _, _ = measure(path)
    assert {name for name in OPTIONAL_LAYERS if not layer_region(layout, top, name).is_empty()} == KIND_LAYERS["n18"]


def test_pair_below_its_model_is_refused(tmp_path):
    schematic = write_pair(tmp_path, "pair_plvt_w4_l0p3_nf4", "sky130_fd_pr__pfet_01v8_lvt", 4, 0.3, 4)
    with pytest.raises(ValueError, match="pfet_01v8_lvt needs L of"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def write_mirror(folder, name, model, unit_width, length, reference, output, diode=True):
    schematic = folder / f"{name}.spice"
    gate = "dref" if diode else "g"
    schematic.write_text(f".subckt {name} dref dout s b\n"
                         f"XA dref {gate} s b {model} W={unit_width * reference:g} L={length} nf={2 * reference}\n"
                         f"XB dout {gate} s b {model} W={unit_width * output:g} L={length} nf={2 * output}\n.ends\n")
    return schematic


@pytest.mark.parametrize("reference, output", [(3, 5), (5, 3), (1, 3), (3, 15)])
def test_mirror_counts_that_cannot_share_a_centroid(tmp_path, reference, output):
    schematic = write_mirror(tmp_path, f"mirror_nlvt_w2_l1_{reference}to{output}", "sky130_fd_pr__nfet_01v8_lvt",
                             2, 1, reference, output)
    with pytest.raises(ValueError, match=f"counts {reference}:{output} cannot share a centroid"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def test_mirror_without_a_diode_is_refused(tmp_path):
    schematic = write_mirror(tmp_path, "mirror_nlvt_w2_l1_1to4", "sky130_fd_pr__nfet_01v8_lvt", 2, 1, 1, 4, diode=False)
    with pytest.raises(ValueError, match="a mirror holds a diode reference, drain on its gate"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("prefix, writer", [("mirror", "mirror"), ("quad", "pair")])
def test_matched_cell_of_a_model_the_kit_lacks(tmp_path, prefix, writer):
    model = "sky130_fd_pr__nfet_nokit"
    if writer == "mirror":
        schematic = write_mirror(tmp_path, f"{prefix}_nokit_w2_l1_1to4", model, 2, 1, 1, 4)
    else:
        schematic = write_pair(tmp_path, f"{prefix}_nokit_w4_l0p5_nf8", model, 4, 0.5, 8)
    with pytest.raises(RuntimeError, match="the kit has no model sky130_fd_pr__nfet_nokit"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def test_quad_needs_four_even_units(tmp_path):
    schematic = write_pair(tmp_path, "quad_nlvt_w4_l0p5_nf4", "sky130_fd_pr__nfet_01v8_lvt", 4, 0.5, 4)
    with pytest.raises(ValueError, match="a quad needs a multiple of 8 fingers"):
        build(schematic, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("reference, output, rows", [(2, 32, 2), (32, 2, 2), (1, 4, 1), (4, 1, 1), (2, 3, 1)])
def test_mirror_unequal_counts_in_both_orders(tmp_path, reference, output, rows):
    """Unit counts and rows as drawn, and the geometric check on the drawn cell."""
    schematic = write_mirror(tmp_path, f"mirror_nlvt_w2_l1_{reference}to{output}", "sky130_fd_pr__nfet_01v8_lvt",
                             2, 1, reference, output)
    path, _ = build(schematic, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    counts, heights = {}, set()
    for instance in top.each_inst():
        if instance.property(tech.PROPERTY_ROLE) == "unit":
            name = str(instance.property(tech.PROPERTY_DEVICE))
            counts[name] = counts.get(name, 0) + 1
            heights.add(instance.trans.disp.y)
    assert counts == {"dref": reference, "dout": output}
    assert len(heights) == rows
    result = check_gds(path)
    assert result.passed, result.problems
    assert result.worst_centre_offset_nm < tech.GRID
