"""Unit MOS rows: fingers with strapped source and drain, gate contacts, shorted dummies."""

from dataclasses import dataclass, field

import klayout.db as db

from tilemint import tech
from tilemint.tech import RULE, Canvas

# Source and drain region between two gates: a licon and its licon.11 space on each side.
REGION = RULE["licon.3"] + 2 * RULE["licon.11"]
LICON_INSET = RULE["licon.11"]
STRIP = 260  # met1 over a region, wide enough to land a via1 (via.4a)
PAD = 300  # met1 over the gate mcon
PC_GAP = RULE["licon.9+psdm.5a"]  # poly licon to diffusion
BAR_HALF = RULE["licon.3"] // 2 + RULE["licon.8"]
STRAP_PITCH = 500
GATE_STRAP_START = 600
DRAIN_STRAP_START = 600
MET2_STRAP = RULE["via.1a"] + 2 * RULE["m2.4"]
MET1_STRAP = 290
VIA_END = RULE["via.1a"] // 2 + RULE["via.5a"]
RING_MARGIN = 400


@dataclass
class Row:
    """A row of fingers: a dummy at each end, and units of active fingers in between."""

    finger_width: int  # nm
    length: int  # nm
    units: list  # fingers of each unit, in order
    owners: list  # index of the device each unit belongs to
    devices: int = 1
    gates: list = field(init=False)

    def __post_init__(self):
        if any(f % 2 or f < 2 for f in self.units):
            raise ValueError("a unit needs an even number of fingers, so that both its ends are source")
        if self.finger_width < RULE["diff/tap.2"]:
            raise ValueError(f"a finger needs W of {RULE['diff/tap.2'] / 1000:g} um or more (diff/tap.2)")
        if len(self.units) > 1 and self.length < 250:
            raise ValueError("units side by side need L of 0.25 um or more, for their separate gate bars")
        self.gates = [None]
        for unit, fingers in enumerate(self.units):
            self.gates += [unit] * fingers + [None]

    @property
    def pitch(self):
        return self.length + REGION

    def region_left(self, index):
        return index * self.pitch

    def region_centre(self, index):
        return self.region_left(index) + REGION // 2

    def gate_left(self, index):
        return REGION + index * self.pitch

    def gate_centre(self, index):
        return self.gate_left(index) + self.length // 2

    def first_gate(self, unit):
        return 1 + sum(self.units[:unit]) + unit

    @property
    def dummies(self):
        return [gate for gate, unit in enumerate(self.gates) if unit is None]

    def region_net(self, index):
        """'s', or ('d', device) for a drain region."""
        gate = index - 1
        if gate < 1 or self.gates[gate] is None:
            return "s"
        local = gate - self.first_gate(self.gates[gate])
        return ("d", self.owners[self.gates[gate]]) if local % 2 == 0 else "s"

    @property
    def regions(self):
        return len(self.gates) + 1


def _region_contacts(canvas, row, left):
    """licons, li1 and mcons of one region whose left edge is at x = left."""
    width = row.finger_width
    x1, x2 = left + LICON_INSET, left + LICON_INSET + RULE["licon.3"]
    licons = canvas.cuts(tech.LICON, x1, RULE["licon.5c"], x2, width - RULE["licon.5c"], RULE["licon.3"], RULE["licon.2"])
    bottom, top = licons[0][1], licons[-1][1] + RULE["licon.3"]
    canvas.rect(tech.LI, x1, bottom - 85, x2, top + 85)
    canvas.cuts(tech.MCON, x1, bottom, x2, top, RULE["ct.1"], RULE["ct.2"])
    return bottom, top


def unit_cell(layout, row, name):
    """One unit's diffusion, gates, gate bar and contacts, with its left region at x = 0."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    fingers = row.units[0]
    width, length, pitch = row.finger_width, row.length, row.pitch

    canvas.rect(tech.DIFF, 0, 0, fingers * pitch + REGION, width)
    for region in range(fingers + 1):
        _region_contacts(canvas, row, region * pitch)

    # gates and their bar
    bar_bottom, bar_top = width + PC_GAP - RULE["licon.8a"], width + PC_GAP + RULE["licon.3"] + RULE["licon.8a"]
    centres = [REGION + i * pitch + length // 2 for i in range(fingers)]
    for i in range(fingers):
        canvas.rect(tech.POLY, REGION + i * pitch, -RULE["poly.8"], REGION + i * pitch + length, bar_bottom)
    canvas.rect(tech.POLY, min(centres[0] - BAR_HALF, REGION), bar_bottom,
                max(centres[-1] + BAR_HALF, REGION + (fingers - 1) * pitch + length), bar_top)
    licon_bottom = width + PC_GAP
    for centre in centres:
        canvas.rect(tech.LICON, centre - 85, licon_bottom, centre + 85, licon_bottom + RULE["licon.3"])
    canvas.rect(tech.LI, centres[0] - 85 - RULE["li.5"], licon_bottom, centres[-1] + 85 + RULE["li.5"], licon_bottom + RULE["licon.3"])

    # gate mcon over the first drain region
    drain = pitch + REGION // 2
    canvas.rect(tech.MCON, drain - 85, licon_bottom, drain + 85, licon_bottom + RULE["ct.1"])
    return cell


def gate_band(row):
    """(bottom, top) of the npc over the gate bars' licons."""
    licon_bottom = row.finger_width + PC_GAP
    return licon_bottom - 100, licon_bottom + RULE["licon.3"] + 100


@dataclass
class Strap:
    """A strap that draw_row drew, in its cell's coordinates."""

    net: str
    layer: tuple
    box: db.Box


def draw_row(layout, cell, row, nets, properties, trans=None, units=None, straps=None):
    """Draws a row into cell. nets maps 's', ('d', n) and ('g', n) to label texts.

    properties holds, per unit, the GDS properties of its instance. Devices whose
    gates share a net share one gate strap. trans moves or mirrors the whole row,
    units caches the unit cells by finger count between rows of one cell, and
    straps, where given, receives every strap drawn. Returns the bounding box of
    everything drawn but implants and wells.
    """
    trans = trans if trans is not None else db.Trans()
    canvas = Canvas(layout, cell, trans)
    width, length, pitch = row.finger_width, row.length, row.pitch
    last_region = row.regions - 1
    drawn = []

    # units
    units = {} if units is None else units
    for unit, fingers in enumerate(row.units):
        if fingers not in units:
            units[fingers] = unit_cell(layout, Row(width, length, [fingers], [0]), f"{cell.name}_unit{len(units)}")
        left = row.region_left(row.first_gate(unit))
        instance = cell.insert(db.CellInstArray(units[fingers].cell_index(), trans * db.Trans(left, 0)))
        for key, value in properties[unit].items():
            instance.set_property(key, value)

    # Dummies tied to source, one at each end and one between units. Every unit then
    # has a source region of its own at each end, so the units of A and B carry the
    # same source current pattern and see the same contact resistance.
    dummies = row.dummies
    for gate in dummies:
        region = last_region if gate == dummies[-1] else gate
        canvas.rect(tech.DIFF, row.region_left(gate), 0, row.region_left(gate + 1) + REGION, width)
        if region in (0, last_region):
            contact_bottom, _ = _region_contacts(canvas, row, row.region_left(region))
        else:
            contact_bottom, _ = _contact_span(row)
        centre = row.gate_centre(gate)
        licon_top, licon_bottom = -PC_GAP, -PC_GAP - RULE["licon.3"]
        canvas.rect(tech.POLY, row.gate_left(gate), licon_top + RULE["licon.8a"], row.gate_left(gate) + length, width + RULE["poly.8"])
        canvas.rect(tech.POLY, centre - BAR_HALF, licon_bottom - RULE["licon.8a"], centre + BAR_HALF, licon_top + RULE["licon.8a"])
        canvas.rect(tech.LICON, centre - 85, licon_bottom, centre + 85, licon_top)
        canvas.rect(tech.NPC, centre - 185, licon_bottom - 100, centre + 185, licon_top + 100)
        strip_left = row.region_left(region) + LICON_INSET
        strip_right = strip_left + RULE["licon.3"]
        hook_left = min(strip_left, centre - 85 - RULE["li.5"])
        hook_right = max(strip_right, centre + 85 + RULE["li.5"])
        canvas.rect(tech.LI, hook_left, licon_bottom, hook_right, licon_top)
        canvas.rect(tech.LI, strip_left, licon_bottom, strip_right, contact_bottom)

    # npc over the gate bars
    band_bottom, band_top = gate_band(row)
    first, last = row.gate_centre(1), row.gate_centre(len(row.gates) - 2)
    canvas.rect(tech.NPC, first - 185, band_bottom, last + 185, band_top)

    # met1 strips over every region
    gate_nets = []
    for owner in range(row.devices):
        if nets[("g", owner)] not in gate_nets:
            gate_nets.append(nets[("g", owner)])
    source_strap = width + GATE_STRAP_START + STRAP_PITCH * len(gate_nets)
    drain_strap = [-DRAIN_STRAP_START - STRAP_PITCH * n for n in range(row.devices)]
    single = row.devices == 1
    drains = {n: [] for n in range(row.devices)}
    for region in range(row.regions):
        centre = row.region_centre(region)
        x1, x2 = centre - STRIP // 2, centre + STRIP // 2
        net = row.region_net(region)
        bottom, top = _contact_span(row)
        if net == "s":
            canvas.rect(tech.MET1, x1, bottom - RULE["m1.5"], x2, source_strap)
        else:
            owner = net[1]
            drains[owner].append(centre)
            if single:
                end = drain_strap[owner] - MET1_STRAP
            else:
                end = drain_strap[owner] - MET2_STRAP // 2 - VIA_END
                canvas.via1(centre, drain_strap[owner] - MET2_STRAP // 2)
            canvas.rect(tech.MET1, x1, end, x2, top + RULE["m1.5"])

    # source strap
    left, right = row.region_centre(0) - STRIP // 2, row.region_centre(last_region) + STRIP // 2
    canvas.rect(tech.MET1, left, source_strap, right, source_strap + MET1_STRAP)
    canvas.label(tech.MET1, nets["s"], (left + right) // 2 // 5 * 5, source_strap + MET1_STRAP // 2 // 5 * 5)
    drawn.append(Strap(nets["s"], tech.MET1, db.Box(left, source_strap, right, source_strap + MET1_STRAP)))

    # drain straps
    for owner, centres in drains.items():
        top = drain_strap[owner]
        if single:
            x1, x2 = min(centres) - STRIP // 2, max(centres) + STRIP // 2
            canvas.rect(tech.MET1, x1, top - MET1_STRAP, x2, top)
            canvas.label(tech.MET1, nets[("d", owner)], (x1 + x2) // 10 * 5, top - MET1_STRAP // 2 // 5 * 5)
        else:
            x1, x2 = min(centres) - VIA_END, max(centres) + VIA_END
            canvas.rect(tech.MET2, x1, top - MET2_STRAP, x2, top)
            canvas.label(tech.MET2, nets[("d", owner)], (x1 + x2) // 10 * 5, top - MET2_STRAP // 2 // 5 * 5)
            drawn.append(Strap(nets[("d", owner)], tech.MET2, db.Box(x1, top - MET2_STRAP, x2, top)))

    # gate pads, up to one met2 strap a device
    licon_bottom = width + PC_GAP
    pads = {n: [] for n in range(len(gate_nets))}
    for unit in range(len(row.units)):
        strap = gate_nets.index(nets[("g", row.owners[unit])])
        centre = row.region_centre(row.first_gate(unit) + 1)
        strap_bottom = width + GATE_STRAP_START + STRAP_PITCH * strap
        via_centre = strap_bottom + MET2_STRAP // 2
        canvas.rect(tech.MET1, centre - PAD // 2, licon_bottom - RULE["m1.5"], centre + PAD // 2, via_centre + VIA_END)
        canvas.via1(centre, via_centre)
        pads[strap].append(centre)
    for strap, centres in pads.items():
        bottom = width + GATE_STRAP_START + STRAP_PITCH * strap
        x1, x2 = min(centres) - VIA_END, max(centres) + VIA_END
        canvas.rect(tech.MET2, x1, bottom, x2, bottom + MET2_STRAP)
        canvas.label(tech.MET2, gate_nets[strap], (x1 + x2) // 10 * 5, bottom + MET2_STRAP // 2 // 5 * 5)
        drawn.append(Strap(gate_nets[strap], tech.MET2, db.Box(x1, bottom, x2, bottom + MET2_STRAP)))

    if straps is not None:
        straps += [Strap(strap.net, strap.layer, strap.box.transformed(trans)) for strap in drawn]
    bottom = drain_strap[-1] - (MET1_STRAP if single else MET2_STRAP)
    return db.Box(left, bottom, right, source_strap + MET1_STRAP).transformed(trans)


def _contact_span(row):
    """(bottom, top) of a region's licons and mcons."""
    count = max(1, (row.finger_width - 2 * RULE["licon.5c"] + RULE["licon.2"]) // (RULE["licon.3"] + RULE["licon.2"]))
    span = count * RULE["licon.3"] + (count - 1) * RULE["licon.2"]
    bottom = RULE["licon.5c"] + (row.finger_width - 2 * RULE["licon.5c"] - span) // (2 * tech.GRID) * tech.GRID
    return bottom, bottom + span


def enclose(layout, cell, row, inner, polarity, ring_cell, ring_name, model, placements=None):
    """Implants, threshold and oxide layers, well and guard ring around a drawn row of
    the kit's device `model`, or around copies of the row placed by each of placements."""
    kind = tech.mos_kind(model)
    if kind.polarity != polarity:
        raise ValueError(f"{cell.name}: {model} is no {polarity}-channel device")
    canvas = Canvas(layout, cell)
    hole = inner.enlarged(RING_MARGIN, RING_MARGIN)
    device_implant, _ = (tech.NSDM, tech.PSDM) if polarity == "n" else (tech.PSDM, tech.NSDM)
    canvas.rect(device_implant, hole.left + RULE["nsd.5a"], hole.bottom + RULE["nsd.5a"],
                hole.right - RULE["nsd.5a"], hole.top - RULE["nsd.5a"])
    for trans in placements or [db.Trans()]:
        diffusion = db.Box(0, 0, row.region_left(row.regions - 1) + REGION, row.finger_width).transformed(trans)
        if kind.lvtn:
            threshold = diffusion.enlarged(RULE["lvtn.4b"], RULE["lvtn.4b"])
            canvas.rect(tech.LVTN, threshold.left, threshold.bottom, threshold.right, threshold.top)
        if kind.thick:
            _thick_oxide_implants(canvas, cell, diffusion, hole, kind)
    from tilemint import ring
    outer = ring.place(layout, cell, ring_cell, hole, ring_name)
    if kind.thick:
        oxide = outer.enlarged(RULE["diff/tap.22"], RULE["diff/tap.22"])
        canvas.rect(tech.HVI, oxide.left, oxide.bottom, oxide.right, oxide.top)
    if polarity == "p":
        well = outer.enlarged(RULE["diff/tap.10"], RULE["diff/tap.10"])
        canvas.rect(tech.NWELL, well.left, well.bottom, well.right, well.top)
    return outer


def _thick_oxide_implants(canvas, cell, diffusion, hole, kind):
    """hvntm over the n-diffusion and, for the native device, its marker over the gates."""
    if kind.polarity != "n":
        raise ValueError(f"{cell.name}: tilemint draws thick oxide for n-channel devices only")

    # The ring's p-tap starts at the hole, so the row's clearance to it is fixed by
    # RING_MARGIN. A change there that breaks diff/tap.15b or hvntm.6a is refused here.
    clearance = min(diffusion.left - hole.left, hole.right - diffusion.right,
                    diffusion.bottom - hole.bottom, hole.top - diffusion.top)
    needed = max(RULE["diff/tap.15b"], RULE["hvntm.3"] + RULE["hvntm.6a"])
    if clearance < needed:
        raise ValueError(f"{cell.name}: the diffusion is {clearance} nm from the ring's p-tap; thick oxide needs {needed} nm")

    implant = diffusion.enlarged(RULE["hvntm.3"], RULE["hvntm.3"])
    if min(implant.width(), implant.height()) < RULE["hvntm.1"]:
        raise ValueError(f"{cell.name}: hvntm would be narrower than {RULE['hvntm.1']} nm (hvntm.1)")
    canvas.rect(tech.HVNTM, implant.left, implant.bottom, implant.right, implant.top)
    if kind.native:
        marker = diffusion.enlarged(RULE["lvid"], RULE["lvid"])
        canvas.rect(tech.LVID, marker.left, marker.bottom, marker.right, marker.top)


def finger_and_length(circuit, device):
    """A device's finger width and L in nm, on the grid and no less than its model's."""
    kind = tech.mos_kind(device.model)
    finger = tech.on_grid(device.width / device.fingers, f"{circuit.name}: the finger width")
    length = tech.on_grid(device.length, f"{circuit.name}: L")
    if finger < kind.least_width:
        raise ValueError(f"{circuit.name}: {device.model} needs W of {kind.least_width / 1000:g} um or more a finger, "
                         f"not {finger / 1000:g} um")
    if length < kind.least_length:
        raise ValueError(f"{circuit.name}: {device.model} needs L of {kind.least_length / 1000:g} um or more, "
                         f"not {length / 1000:g} um")
    return finger, length


def unit_mos(layout, circuit):
    """A unit MOS cell from its schematic: one device, its fingers in one unit, dummies, ring."""
    if len(circuit.devices) != 1:
        raise ValueError(f"{circuit.name}: a unit MOS cell holds one device, not {len(circuit.devices)}")
    device = circuit.devices[0]
    finger, length = finger_and_length(circuit, device)
    row = Row(finger, length, [device.fingers], [0])
    cell = layout.create_cell(circuit.name)
    nets = {"s": device.nets["S"], ("d", 0): device.nets["D"], ("g", 0): device.nets["G"]}
    ring_name = f"{circuit.name}_ring"
    properties = [{tech.PROPERTY_DEVICE: device.name, tech.PROPERTY_RING: ring_name, tech.PROPERTY_ROLE: "unit"}]
    inner = draw_row(layout, cell, row, nets, properties)
    from tilemint import ring
    ring_cell = ring.ring_cell(layout, ring_name, inner.enlarged(RING_MARGIN, RING_MARGIN), device.polarity)
    enclose(layout, cell, row, inner, device.polarity, ring_cell, ring_name, device.model)
    ring.label_body(layout, cell, inner.enlarged(RING_MARGIN, RING_MARGIN), device.nets["B"])
    return cell
