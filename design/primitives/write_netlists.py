"""Types out the primitive cells' SPICE subcircuits, the schematics of record for LVS."""

from pathlib import Path

MODEL = {
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "plvt": "sky130_fd_pr__pfet_01v8_lvt",
    "n18": "sky130_fd_pr__nfet_01v8",
    "p18": "sky130_fd_pr__pfet_01v8",
    "n33nvt": "sky130_fd_pr__nfet_03v3_nvt",
}

# kind, total W (um), L (um), fingers
UNITS = [
    ("nlvt", 1, 0.15, 2), ("nlvt", 2, 0.5, 4), ("nlvt", 4, 1, 8),
    ("plvt", 1, 0.35, 2), ("plvt", 2, 0.5, 4), ("plvt", 4, 1, 8),
    ("n18", 1, 0.15, 2), ("n18", 2, 0.5, 4),
    ("p18", 1, 0.15, 2), ("p18", 2, 0.5, 4),
    # The native model is binned at a few finger widths and lengths only (W 0.42,
    # 0.7, 1, 4 and 10 um at L 0.5 um; 0.42, 0.7 and 1 um at L 0.6 um), so both
    # sizes sit on a bin.
    ("n33nvt", 1.4, 0.5, 2), ("n33nvt", 4, 0.6, 4),
]

# Each device of a pair is drawn as two units of half its fingers, ABBA.
PAIRS = [
    ("nlvt", 4, 0.5, 4), ("nlvt", 8, 1, 8),
    ("plvt", 4, 0.5, 4), ("plvt", 8, 1, 8),
]

# Each device of a quad is drawn as four units of a quarter of its fingers, ABBA over
# BAAB. The last two are the op-amp's input pairs, mn_in and mp_in of the sizing.
QUADS = [
    ("nlvt", 4, 0.5, 8), ("plvt", 4, 0.5, 8),
    ("nlvt", 73.8, 2, 40), ("plvt", 51.68, 1, 32),
]

# kind, W of one two-finger unit (um), L (um), reference units, output units. 1:4 is
# the size of the mirror_ratio row; 8:28 and 2:30 are the unit counts of the op-amp's
# CCDA1 and CCDA2 at their finger widths and L.
MIRRORS = [
    ("nlvt", 4, 1, 1, 4), ("plvt", 4, 1, 1, 4),
    ("nlvt", 0.84, 2, 8, 28), ("plvt", 2.68, 2, 2, 30),
]

# kind, W (um), L (um), fingers of each device, devices: long bias devices with common
# gate and source, interdigitated in two-finger units.
ROWS = [
    ("nlvt", 8, 8, 4, 3), ("plvt", 8, 8, 4, 3),
]

DEVICE_NAMES = "ABCDEFGH"


def number(value):
    return f"{value:g}".replace(".", "p")


def name(prefix, kind, width, length, fingers):
    return f"{prefix}_{kind}_w{number(width)}_l{number(length)}_nf{fingers}"


def unit_text(kind, width, length, fingers):
    cell = name("unit", kind, width, length, fingers)
    return cell, (
        f"* {cell}: written by design/primitives/write_netlists.py, do not edit\n"
        f".subckt {cell} d g s b\n"
        f"XM1 d g s b {MODEL[kind]} W={width:g} L={length:g} nf={fingers}\n"
        ".ends\n"
    )


def pair_text(kind, width, length, fingers):
    cell = name("pair", kind, width, length, fingers)
    return cell, (
        f"* {cell}: written by design/primitives/write_netlists.py, do not edit\n"
        f".subckt {cell} da db ga gb s b\n"
        f"XA da ga s b {MODEL[kind]} W={width:g} L={length:g} nf={fingers}\n"
        f"XB db gb s b {MODEL[kind]} W={width:g} L={length:g} nf={fingers}\n"
        ".ends\n"
    )


def quad_text(kind, width, length, fingers):
    cell = name("quad", kind, width, length, fingers)
    return cell, pair_text(kind, width, length, fingers)[1].replace(name("pair", kind, width, length, fingers), cell)


def mirror_text(kind, unit_width, length, reference, output):
    """Each unit is its own instance. The kit's corner models shift the threshold by an
    amount that depends on an instance's total W, so one instance of M units and one of
    N units would not mirror N:M at ss and ff, while the drawn units all match."""
    cell = f"mirror_{kind}_w{number(unit_width)}_l{number(length)}_{reference}to{output}"
    unit = f"{MODEL[kind]} W={unit_width:g} L={length:g} nf=2\n"
    lines = [f"XA{n} dref dref s b {unit}" for n in range(1, reference + 1)]
    lines += [f"XB{n} dout dref s b {unit}" for n in range(1, output + 1)]
    return cell, (
        f"* {cell}: written by design/primitives/write_netlists.py, do not edit\n"
        f".subckt {cell} dref dout s b\n" + "".join(lines) + ".ends\n"
    )


def row_text(kind, width, length, fingers, devices):
    cell = f"{name('row', kind, width, length, fingers)}_x{devices}"
    letters = DEVICE_NAMES[:devices]
    drains = " ".join(f"d{letter.lower()}" for letter in letters)
    lines = [f"X{letter} d{letter.lower()} g s b {MODEL[kind]} W={width:g} L={length:g} nf={fingers}\n"
             for letter in letters]
    return cell, (
        f"* {cell}: written by design/primitives/write_netlists.py, do not edit\n"
        f".subckt {cell} {drains} g s b\n" + "".join(lines) + ".ends\n"
    )


def main():
    folder = Path(__file__).parent
    for sizes in UNITS:
        cell, text = unit_text(*sizes)
        (folder / f"{cell}.spice").write_text(text)
    for sizes in PAIRS:
        cell, text = pair_text(*sizes)
        (folder / f"{cell}.spice").write_text(text)
    for writer, table in ((quad_text, QUADS), (mirror_text, MIRRORS), (row_text, ROWS)):
        for sizes in table:
            cell, text = writer(*sizes)
            (folder / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main()
