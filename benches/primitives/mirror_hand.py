"""Post script of the mirror bench: the 1:4 NMOS mirror's ratio at a drain step against a hand calculation.

The bench (mirror.sp) runs mirror_nlvt_w4_l1_1to4 with its output drain a step above
the diode and prints the ratio of output to reference current there. We expect that
ratio to be the drawn unit ratio N / M raised by the output's drain conductance,

    ratio = (N / M) * exp(integral of gds/ID dV from the diode voltage to the diode voltage plus the step)

with gds/ID taken from the device study at the reference's current density and the
mirror's L. N and M are counted in the built GDS, and the model, L and finger width
come from the schematic, so that we judge the cell as drawn. The study holds tt at
27 C only (build/study/subset), so at any other corner the script says so and passes.

    SIGNOFF_DIR=... SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 python benches/primitives/mirror_hand.py
"""

import dataclasses
import math
import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tilemint import match, netlist, spice, study, tech  # noqa: E402

CELL = "mirror_nlvt_w4_l1_1to4"
SCHEMATIC = ROOT / "design" / "primitives" / f"{CELL}.spice"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
STUDY = ROOT / "build" / "study" / "subset"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
RUN_LOG = "run.log"

PROCESS, TEMP_C = study.SUBSET_CORNER
POINTS = 31
RATIO_ROW = "mirror_ratio"
# The study is read by linear interpolation in log density and in VDS, so we allow
# 0.5 % for it on top of the layout's share, which is the mirror_ratio row's max.
INTERPOLATION_PCT = 0.5

REFERENCE_UA = "mirror_n14_reference_ua"
STEP_V = "mirror_n14_step_v"
DIODE_V = "mirror_n14_diode_v"
RATIO_STEP = "mirror_n14_ratio_step"
FIGURES = (REFERENCE_UA, STEP_V, DIODE_V, RATIO_STEP)


class HandError(Exception):
    """The hand calculation cannot be made: a figure, file, device or study point is missing or unreadable."""


# Bench figures

def read_figures(path, names=FIGURES):
    """name -> value of each figure in `names`, from the bench's run.log, each printed
    once as `name = number` and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"cannot read the bench's output {path}: {error.strerror or error}") from None
    try:
        return spice.read_figures(text, names)
    except spice.SpiceError as error:
        raise HandError(f"{path}: {error}") from None


# Schematic and layout

def mirror_devices(path=SCHEMATIC):
    """(reference, output) sides of a mirror schematic, as match.mirror tells them apart,
    each one of its devices renamed to the side's drain net, which names its units in
    the layout."""
    try:
        circuit = netlist.read(path)
        sides = match.mirror_sides(circuit)
    except (OSError, ValueError, RuntimeError) as error:
        raise HandError(f"cannot read the mirror of {path}: {' '.join(str(error).split())}") from None
    reference, output = (dataclasses.replace(devices[0], name=net) for net, devices in sides)
    return reference, output


def finger_width(device):
    return device.width / device.fingers


def unit_counts(path=LAYOUT):
    """Device name -> number of unit instances in the GDS's top cell, through the
    hierarchy and arrays. Rings and their contents are not units."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"the layout {path} is missing (make gds)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HandError(f"klayout cannot read {path}: {' '.join(str(error).split())}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HandError(f"{path} has {len(tops)} top cells, the count needs one")

    counts = {}

    def walk(cell, copies):
        for inst in cell.each_inst():
            role = inst.property(tech.PROPERTY_ROLE)
            placed = copies * inst.cell_inst.size()
            if role is None:
                walk(layout.cell(inst.cell_index), placed)
            elif role == "unit":
                device = inst.property(tech.PROPERTY_DEVICE)
                if device is None:
                    raise HandError(f"{path}: a unit instance of {layout.cell(inst.cell_index).name} names no device")
                counts[str(device).lower()] = counts.get(str(device).lower(), 0) + placed
            elif role != "ring":
                raise HandError(f"{path}: an instance of {layout.cell(inst.cell_index).name} has the unknown role {role!r}")

    walk(tops[0], 1)
    if not counts:
        raise HandError(f"{path} holds no unit instance (are the GDS properties written?)")
    return counts


# Hand calculation

def tolerance_pct(path=LIMITS):
    """The mirror_ratio row's max plus the study's interpolation allowance."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"cannot read the limits {path}: {error}") from None
    limits = [row.get("max") for row in rows if row.get("name") == RATIO_ROW]
    if len(limits) != 1 or not isinstance(limits[0], (int, float)):
        raise HandError(f"{path} must hold one {RATIO_ROW} row with a max")
    return limits[0] + INTERPOLATION_PCT


def hand_ratio(table, model, length_um, density_a_per_um, diode_v, step_v, units_ratio):
    """units_ratio * exp(integral of gds/ID over the step), trapezoid over POINTS drain voltages."""
    width = step_v / (POINTS - 1)
    voltages = [diode_v + index * width for index in range(POINTS)]
    try:
        gds_id = [table.point(model, PROCESS, TEMP_C, length_um, density_a_per_um, vds).gds_id for vds in voltages]
    except study.StudyError as error:
        raise HandError(f"the study cannot give gds/ID: {error}") from None
    integral = width * (sum(gds_id) - (gds_id[0] + gds_id[-1]) / 2)
    return units_ratio * math.exp(integral)


def judge(run_log, table, schematic=SCHEMATIC, layout=LAYOUT, limits=LIMITS):
    """The hand calculation against the bench. Returns (figures, summary, failure),
    where failure is None on a pass; raises HandError when it cannot judge."""
    figures = read_figures(run_log)
    reference, output = mirror_devices(schematic)
    counts = unit_counts(layout)
    expected = {reference.name, output.name}
    if set(counts) != expected:
        raise HandError(f"{layout} draws units of {', '.join(sorted(counts))}, "
                        f"the schematic has {', '.join(sorted(expected))}")
    references, outputs = counts[reference.name], counts[output.name]
    limit = tolerance_pct(limits)

    # per um figures of the study hold for its own finger width only
    try:
        tabulated = study.read_settings()["finger_width_um"]
    except study.StudyError as error:
        raise HandError(str(error)) from None
    if not math.isclose(finger_width(reference), tabulated, rel_tol=1e-6):
        raise HandError(f"{schematic}: fingers of {finger_width(reference):g} um, "
                        f"the study is tabulated at {tabulated:g} um")

    reference_width = references * match.UNIT_FINGERS * finger_width(reference)
    density = figures[REFERENCE_UA] * 1e-6 / reference_width
    hand = hand_ratio(table, reference.model, reference.length, density,
                      figures[DIODE_V], figures[STEP_V], outputs / references)
    error_pct = (figures[RATIO_STEP] / hand - 1) * 100

    summary = (f"mirror_hand: {CELL} draws {_units(references)} of {reference.name} and {_units(outputs)} of {output.name}, "
               f"{reference.model} L {reference.length:g} um at {density * 1e6:.4g} uA/um, "
               f"drain from {figures[DIODE_V]:.4g} V to {figures[DIODE_V] + figures[STEP_V]:.4g} V")
    failure = None
    if not abs(error_pct) <= limit:
        failure = (f"the bench's ratio {figures[RATIO_STEP]:.6g} at the drain step is {error_pct:+.3g} % "
                   f"off the hand calculation's {hand:.6g}, more than {limit:g} %")
    return {"mirror_hand_ratio": hand, "mirror_hand_error_pct": error_pct}, summary, failure


def _units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    process = os.environ.get("SIGNOFF_PROCESS")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or not process or not temp:
        print("Error: mirror_hand: SIGNOFF_DIR, SIGNOFF_PROCESS and SIGNOFF_TEMP must be set")
        return 1
    try:
        temp_c = float(temp)
    except ValueError:
        print(f"Error: mirror_hand: SIGNOFF_TEMP is not a number: {temp!r}")
        return 1
    if process != PROCESS or temp_c != TEMP_C:
        corner = os.environ.get("SIGNOFF_CORNER", process)
        print(f"mirror_hand: the hand calculation runs at {PROCESS}, {TEMP_C} C only, "
              f"so corner {corner} ({process}, {temp_c:g} C) is not judged")
        return 0

    try:
        table = study.load(STUDY)
    except study.StudyError as error:
        print(f"Error: mirror_hand: {error}")
        return 1
    try:
        figures, summary, failure = judge(Path(folder) / RUN_LOG, table, SCHEMATIC, LAYOUT, LIMITS)
    except HandError as error:
        print(f"Error: mirror_hand: {error}")
        return 1
    except Exception as error:  # a crash is a failure, never a pass
        print(f"Error: mirror_hand: crashed, {type(error).__name__}: {' '.join(str(error).split())}")
        return 1

    print(summary)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"Error: mirror_hand: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
