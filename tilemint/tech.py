"""SKY130 layers, rule values, grid and contact stacks for drawing with klayout.db."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GRID = 5  # nm, the kit's manufacturing grid (x.1b)
DBU = 0.001  # um per database unit


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; tilemint draws for $PDK_ROOT/sky130A")
    return Path(root) / os.environ.get("PDK", "sky130A")


def read_layer_map(path=None):
    """Layer name to (layer, datatype), from the kit's KLayout layer properties."""
    path = Path(path) if path else kit_root() / "libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise RuntimeError(f"the kit's KLayout layer map is missing: {path}")
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text()):
        found.setdefault(name, (int(layer), int(datatype)))
    if not found:
        raise RuntimeError(f"no layer could be read from {path}")
    return found


_MAP = read_layer_map()


def _layer(name):
    if name not in _MAP:
        raise RuntimeError(f"the kit's layer map has no {name}")
    return _MAP[name]


NWELL = _layer("nwell.drawing")
DIFF = _layer("diff.drawing")
TAP = _layer("tap.drawing")
POLY = _layer("poly.drawing")
LICON = _layer("licon1.drawing")
NPC = _layer("npc.drawing")
LI = _layer("li1.drawing")
LI_LABEL = _layer("li1.label")
MCON = _layer("mcon.drawing")
MET1 = _layer("met1.drawing")
MET1_LABEL = _layer("met1.label")
VIA = _layer("via.drawing")
MET2 = _layer("met2.drawing")
MET2_LABEL = _layer("met2.label")
VIA2 = _layer("via2.drawing")
MET3 = _layer("met3.drawing")
NSDM = _layer("nsdm.drawing")
PSDM = _layer("psdm.drawing")
LVTN = _layer("lvtn.drawing")
HVI = _layer("hvi.drawing")
HVNTM = _layer("hvntm.drawing")
LVID = _layer("areaid.lvNative")

LABEL_OF = {MET1: MET1_LABEL, MET2: MET2_LABEL, LI: LI_LABEL}

# Rule values in nm. Names and values from the kit's KLayout deck (sky130A_mr.drc),
# and, where that deck has no such rule, from the rule names in the kit's Magic
# technology file, whose full rules signoff runs as well.
RULE = {
    "poly.1a": 150,     # poly width
    "poly.2": 210,      # poly spacing
    "poly.4": 75,       # poly spacing to diffusion (Magic)
    "poly.7": 250,      # diffusion beyond a gate (Magic)
    "poly.8": 130,      # poly beyond a gate (Magic)
    "difftap.1": 150,   # diffusion and tap width
    "diff/tap.2": 420,  # transistor width (Magic)
    "difftap.3": 270,   # diffusion and tap spacing
    "diff/tap.8": 180,  # n-well enclosure of p-diffusion (Magic)
    "diff/tap.9": 340,  # n-diffusion to n-well (Magic)
    "diff/tap.10": 180, # n-well enclosure of n-tap (Magic)
    "nwell.1": 840,     # n-well width
    "licon.2": 170,     # licon spacing
    "licon.3": 170,     # licon size
    "licon.4": 90,      # diffusion licon to npc
    "licon.5a": 40,     # diffusion enclosure of licon (Magic)
    "licon.5c": 60,     # the same, in one direction (Magic)
    "licon.7": 120,     # tap enclosure of licon, in one direction (Magic)
    "licon.8": 50,      # poly enclosure of licon (Magic)
    "licon.8a": 80,     # the same, in one direction (Magic)
    "licon.11": 55,     # diffusion licon to gate (Magic)
    "licon.9+psdm.5a": 235,  # poly licon to p-diffusion, the larger of the two (Magic)
    "li.1": 170,        # li1 width
    "li.3": 170,        # li1 spacing
    "li.5": 80,         # li1 enclosure of licon on two opposite edges
    "li.6": 56100,      # least li1 area, nm2
    "ct.1": 170,        # mcon size
    "ct.2": 190,        # mcon spacing
    "m1.1": 140,        # met1 width
    "m1.2": 140,        # met1 spacing
    "m1.4": 30,         # met1 enclosure of mcon
    "m1.5": 60,         # the same, on two opposite edges
    "m1.6": 83000,      # least met1 area, nm2
    "via.1a": 150,      # via size
    "via.2": 170,       # via spacing
    "via.4a": 55,       # met1 enclosure of via
    "via.5a": 85,       # the same, on two opposite edges
    "m2.1": 140,        # met2 width
    "m2.2": 140,        # met2 spacing
    "m2.4": 55,         # met2 enclosure of via
    "m2.5": 85,         # the same, on two opposite edges
    "via2.1a": 200,     # via2 size
    "via2.2": 200,      # via2 spacing
    "via2.4": 40,       # met2 enclosure of via2
    "via2.5": 85,       # the same, on two adjacent edges
    "m3.1": 300,        # met3 width
    "m3.2": 300,        # met3 spacing
    "m3.4": 65,         # met3 enclosure of via2
    "npc.1": 270,       # npc width
    "nsdm.1": 380,      # implant spacing and width (psdm.1 alike)
    "nsd.5a": 125,      # implant enclosure of diffusion (Magic's butting rule, psd.5a alike)
    "lvtn.1a": 380,     # lvtn width
    "lvtn.4b": 180,     # lvtn enclosure of a gate
    # Thick oxide. The KLayout deck checks only the widths and spaces of hvi and
    # hvntm, and Magic the diffusion and gate rules. The enclosures come from the
    # kit's periphery rules, which neither deck checks on a drawn layout.
    "hvi.1": 600,       # hvi width
    "hvi.2a": 700,      # hvi spacing
    "hvntm.1": 700,     # hvntm width
    "hvntm.2": 700,     # hvntm spacing
    "hvntm.3": 185,     # hvntm enclosure of n-diffusion in hvi
    "hvntm.6a": 185,    # hvntm to p-tap, no overlap
    "diff/tap.14": 290,   # diffusion width in hvi (Magic)
    "diff/tap.15a": 300,  # diffusion spacing in hvi (Magic)
    "diff/tap.15b": 370,  # n-diffusion to p-tap in hvi (Magic)
    "diff/tap.22": 180,   # hvi enclosure of diffusion and tap
    "poly.13": 500,     # gate length in hvi (Magic, hvpoly.13)
    # No rule names this one. Magic writes areaid.lvNative 100 nm around a native
    # gate, and so does the kit's KLayout PCell.
    "lvid": 100,        # areaid.lvNative enclosure of a native gate
}


# Half the side of the square met2 and met3 landings of a via2
VIA2_LANDING = RULE["via2.1a"] // 2 + RULE["via2.5"]


@dataclass(frozen=True)
class MosKind:
    """What a MOS model adds to the common row: its implant and oxide layers and size limits."""

    polarity: str
    least_width: int  # nm a finger
    least_length: int  # nm
    lvtn: bool = False  # lvtn over the gates: low threshold, or native on thick oxide
    thick: bool = False  # hvi over the cell, hvntm over the n-diffusion
    native: bool = False  # areaid.lvNative over the gates, which tells the 3.3 V native from the 5 V one


# Least L is the smallest bin edge of each model in the kit's
# libs.ref/sky130_fd_pr/spice files, rounded to the grid. Least W is the larger of
# that edge and diff/tap.2, which is 0.42 um for every kind here.
MOS_KINDS = {
    "nfet_01v8_lvt": MosKind("n", 420, 150, lvtn=True),
    "pfet_01v8_lvt": MosKind("p", 420, 350, lvtn=True),
    "nfet_01v8": MosKind("n", 420, 150),
    "pfet_01v8": MosKind("p", 420, 150),
    "nfet_03v3_nvt": MosKind("n", 420, 500, lvtn=True, thick=True, native=True),
}


def kit_models(folder=None):
    """Short names of the MOS and other models whose SPICE files the kit holds."""
    folder = Path(folder) if folder else kit_root() / "libs.ref/sky130_fd_pr/spice"
    if not folder.is_dir():
        raise RuntimeError(f"the kit's model folder is missing: {folder}")
    prefix = "sky130_fd_pr__"
    return {path.name[len(prefix):].split("__")[0].split(".")[0]
            for path in folder.glob(prefix + "*.spice")}


def mos_kind(model):
    """The kind of a kit MOS model given by its short name, such as nfet_01v8."""
    if model in MOS_KINDS:
        return MOS_KINDS[model]
    if model not in kit_models():
        raise ValueError(f"the kit has no model sky130_fd_pr__{model}")
    raise ValueError(f"sky130_fd_pr__{model} is a kit model that tilemint does not draw; "
                     f"it draws {', '.join(sorted(MOS_KINDS))}")


def snap(value):
    """Round nm to the 5 nm grid."""
    return int(round(value / GRID)) * GRID


def on_grid(um, what):
    """um in nm, refusing a value off the grid rather than moving it."""
    value = um * 1000
    if abs(value - snap(value)) > 1e-6:
        raise ValueError(f"{what} of {value:g} nm is off the {GRID} nm grid")
    return snap(value)


def box(x1, y1, x2, y2):
    for value in (x1, y1, x2, y2):
        if value % GRID:
            raise ValueError(f"{value} nm is off the {GRID} nm grid")
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Canvas:
    """A cell with a layer cache, drawing boxes in nm, moved or mirrored by trans."""

    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans if trans is not None else db.Trans()

    def index(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index(layer)).insert(box(x1, y1, x2, y2).transformed(self.trans))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(LABEL_OF[layer])).insert(db.Text(text, self.trans * db.Trans(x, y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in a box, centred on the grid."""
        placed = []
        count_x = max(1, (x2 - x1 + space) // (size + space))
        count_y = max(1, (y2 - y1 + space) // (size + space))
        left = x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) // (2 * GRID) * GRID
        bottom = y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) // (2 * GRID) * GRID
        for i in range(count_x):
            for j in range(count_y):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)
                placed.append((x, y))
        return placed

    def via1(self, x, y):
        """A via1 centred at (x, y)."""
        half = RULE["via.1a"] // 2
        self.rect(VIA, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        """A via2 centred at (x, y), with met2 and met3 landings that meet via2.5 and m3.4."""
        half = RULE["via2.1a"] // 2
        self.rect(VIA2, x - half, y - half, x + half, y + half)
        for layer in (MET2, MET3):
            self.rect(layer, x - VIA2_LANDING, y - VIA2_LANDING, x + VIA2_LANDING, y + VIA2_LANDING)


# GDS user properties on unit-device and ring instances (GDS keys are integers)
PROPERTY_DEVICE = 1  # the schematic's device name, such as xa
PROPERTY_GROUP = 2   # the matched group a unit belongs to
PROPERTY_RING = 3    # the guard ring around a unit, or the name of a ring instance
PROPERTY_ROLE = 4    # "unit" or "ring"
