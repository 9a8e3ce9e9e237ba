"""Matched devices: ABBA pairs, ABBA/BAAB quads, ratioed mirrors and interdigitated rows."""

import dataclasses

import klayout.db as db

from tilemint import device, ring, tech
from tilemint.tech import RULE, Canvas

ABBA = [0, 1, 1, 0]
BAAB = [1, 0, 0, 1]

UNIT_FINGERS = 2  # of mirrors and interdigitated rows: one drain between two sources
LONGEST_ROW = 16  # units; a longer mirror is folded into two rows

JOIN_WIDTH = 400  # met3 vertical
JOIN_PITCH = 800
JOIN_CLEARANCE = 600  # from the rows to the first vertical


def pair(layout, circuit):
    """An ABBA pair from its schematic: two equal devices sharing source and body, in one ring."""
    first, second = _equal_devices(circuit, 2, "pair")
    if first.fingers % 4:
        raise ValueError(f"{circuit.name}: ABBA needs a multiple of 4 fingers, as two even units a device")
    return _array(layout, circuit, [first, second], first.fingers // 2, [ABBA], "pair")


def quad(layout, circuit):
    """A common-centroid quad: two equal devices, each as four units, ABBA over BAAB."""
    first, second = _equal_devices(circuit, 2, "quad")
    if first.fingers % 8:
        raise ValueError(f"{circuit.name}: a quad needs a multiple of 8 fingers, as four even units a device")
    return _array(layout, circuit, [first, second], first.fingers // 4, [ABBA, BAAB], "quad")


def mirror(layout, circuit):
    """A ratioed mirror: a diode reference and one output, M:N units of two fingers on one centroid.

    Each side may be one instance or several in the schematic. The units carry their
    side's drain net as their device name.
    """
    sides = mirror_sides(circuit)
    counts = [sum(_units(circuit, member, UNIT_FINGERS) for member in members) for _, members in sides]
    if sum(counts) > LONGEST_ROW and not any(count % 2 for count in counts):
        halves = [count // 2 for count in counts]
        upper = centred_order(halves) if sum(count % 2 for count in halves) <= 1 else spread_order(halves)
        rows = [upper, upper[::-1]]
    else:
        rows = [centred_order(counts, circuit.name)]
    members = [dataclasses.replace(members[0], name=net) for net, members in sides]
    return _array(layout, circuit, members, UNIT_FINGERS, rows, "mirror")


def mirror_sides(circuit):
    """((reference net, its devices), (output net, its devices)) of a mirror's schematic,
    told apart by drain net: the reference's devices are diodes, and every device shares
    gate, source, body, model, finger width and L."""
    _check_common(circuit, circuit.devices, "mirror", gates=True)
    sides = {}
    for member in circuit.devices:
        sides.setdefault(member.nets["D"], []).append(member)
    references = [net for net, members in sides.items() if net == members[0].nets["G"]]
    if len(references) != 1 or len(sides) != 2:
        raise ValueError(f"{circuit.name}: a mirror holds a diode reference, drain on its gate, and one output, "
                         f"not {len(references)} diode and {len(sides) - len(references)} other drain nets")
    first = circuit.devices[0]
    for member in circuit.devices:
        if (member.width / member.fingers, member.length) != (first.width / first.fingers, first.length):
            raise ValueError(f"{circuit.name}: every device of a mirror must have one finger width and L")
    (reference,) = references
    (output,) = [net for net in sides if net != reference]
    return (reference, sides[reference]), (output, sides[output])


def interdigitated(layout, circuit):
    """Two or more equal devices with common source, and common gate where the schematic
    has one, interdigitated in one row of two-finger units, mirror-symmetric about its centre."""
    members = _equal_devices(circuit, None, "interdigitated row")
    if len(members) < 2:
        raise ValueError(f"{circuit.name}: an interdigitated row holds two or more devices, not {len(members)}")
    counts = [_units(circuit, member, UNIT_FINGERS) for member in members]
    return _array(layout, circuit, members, UNIT_FINGERS, [centred_order(counts, circuit.name)], "row")


# Orders


def centred_order(counts, name="the row"):
    """Owners of a row that is its own mirror image, so every device's centroid is the
    row's centre. At most one device may have an odd count, and it takes the middle."""
    odd = [owner for owner, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        shown = ":".join(str(count) for count in counts)
        raise ValueError(f"{name}: counts {shown} cannot share a centroid, because more than one is odd; "
                         "two rows mirrored about the centre line need even counts as well")
    half = spread_order([count // 2 for count in counts])
    return half + odd + half[::-1]


def spread_order(counts):
    """Owners spread along a row in proportion to their counts, fewest first on ties."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for slot in range(total):
        deficits = [(count * (slot + 1) / total - placed[owner], -count, -owner)
                    for owner, count in enumerate(counts) if placed[owner] < count]
        _, _, owner = max(deficits)
        owner = -owner
        placed[owner] += 1
        order.append(owner)
    return order


# Drawing


def _array(layout, circuit, members, unit_fingers, rows, kind):
    """Draws the units of members in rows of owners, the second row mirrored below the
    first, joins each net's straps, and encloses the whole in one ring."""
    first = members[0]
    finger, length = device.finger_and_length(circuit, first)
    cell = layout.create_cell(circuit.name)
    nets = {"s": first.nets["S"]}
    for index, member in enumerate(members):
        nets[("d", index)] = member.nets["D"]
        nets[("g", index)] = member.nets["G"]

    group, ring_name = f"{circuit.name}_{kind}", f"{circuit.name}_ring"
    if len(rows) > 2:
        raise ValueError(f"{circuit.name}: tilemint draws one or two rows, not {len(rows)}")
    units, straps, placements, inner = {}, [], [], None
    for number, owners in enumerate(rows):
        row = device.Row(finger, length, [unit_fingers] * len(owners), owners, devices=len(members))
        trans = db.Trans() if number == 0 else db.Trans(db.Trans.M0, 0, 2 * _axis(inner))
        properties = [{tech.PROPERTY_DEVICE: members[owner].name, tech.PROPERTY_GROUP: group,
                       tech.PROPERTY_RING: ring_name, tech.PROPERTY_ROLE: "unit"} for owner in owners]
        drawn = device.draw_row(layout, cell, row, nets, properties, trans, units, straps)
        inner = drawn if inner is None else inner + drawn
        placements.append(trans)

    joined = _join(Canvas(layout, cell), straps, inner)
    inner = inner + joined
    hole = inner.enlarged(device.RING_MARGIN, device.RING_MARGIN)
    ring_cell = ring.ring_cell(layout, ring_name, hole, first.polarity)
    device.enclose(layout, cell, row, inner, first.polarity, ring_cell, ring_name, first.model, placements)
    ring.label_body(layout, cell, hole, first.nets["B"])
    return cell


def _axis(upper):
    """The centre line below the first row. Its lowest straps face the second row's
    across a space that leaves m2.2 between the via2 landings on them."""
    space = 2 * (tech.VIA2_LANDING - device.MET2_STRAP // 2) + RULE["m2.2"]
    return tech.snap(upper.bottom - space / 2)


def _join(canvas, straps, inner):
    """Joins the straps of every net drawn more than once by a met3 vertical to the left
    of the rows. Each strap runs left to its vertical on its own layer, and lands on it
    through a via2, with a via1 below where the strap is met1. Returns the verticals' box."""
    by_net = {}
    for strap in straps:
        by_net.setdefault(strap.net, []).append(strap)
    shared = [net for net, drawn in by_net.items() if len(drawn) > 1]
    box = db.Box()
    landing = tech.VIA2_LANDING
    for number, net in enumerate(shared):
        x = tech.snap(inner.left - JOIN_CLEARANCE - number * JOIN_PITCH)
        centres = []
        for strap in by_net[net]:
            y = tech.snap(strap.box.center().y)
            if strap.layer == tech.MET1:
                canvas.rect(tech.MET1, x - device.VIA_END, strap.box.bottom, strap.box.left, strap.box.top)
                canvas.via1(x, y)
            else:
                canvas.rect(tech.MET2, x, strap.box.bottom, strap.box.left, strap.box.top)
            canvas.via2(x, y)
            centres.append(y)
        half = JOIN_WIDTH // 2
        canvas.rect(tech.MET3, x - half, min(centres) - landing, x + half, max(centres) + landing)
        box += db.Box(x - half, min(centres) - landing, x + half, max(centres) + landing)
    return box


# Schematic checks


def _equal_devices(circuit, count, what):
    members = circuit.devices
    if count is not None and len(members) != count:
        raise ValueError(f"{circuit.name}: a {what} holds {count} devices, not {len(members)}")
    first = members[0]
    for other in members[1:]:
        if (first.model, first.width, first.length, first.fingers) != (other.model, other.width, other.length, other.fingers):
            raise ValueError(f"{circuit.name}: the devices of a {what} must be of one kind and size")
    _check_common(circuit, members, what, gates=False)
    return members


def _check_common(circuit, members, what, gates):
    first = members[0]
    for other in members[1:]:
        if other.model != first.model:
            raise ValueError(f"{circuit.name}: the devices of a {what} must be of one kind")
        if first.nets["S"] != other.nets["S"] or first.nets["B"] != other.nets["B"]:
            raise ValueError(f"{circuit.name}: the devices of a {what} must share source and body")
        if gates and first.nets["G"] != other.nets["G"]:
            raise ValueError(f"{circuit.name}: the devices of a {what} must share their gate")


def _units(circuit, member, fingers):
    if member.fingers % fingers:
        raise ValueError(f"{circuit.name}: {member.name} has {member.fingers} fingers, "
                         f"not a whole number of {fingers}-finger units")
    return member.fingers // fingers
