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


def main():
    folder = Path(__file__).parent
    for sizes in UNITS:
        cell, text = unit_text(*sizes)
        (folder / f"{cell}.spice").write_text(text)
    for sizes in PAIRS:
        cell, text = pair_text(*sizes)
        (folder / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main()
