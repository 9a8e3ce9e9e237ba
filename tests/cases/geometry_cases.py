"""Planted GDS cases for tilemint.check, drawn with klayout.db."""

import random
import sys
from pathlib import Path

import klayout.db as db

from tilemint import tech

# Every case is a function case(folder, ...) that writes one GDS into folder and
# returns its path (missing_file returns a path it does not create). Nothing here
# calls tilemint's generators, so the cases do not share a mistake with them; only
# the layer numbers come from tilemint.tech.
#
# The geometry, in nm, with a database unit of 1 nm:
#
# - UNIT, the unit cell: diff (0, 0)-(1000, 600), crossed by two poly stripes
#   (200, -130)-(350, 730) and (600, -130)-(750, 730). Its gates (poly AND diff) are
#   (200, 0)-(350, 600) and (600, 0)-(750, 600), 90 000 nm2 each, so a unit has
#   180 000 nm2 of gate with its centroid at (475, 300). The stripes sit off the
#   middle of the diff (which is at x = 500) on purpose, so that a mirrored unit
#   has another centroid.
# - WIDE, a unit with one wider stripe (200, -130)-(400, 730): gate (200, 0)-(400, 600),
#   120 000 nm2, centroid (300, 300). Its gate area and stripe width differ from
#   UNIT's, so the area-weighted centroid of a device made of both differs from the
#   plain mean of its unit centroids and from the plain mean of its gate centroids.
# - CENTRED, a unit with its stripes at (200, -130)-(350, 730) and (650, -130)-(800, 730),
#   so that its gate centroid (500, 300) is the middle of its diff. The check takes an
#   array's centre from the box around its units' diff, so rows of UNIT sit 25 nm left
#   of their centre while rows of CENTRED sit on it. The cases that should pass are
#   drawn with CENTRED. A CENTRED unit with its gates moved by (dx, dy) within the
#   same diff moves its centroid and leaves the array's centre where it was.
# - A row places units at x = i * PITCH (PITCH = 1200), y = 0, each an instance
#   carrying the GDS properties tilemint.match writes: device (1), group (2),
#   ring (3) and role (4) "unit".
# - A ring is a cell drawn in its parent's coordinates as a closed frame of width
#   RING_WIDTH around a hole, on tap, li1 and met1, each side one rectangle as in
#   tilemint.ring, and placed with ring (3) = its name and role (4) = "ring". The
#   hole of a row is the row's bounding box grown by RING_MARGIN.
#
# Run as a script to write every case into a folder for a look in KLayout:
# python3 tests/cases/geometry_cases.py OUT_FOLDER

DBU = 0.001  # um, so one database unit is 1 nm

UNIT_DIFF = (0, 0, 1000, 600)
UNIT_STRIPES = ((200, -130, 350, 730), (600, -130, 750, 730))
WIDE_STRIPES = ((200, -130, 400, 730),)
CENTRED_STRIPES = ((200, -130, 350, 730), (650, -130, 800, 730))
PITCH = 1200
RING_WIDTH = 300
RING_MARGIN = 400
RING_GAP = 200  # length of the cut in a ring side
RING_LAYERS = {"tap": tech.TAP, "li1": tech.LI, "met1": tech.MET1}

ROLE_UNIT, ROLE_RING = "unit", "ring"


# Drawing helpers


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def _rect(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def unit_cell(layout, name="UNIT", stripes=UNIT_STRIPES):
    """A diff rectangle crossed by poly stripes."""
    cell = layout.create_cell(name)
    _rect(layout, cell, tech.DIFF, *UNIT_DIFF)
    for stripe in stripes:
        _rect(layout, cell, tech.POLY, *stripe)
    return cell


def wide_cell(layout):
    return unit_cell(layout, "WIDE", WIDE_STRIPES)


def centred_cell(layout, name="CENTRED", dx=0, dy=0):
    """A CENTRED unit with its gates moved by (dx, dy) nm within the diff, which stays put.

    The stripes move by dx. For dy we shorten the stripes so that the gate ends 2 |dy|
    inside the diff at one edge, which moves its centroid by dy without moving the diff.
    """
    bottom = 2 * dy if dy > 0 else CENTRED_STRIPES[0][1]
    top = UNIT_DIFF[3] + 2 * dy if dy < 0 else CENTRED_STRIPES[0][3]
    stripes = [(x1 + dx, bottom, x2 + dx, top) for x1, _, x2, _ in CENTRED_STRIPES]
    return unit_cell(layout, name, stripes)


def unit_properties(device, group, ring, role=ROLE_UNIT):
    """The properties of a unit instance; a value of None leaves that property out."""
    return {tech.PROPERTY_DEVICE: device, tech.PROPERTY_GROUP: group, tech.PROPERTY_RING: ring, tech.PROPERTY_ROLE: role}


def place(parent, cell, trans, properties, array=None):
    """An instance of cell, or an array of it when array = (step x, step y, count), with its properties."""
    if array is None:
        element = db.CellInstArray(cell.cell_index(), trans)
    else:
        step_x, step_y, count = array
        element = db.CellInstArray(cell.cell_index(), trans, db.Vector(step_x, step_y), db.Vector(0, 0), count, 1)
    instance = parent.insert(element)
    for key, value in properties.items():
        if value is not None:
            instance.set_property(key, value)
    return instance


def ring_cell(layout, name, hole, gap_layer=None, corner_layer=None):
    """A closed frame around hole on tap, li1 and met1.

    gap_layer ("tap", "li1" or "met1") has its right side cut by RING_GAP.
    corner_layer has its top left corner square left out, so that its top and left
    sides touch only at the hole's corner point: a loop closed at a point only.
    """
    cell = layout.create_cell(name)
    outer = hole.enlarged(RING_WIDTH, RING_WIDTH)
    middle = (hole.bottom + hole.top) // 2
    for label, layer in RING_LAYERS.items():
        top_left = hole.left if label == corner_layer else outer.left
        sides = [
            (outer.left, outer.bottom, outer.right, hole.bottom),  # bottom, with corners
            (top_left, hole.top, outer.right, outer.top),  # top, with corners
            (outer.left, hole.bottom, hole.left, hole.top),  # left
        ]
        for side in sides:
            _rect(layout, cell, layer, *side)
        if label == gap_layer:
            _rect(layout, cell, layer, hole.right, hole.bottom, outer.right, middle - RING_GAP // 2)
            _rect(layout, cell, layer, hole.right, middle + RING_GAP // 2, outer.right, hole.top)
        else:
            _rect(layout, cell, layer, hole.right, hole.bottom, outer.right, hole.top)
    return cell


def place_ring(layout, parent, name, hole, gap_layer=None, corner_layer=None):
    cell = ring_cell(layout, name, hole, gap_layer, corner_layer)
    place(parent, cell, db.Trans(), {tech.PROPERTY_RING: name, tech.PROPERTY_ROLE: ROLE_RING})
    return cell


def row_hole(units, y=0, slack=0):
    """The ring hole around a row of units placed at x = i * PITCH, y: the row's box grown by RING_MARGIN (+ slack)."""
    row = db.Box(0, y + UNIT_STRIPES[0][1], (units - 1) * PITCH + UNIT_DIFF[2], y + UNIT_STRIPES[0][3])
    return row.enlarged(RING_MARGIN + slack, RING_MARGIN + slack)


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def _abba_row(layout, parent, unit, devices, group, ring, y=0, offset_b=(0, 0), order="ABBA"):
    """Places units in order, A and B meaning devices[0] and devices[1]; B units moved by offset_b."""
    for index, letter in enumerate(order):
        device = devices["AB".index(letter)]
        dx, dy = offset_b if letter == "B" else (0, 0)
        place(parent, unit, db.Trans(index * PITCH + dx, y + dy), unit_properties(device, group, ring))


# Case 1: centroid offset of one device


def abba_offset(folder, offset_nm, axis="x"):
    """ABBA pair of CENTRED units, group "pair" of XA and XB in ring "pair_ring", with both B units moved by offset_nm along axis.

    The B centroid moves by offset_nm, so the centroid error is offset_nm. Along x the B
    units are inside the row, so the array's centre stays put and B lies offset_nm off it.
    Along y the centre follows by half, so each device lies offset_nm / 2 off it.
    """
    layout = new_layout()
    top = layout.create_cell("abba_offset")
    unit = centred_cell(layout)
    offset = (offset_nm, 0) if axis == "x" else (0, offset_nm)
    _abba_row(layout, top, unit, ("XA", "XB"), "pair", "pair_ring", offset_b=offset)
    place_ring(layout, top, "pair_ring", row_hole(4))
    return write(layout, folder, "abba_offset")


# Case 2: two groups in one cell


TWO_GROUP_NAMES = ("first", "second")


def two_groups(folder, first_offset_nm, second_offset_nm):
    """Groups "first" (XA1, XB1, row at y = 0) and "second" (XA2, XB2, row at y = 3000), each ABBA of CENTRED units
    in its own ring, with B moved along x by first_offset_nm and second_offset_nm respectively."""
    layout = new_layout()
    top = layout.create_cell("two_groups")
    unit = centred_cell(layout)
    for number, (name, offset, y) in enumerate(zip(TWO_GROUP_NAMES, (first_offset_nm, second_offset_nm), (0, 3000)), 1):
        ring = f"{name}_ring"
        _abba_row(layout, top, unit, (f"XA{number}", f"XB{number}"), name, ring, y=y, offset_b=(offset, 0))
        place_ring(layout, top, ring, row_hole(4, y))
    return write(layout, folder, "two_groups")


# Case 3: ring closure and enclosure


def _single_unit_in_ring(folder, name, gap_layer=None, corner_layer=None, unit_at=(0, 0)):
    """One unit device XU (no group) naming ring "unit_ring", placed at unit_at, the ring around x = 0."""
    layout = new_layout()
    top = layout.create_cell(name)
    unit = unit_cell(layout)
    place(top, unit, db.Trans(*unit_at), unit_properties("XU", None, "unit_ring"))
    place_ring(layout, top, "unit_ring", row_hole(1), gap_layer, corner_layer)
    return write(layout, folder, name)


def ring_closed(folder):
    return _single_unit_in_ring(folder, "ring_closed")


def ring_gap(folder, layer):
    """The ring's right side is cut by RING_GAP on layer ("tap", "li1" or "met1") only."""
    return _single_unit_in_ring(folder, f"ring_gap_{layer}", gap_layer=layer)


def ring_corner(folder, layer):
    """The ring on layer ("tap", "li1" or "met1") is closed only where two sides touch at a corner point."""
    return _single_unit_in_ring(folder, f"ring_corner_{layer}", corner_layer=layer)


# The hole of row_hole(1) spans x -400..1400 and the frame x -700..1700.
OUTSIDE_AT = {
    "beyond": (2500, 0),  # wholly to the right of the ring
    "across": (1000, 0),  # straddling the right side of the frame
}


def unit_outside_ring(folder, where="beyond"):
    return _single_unit_in_ring(folder, f"unit_outside_{where}", unit_at=OUTSIDE_AT[where])


# Case 4: a ring named but not placed


def missing_ring(folder):
    """A balanced ABBA pair of CENTRED units whose units name ring "ghost_ring", which is not placed."""
    layout = new_layout()
    top = layout.create_cell("missing_ring")
    _abba_row(layout, top, centred_cell(layout), ("XA", "XB"), "pair", "ghost_ring")
    return write(layout, folder, "missing_ring")


# Case 5: inputs that cannot be checked


def missing_file(folder):
    """A path in folder with no file behind it."""
    return Path(folder) / "no_such_cell.gds"


def garbled_random(folder):
    path = Path(folder) / "garbled_random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def garbled_text(folder):
    path = Path(folder) / "garbled_text.gds"
    path.write_text("This is not a GDS file.\nIt only carries the name of one.\n")
    return path


def truncated_gds(folder):
    """A valid ABBA GDS cut to half its length."""
    source = abba_offset(folder, 0)
    data = source.read_bytes()
    source.unlink()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def unit_without_device(folder):
    """A balanced ABBA pair in its ring whose last unit has role "unit" and group "pair" but no device property."""
    layout = new_layout()
    top = layout.create_cell("unit_without_device")
    unit = unit_cell(layout)
    for index, device in enumerate(("XA", "XB", "XB", None)):
        place(top, unit, db.Trans(index * PITCH, 0), unit_properties(device, "pair", "pair_ring"))
    place_ring(layout, top, "pair_ring", row_hole(4))
    return write(layout, folder, "unit_without_device")


# Case 6: rows for the hand calculation


def hand_row(folder, order="ABBA", mirror_b=False, array=False, nest=None):
    """Four units in order ("ABBA", "AABB", ...) at x = i * PITCH, group "pair" of XA and XB in ring "pair_ring".

    mirror_b: B units mirrored about the y axis, each placed so that it covers the same box
              (x -> i * PITCH + 1000 - x), which moves its gates to 650..800 and 250..400.
    array:    each device placed as one array instance (its units must be evenly spaced).
    nest:     (dx, dy): the row and its ring drawn in a cell "row" without role, placed in the top cell at (dx, dy).
    """
    layout = new_layout()
    top = layout.create_cell("hand_row")
    parent = top if nest is None else layout.create_cell("row")
    unit = unit_cell(layout)

    def trans(letter, x):
        if letter == "B" and mirror_b:
            return db.Trans(db.Trans.M90, x + UNIT_DIFF[2], 0)
        return db.Trans(x, 0)

    for letter, device in (("A", "XA"), ("B", "XB")):
        xs = [index * PITCH for index, found in enumerate(order) if found == letter]
        properties = unit_properties(device, "pair", "pair_ring")
        if array and len(xs) > 1:
            steps = {second - first for first, second in zip(xs, xs[1:])}
            if len(steps) != 1:
                raise ValueError(f"{device} units at {xs} are not evenly spaced, so they cannot be one array")
            place(parent, unit, trans(letter, xs[0]), properties, array=(steps.pop(), 0, len(xs)))
        else:
            for x in xs:
                place(parent, unit, trans(letter, x), properties)
    place_ring(layout, parent, "pair_ring", row_hole(len(order)))
    if nest is not None:
        top.insert(db.CellInstArray(parent.cell_index(), db.Trans(*nest)))
    return write(layout, folder, "hand_row")


def weighted(folder):
    """Device XA: a UNIT at x = 0 and a WIDE at x = PITCH; device XB: a UNIT at x = 2 * PITCH; group "pair", ring "pair_ring".

    The area-weighted centroid of XA differs from the plain mean of its two unit centroids.
    """
    layout = new_layout()
    top = layout.create_cell("weighted")
    unit, wide = unit_cell(layout), wide_cell(layout)
    for cell, x, device in ((unit, 0, "XA"), (wide, PITCH, "XA"), (unit, 2 * PITCH, "XB")):
        place(top, cell, db.Trans(x, 0), unit_properties(device, "pair", "pair_ring"))
    place_ring(layout, top, "pair_ring", row_hole(3))
    return write(layout, folder, "weighted")


# Case 7: centroids against the array's centre


def letter_row(folder, order):
    """CENTRED units in order (letters A and B) at x = i * PITCH, group "mirror" of XA and XB in ring "mirror_ring"."""
    layout = new_layout()
    top = layout.create_cell("letter_row")
    _abba_row(layout, top, centred_cell(layout), ("XA", "XB"), "mirror", "mirror_ring", order=order)
    place_ring(layout, top, "mirror_ring", row_hole(len(order)))
    return write(layout, folder, "letter_row")


def gates_moved(folder, shift_a_nm, shift_b_nm, axis="x"):
    """An ABBA pair, group "pair" in ring "pair_ring", whose A and B units have their gates moved
    by shift_a_nm and shift_b_nm along axis within an unmoved diff.

    The array's centre stays at (2300, 300), so each device lies its shift off it, and
    the two centroids lie |shift_a_nm - shift_b_nm| apart.
    """
    layout = new_layout()
    top = layout.create_cell("gates_moved")
    cells = {}
    for letter, shift in (("A", shift_a_nm), ("B", shift_b_nm)):
        dx, dy = (shift, 0) if axis == "x" else (0, shift)
        cells[letter] = centred_cell(layout, f"{letter}_UNIT", dx, dy)
    for index, letter in enumerate("ABBA"):
        place(top, cells[letter], db.Trans(index * PITCH, 0), unit_properties(f"X{letter}", "pair", "pair_ring"))
    place_ring(layout, top, "pair_ring", row_hole(4))
    return write(layout, folder, "gates_moved")


QUAD_AXIS = 1100  # y of the line that the second row of a quad mirrors the first about


def quad(folder, moved_nm=0):
    """CENTRED units ABBA at y = 0 over BAAB mirrored about y = QUAD_AXIS, group "quad" of XA and XB in ring "quad_ring".

    The second row is placed with a mirror about the x axis (Trans.M0) moved up by
    2 * QUAD_AXIS, so its diff spans y = 1600..2200. The first A unit is moved by
    moved_nm along x.
    """
    layout = new_layout()
    top = layout.create_cell("quad")
    unit = centred_cell(layout)
    rows = (("ABBA", lambda x: db.Trans(x, 0)), ("BAAB", lambda x: db.Trans(db.Trans.M0, x, 2 * QUAD_AXIS)))
    for number, (order, trans) in enumerate(rows):
        for index, letter in enumerate(order):
            x = index * PITCH + (moved_nm if (number, index) == (0, 0) else 0)
            place(top, unit, trans(x), unit_properties(f"X{letter}", "quad", "quad_ring"))
    units = db.Box(0, CENTRED_STRIPES[0][1], 3 * PITCH + UNIT_DIFF[2], 2 * QUAD_AXIS - CENTRED_STRIPES[0][1])
    place_ring(layout, top, "quad_ring", units.enlarged(RING_MARGIN, RING_MARGIN))
    return write(layout, folder, "quad")


NO_DIFF_KINDS = ("empty", "poly")


def unit_without_diff(folder, kind="empty"):
    """A balanced ABBA pair of CENTRED units, group "pair" in ring "pair_ring", whose last A unit
    is an empty cell ("empty") or a cell with the poly stripes only ("poly")."""
    layout = new_layout()
    top = layout.create_cell("unit_without_diff")
    unit = centred_cell(layout)
    bare = layout.create_cell("BARE")
    if kind == "poly":
        for stripe in CENTRED_STRIPES:
            _rect(layout, bare, tech.POLY, *stripe)
    for index, letter in enumerate("ABBA"):
        cell = bare if index == 3 else unit
        place(top, cell, db.Trans(index * PITCH, 0), unit_properties(f"X{letter}", "pair", "pair_ring"))
    place_ring(layout, top, "pair_ring", row_hole(4))
    return write(layout, folder, "unit_without_diff")


def all_cases(folder):
    """Writes every case with its default or first arguments; returns the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, build in (
        ("abba_offset_6nm", lambda f: abba_offset(f, 6)),
        ("abba_offset_4nm", lambda f: abba_offset(f, 4)),
        ("two_groups_3_8", lambda f: two_groups(f, 3, 8)),
        ("ring_closed", ring_closed),
        ("ring_gap_met1", lambda f: ring_gap(f, "met1")),
        ("ring_corner_met1", lambda f: ring_corner(f, "met1")),
        ("unit_outside_beyond", unit_outside_ring),
        ("missing_ring", missing_ring),
        ("unit_without_device", unit_without_device),
        ("hand_row_abba", hand_row),
        ("hand_row_aabb", lambda f: hand_row(f, "AABB")),
        ("weighted", weighted),
        ("letter_row_2_32", lambda f: letter_row(f, "B" * 16 + "AA" + "B" * 16)),
        ("letter_row_off_centre", lambda f: letter_row(f, "BABBB")),
        ("gates_moved_5_5", lambda f: gates_moved(f, 5, 5)),
        ("quad", quad),
        ("quad_moved_100nm", lambda f: quad(f, 100)),
        ("unit_without_diff", unit_without_diff),
    ):
        sub = folder / name
        sub.mkdir(exist_ok=True)
        written.append(build(sub))
    return written


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/cases/geometry_cases.py OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    for path in all_cases(sys.argv[1]):
        print(path)
