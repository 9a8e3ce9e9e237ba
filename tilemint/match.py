"""Common-centroid matched devices: the ABBA pair."""

from tilemint import device, ring, tech

ABBA = [0, 1, 1, 0]


def pair(layout, circuit):
    """An ABBA pair from its schematic: two equal devices sharing source and body, in one ring."""
    if len(circuit.devices) != 2:
        raise ValueError(f"{circuit.name}: a pair holds two devices, not {len(circuit.devices)}")
    first, second = circuit.devices
    same = (first.model, first.width, first.length, first.fingers) == (second.model, second.width, second.length, second.fingers)
    if not same:
        raise ValueError(f"{circuit.name}: the two devices of a pair must be of one kind and size")
    if first.nets["S"] != second.nets["S"] or first.nets["B"] != second.nets["B"]:
        raise ValueError(f"{circuit.name}: the two devices of a pair must share source and body")
    if first.fingers % 4:
        raise ValueError(f"{circuit.name}: ABBA needs a multiple of 4 fingers, as two even units a device")

    finger, length = device.finger_and_length(circuit, first)
    half = first.fingers // 2
    row = device.Row(finger, length, [half] * 4, ABBA, devices=2)
    cell = layout.create_cell(circuit.name)
    nets = {"s": first.nets["S"]}
    for index, member in enumerate((first, second)):
        nets[("d", index)] = member.nets["D"]
        nets[("g", index)] = member.nets["G"]

    group, ring_name = f"{circuit.name}_pair", f"{circuit.name}_ring"
    members = (first, second)
    properties = [{tech.PROPERTY_DEVICE: members[owner].name, tech.PROPERTY_GROUP: group,
                   tech.PROPERTY_RING: ring_name, tech.PROPERTY_ROLE: "unit"} for owner in ABBA]
    inner = device.draw_row(layout, cell, row, nets, properties)
    hole = inner.enlarged(device.RING_MARGIN, device.RING_MARGIN)
    ring_cell = ring.ring_cell(layout, ring_name, hole, first.polarity)
    device.enclose(layout, cell, row, inner, first.polarity, ring_cell, ring_name, first.model)
    ring.label_body(layout, cell, hole, first.nets["B"])
    return cell
