"""Closed guard rings: p-tap in the substrate around NMOS, n-tap in the n-well around PMOS."""

import klayout.db as db

from tilemint import tech
from tilemint.tech import RULE, Canvas

WIDTH = 330  # tap, li1 and met1 band
CONTACT_PITCH = 510
ACROSS = (WIDTH - RULE["licon.3"]) // 2


def ring_cell(layout, name, hole, polarity):
    """A ring cell drawn in its parent's coordinates around the box hole."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
    outer = hole.enlarged(WIDTH, WIDTH)
    sides = [
        (outer.left, outer.bottom, outer.right, bottom),  # bottom, with corners
        (outer.left, top, outer.right, outer.top),  # top, with corners
        (outer.left, bottom, left, top),  # left
        (right, bottom, outer.right, top),  # right
    ]
    for layer in (tech.TAP, tech.LI, tech.MET1):
        for side in sides:
            canvas.rect(layer, *side)
    implant = tech.PSDM if polarity == "n" else tech.NSDM
    grown = outer.enlarged(RULE["nsd.5a"], RULE["nsd.5a"])
    canvas.rect(implant, grown.left, grown.bottom, grown.right, hole.bottom + RULE["nsd.5a"])
    canvas.rect(implant, grown.left, hole.top - RULE["nsd.5a"], grown.right, grown.top)
    canvas.rect(implant, grown.left, hole.bottom + RULE["nsd.5a"], hole.left + RULE["nsd.5a"], hole.top - RULE["nsd.5a"])
    canvas.rect(implant, hole.right - RULE["nsd.5a"], hole.bottom + RULE["nsd.5a"], grown.right, hole.top - RULE["nsd.5a"])

    # contacts on a pitch, clear of the corners
    space = CONTACT_PITCH - RULE["licon.3"]
    end = RULE["licon.7"]
    rows = [
        (outer.left + end, outer.bottom + ACROSS, outer.right - end, bottom - ACROSS),
        (outer.left + end, top + ACROSS, outer.right - end, outer.top - ACROSS),
        (outer.left + ACROSS, bottom + RULE["licon.2"], left - ACROSS, top - RULE["licon.2"]),
        (right + ACROSS, bottom + RULE["licon.2"], outer.right - ACROSS, top - RULE["licon.2"]),
    ]
    for band in rows:
        canvas.cuts(tech.LICON, *band, RULE["licon.3"], space)
        canvas.cuts(tech.MCON, *band, RULE["ct.1"], space)
    return cell


def place(layout, parent, cell, hole, name):
    """Places a ring cell, marked as ring name; returns its outer box."""
    instance = parent.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    instance.set_property(tech.PROPERTY_RING, name)
    instance.set_property(tech.PROPERTY_ROLE, "ring")
    return hole.enlarged(WIDTH, WIDTH)


def label_body(layout, parent, hole, net):
    Canvas(layout, parent).label(tech.MET1, net, hole.left - WIDTH // 2 // 5 * 5, (hole.bottom + hole.top) // 10 * 5)
