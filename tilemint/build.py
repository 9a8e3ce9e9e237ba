"""Builds every primitive cell from its schematic: python3 -m tilemint.build SCHEMATICS OUT."""

import sys
from pathlib import Path

import klayout.db as db

from tilemint import device, match, netlist, tech

GENERATORS = {"unit": device.unit_mos, "pair": match.pair, "quad": match.quad,
              "mirror": match.mirror, "row": match.interdigitated}


def build(schematic, folder):
    circuit = netlist.read(schematic)
    kind = circuit.name.split("_")[0]
    if kind not in GENERATORS:
        raise ValueError(f"{schematic}: no generator for cells named {kind}_*")
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = GENERATORS[kind](layout, circuit)
    path = Path(folder) / f"{circuit.name}.gds"
    layout.write(str(path), db.SaveLayoutOptions())
    return path, cell.dbbox()


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m tilemint.build SCHEMATIC.spice [...] OUT_FOLDER", file=sys.stderr)
        return 2
    *schematics, folder = argv
    Path(folder).mkdir(parents=True, exist_ok=True)
    for schematic in schematics:
        path, box = build(schematic, folder)
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
