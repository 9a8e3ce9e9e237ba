"""Types out the op-amp's xschem views, a .sch and a .sym a subcircuit, from opamp.spice."""

import sys
from pathlib import Path

from tilemint import schematic

GENERATOR = "design/opamp/write_schematics.py"


def main():
    folder = Path(__file__).resolve().parent
    try:
        netlist = schematic.read_netlist(folder / "opamp.spice")
        written = schematic.write_views(netlist, folder, GENERATOR)
    except schematic.SchematicError as error:
        print(f"schematics: FAIL, {error}")
        return 1
    for path in written:
        print(f"wrote {path.relative_to(folder.parents[1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
