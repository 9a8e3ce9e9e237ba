"""Device study: kit transistors characterised against current density, one table a corner.

Each table holds one model at one process corner and temperature, for every length,
drain voltage and source-to-body voltage of the [study] section of
design/opamp/targets.toml. Its rows run over log-spaced drain current densities
(A per um of gate width) and give

| Column | Meaning |
|---|---|
| length_um | drawn gate length |
| vds_v, vsb_v | drain-source and source-body voltage, magnitudes |
| density_a_per_um | drain current per um of total gate width |
| vgs_v | gate-source voltage that sets this density, positive in the sense that turns the device on |
| gm_id | transconductance over drain current, 1/V |
| vdsat_v | saturation voltage, magnitude |
| gds_id | output conductance over drain current, 1/V |
| vth_v | threshold voltage, magnitude |
| cgg_f_per_um | total gate capacitance per um of width |
| noise_floor_v2_um | gate-referred noise PSD times width at the upper study frequency |
| noise_10k_v2_um | the same at 10 kHz, where flicker noise adds |

The device is one instance of nf fingers of finger_width_um, so a table value is per um
of width. The pfet is tabulated in magnitudes with its body at the source, the nfet at
each source-to-body voltage of the study. A density is tabulated at a length only where
every drain and body voltage of the study reaches it with VGS inside VGS_RANGE_V, so
long devices end below the top of the density range.

We refer the noise to the gate as drain current noise over gm squared, rather than
taking ngspice's inoise, because inoise divides by the whole gate-to-drain transfer.
At low densities and 10 MHz the capacitive part of that transfer outweighs gm many
times over, and inoise would come out far too low. The upper frequency gives the
thermal floor for most of the table, but short devices at high densities still carry
flicker noise there.

    python -m tilemint.study [--subset] [--out FOLDER] [--jobs N]

writes MODEL_PROCESS_TEMP.csv per corner (temperature -40 as m40) into build/study, or
tt at 27 C only into build/study/subset with --subset. load() reads a folder of them,
and Table.point interpolates linearly in log density and linearly in VDS and VSB, but
never in length. Anything outside the tables raises StudyError.
"""

import argparse
import math
import os
import re
import time
import tomllib
from bisect import bisect_right
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "opamp" / "targets.toml"

COLUMNS = (
    "length_um", "vds_v", "vsb_v", "density_a_per_um", "vgs_v", "gm_id", "vdsat_v",
    "gds_id", "vth_v", "cgg_f_per_um", "noise_floor_v2_um", "noise_10k_v2_um",
)
FINGERS = 5
# The sweep starts below zero because leaky corners (pfet at ff, 85 C, L = 0.5 um)
# pass 1e-9 A/um at VGS = 0. The top is the nominal supply.
VGS_RANGE_V = (-0.3, 1.8)
VGS_STEP_V = 0.001
DENSITY_TOLERANCE = 0.01
NOISE_10K_HZ = 1e4
GENERATOR = "tilemint.study"
SUBSET_CORNER = ("tt", 27)

_COMMENT = re.compile(
    r"^#\s*written by \S+: model (\w+), process (\w+), temperature (-?\d+(?:\.\d+)?) C\s*$")


class StudyError(RuntimeError):
    """A study table is missing, garbled, or asked for a value outside it."""


@dataclass(frozen=True)
class DevicePoint:
    model: str
    process: str
    temp_c: float
    length_um: float
    density_a_per_um: float
    vds_v: float
    vsb_v: float
    vgs_v: float
    gm_id: float
    vdsat_v: float
    gds_id: float
    vth_v: float
    cgg_f_per_um: float
    noise_floor_v2_um: float
    noise_10k_v2_um: float


# Settings

def read_settings(path=TARGETS):
    """The [study] table of targets.toml, checked for every key the study uses."""
    try:
        section = tomllib.loads(Path(path).read_text())["study"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"no readable [study] table in {path}: {error}") from error
    keys = ("models", "lengths_um", "finger_width_um", "processes", "temps_c", "vds_v",
            "nfet_vsb_v", "density_a_per_um", "points_per_decade", "noise_hz")
    missing = [key for key in keys if key not in section]
    if missing:
        raise StudyError(f"[study] in {path} lacks {', '.join(missing)}")
    low, high = section["density_a_per_um"]
    if not 0 < low < high:
        raise StudyError(f"[study] density_a_per_um must rise from above zero: {low}, {high}")
    if len(section["noise_hz"]) != 2 or section["noise_hz"][0] != NOISE_10K_HZ:
        raise StudyError(f"[study] noise_hz must be [{NOISE_10K_HZ:g}, upper], not {section['noise_hz']}")
    return section


def densities(settings):
    """The log-spaced density grid, rounded as the tables print it."""
    low, high = settings["density_a_per_um"]
    count = round(math.log10(high / low) * settings["points_per_decade"]) + 1
    return [float(f"{value:.6e}") for value in np.geomspace(low, high, count)]


def corner_name(model, process, temp_c):
    return f"{model}_{process}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}"


# Decks

def _polarity(model):
    if model.startswith("nfet"):
        return 1.0
    if model.startswith("pfet"):
        return -1.0
    raise StudyError(f"cannot tell the polarity of model {model!r}")


def _device(model, index):
    return f"@m.x{index}.msky130_fd_pr__{model}"


def _deck_head(model, process, temp_c, settings, shared_gate):
    width = settings["finger_width_um"] * FINGERS
    lines = [f"* device study of {model}, {process}, {temp_c} C",
             f".lib {spice.model_library(process)} {process}",
             f".temp {temp_c}",
             "Vdd dd 0 0", "Vb b 0 0"]
    if shared_gate:
        lines.append("Vg g 0 0")
    for index, length in enumerate(settings["lengths_um"], 1):
        gate = "g" if shared_gate else f"g{index}"
        if not shared_gate:
            lines += [f"Vg{index} g{index} 0 dc 0 ac 1",
                      f"Vs{index} dd d{index} 0",
                      f"H{index} n{index} 0 Vs{index} 1"]
        drain = "dd" if shared_gate else f"d{index}"
        lines.append(f"X{index} {drain} {gate} 0 b sky130_fd_pr__{model} "
                     f"w={width:g} l={length:g} nf={FINGERS}")
    return lines


def _bias_pairs(model, settings):
    vsbs = settings["nfet_vsb_v"] if _polarity(model) > 0 else [0.0]
    return [(vds, vsb) for vds in settings["vds_v"] for vsb in vsbs]


def sweep_deck(model, process, temp_c, settings):
    """DC sweeps of VGS with all lengths on one gate, one data file per (VDS, VSB)."""
    sign = _polarity(model)
    lengths = settings["lengths_um"]
    ids = " ".join(f"{_device(model, k)}[id]" for k in range(1, len(lengths) + 1))
    low, high = VGS_RANGE_V
    lines = _deck_head(model, process, temp_c, settings, shared_gate=True) + [".control", f"save {ids}"]
    for pair, (vds, vsb) in enumerate(_bias_pairs(model, settings)):
        lines += [f"alter Vdd dc = {sign * vds:g}", f"alter Vb dc = {-sign * vsb:g}",
                  f"dc Vg {sign * low:g} {sign * high:g} {sign * VGS_STEP_V:g}",
                  f"wrdata sweep{pair}.txt {ids}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_sweep(path, count, sign):
    """VGS in the sense that turns the device on, and |ID| of count devices, from one
    wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"unreadable sweep data {path}: {error}") from error
    expected = round((VGS_RANGE_V[1] - VGS_RANGE_V[0]) / VGS_STEP_V) + 1
    if data.shape != (expected, 2 * count) or not np.all(np.isfinite(data)):
        raise StudyError(f"sweep data {path} has shape {data.shape}, expected ({expected}, {2 * count})")
    return sign * data[:, 0], np.abs(data[:, 1::2])


def gate_voltages(vgs, current, width, targets):
    """VGS for each target density, None where the sweep does not reach it. Only the
    part of the sweep where the current rises monotonically up to the top is used,
    which leaves out leakage that grows again at negative VGS."""
    density = current / width
    rising = np.diff(density) > 0
    start = len(rising)
    while start > 0 and rising[start - 1]:
        start -= 1
    log_density = np.log(density[start:])
    found = []
    for target in targets:
        inside = log_density[0] <= math.log(target) <= log_density[-1]
        found.append(round(float(np.interp(math.log(target), log_density, vgs[start:])), 6) if inside else None)
    return found


def point_deck(model, process, temp_c, settings, bias):
    """op and noise at each (pair, density) with one gate source a length.
    bias[pair][density index] lists VGS per length, None where not tabulated."""
    sign = _polarity(model)
    low_hz, high_hz = settings["noise_hz"]
    lines = _deck_head(model, process, temp_c, settings, shared_gate=False) + [".control"]
    for pair, (vds, vsb) in enumerate(_bias_pairs(model, settings)):
        lines += [f"alter Vdd dc = {sign * vds:g}", f"alter Vb dc = {-sign * vsb:g}"]
        for step, gates in enumerate(bias[pair]):
            active = [(k, v) for k, v in enumerate(gates, 1) if v is not None]
            if not active:
                continue
            lines += [f"alter Vg{k} dc = {sign * v:.6f}" for k, v in active]
            lines.append("op")
            for k, _ in active:
                device = _device(model, k)
                values = " ".join(f"$&{device}[{name}]" for name in ("id", "gm", "gds", "vdsat", "vth", "cgg"))
                lines.append(f"echo op {pair} {step} {k} {values}")
            for k, _ in active:
                lines += [f"noise v(n{k}) Vg{k} lin 2 {low_hz:g} {high_hz:g}",
                          f"echo noise {pair} {step} {k} $&noise1.onoise_spectrum",
                          "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_points(text):
    """`op` and `noise` echo lines keyed by (kind, pair, step, length index)."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("op", "noise"):
            continue
        try:
            key = (fields[0], *map(int, fields[1:4]))
            values = [float(field) for field in fields[4:]]
        except ValueError as error:
            raise StudyError(f"unreadable study line: {line!r}") from error
        if len(values) != (6 if fields[0] == "op" else 2) or not all(map(math.isfinite, values)):
            raise StudyError(f"unreadable study line: {line!r}")
        if key in found:
            raise StudyError(f"study line printed twice: {line!r}")
        found[key] = values
    return found


# One corner

def run_corner(model, process, temp_c, settings, folder):
    """All rows of one (model, process, temperature), as tuples in COLUMNS order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep*.txt"):
        old.unlink()
    lengths = settings["lengths_um"]
    width = settings["finger_width_um"] * FINGERS
    targets = densities(settings)
    pairs = _bias_pairs(model, settings)

    # VGS of each target density
    spice.run(sweep_deck(model, process, temp_c, settings), folder, "sweep.sp")
    reach = {}
    for pair in range(len(pairs)):
        vgs, currents = read_sweep(folder / f"sweep{pair}.txt", len(lengths), _polarity(model))
        for k in range(len(lengths)):
            reach[pair, k] = gate_voltages(vgs, currents[:, k], width, targets)

    # Densities every bias pair reaches, per length
    tabulated = []
    for k, length in enumerate(lengths):
        steps = [i for i in range(len(targets)) if all(reach[p, k][i] is not None for p in range(len(pairs)))]
        if len(steps) < 2:
            raise StudyError(f"{model} {process} {temp_c} C, L = {length} um: fewer than two "
                             f"densities reached with VGS in {VGS_RANGE_V} V")
        tabulated.append(set(steps))
    bias = [[[reach[p, k][i] if i in tabulated[k] else None for k in range(len(lengths))]
             for i in range(len(targets))] for p in range(len(pairs))]

    # Operating point and noise
    found = read_points(spice.run(point_deck(model, process, temp_c, settings, bias), folder, "points.sp"))
    rows = []
    for p, (vds, vsb) in enumerate(pairs):
        for k, length in enumerate(lengths):
            for i in sorted(tabulated[k]):
                where = f"{model} {process} {temp_c} C, L = {length} um, VDS = {vds} V, VSB = {vsb} V"
                try:
                    current, gm, gds, vdsat, vth, cgg = found["op", p, i, k + 1]
                    noise_10k, noise_floor = found["noise", p, i, k + 1]
                except KeyError as error:
                    raise StudyError(f"{where}, density {targets[i]:.3e} A/um: no figures printed") from error
                current = abs(current)
                simulated = current / width
                if abs(simulated / targets[i] - 1) > DENSITY_TOLERANCE:
                    raise StudyError(f"{where}: simulated density {simulated:.4e} A/um misses "
                                     f"the target {targets[i]:.4e} A/um by more than {DENSITY_TOLERANCE:.0%}")
                rows.append((length, vds, vsb, targets[i], bias[p][i][k], gm / current, abs(vdsat),
                             gds / current, abs(vth), cgg / width,
                             (noise_floor / gm) ** 2 * width, (noise_10k / gm) ** 2 * width))
    return rows


def _run_job(job):
    model, process, temp_c, settings, folder = job
    return run_corner(model, process, temp_c, settings, folder)


def write_table(path, model, process, temp_c, rows):
    lines = [f"# written by {GENERATOR}: model {model}, process {process}, temperature {temp_c:g} C",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{value:g}" if index < 3 else f"{value:.6e}" for index, value in enumerate(row)))
    Path(path).write_text("\n".join(lines) + "\n")


def run_study(out, subset=False, jobs=None):
    """Runs every corner (tt at 27 C only with subset) and writes the tables into out.
    No table is written unless every corner ran."""
    spice.ngspice_path()
    settings = read_settings()
    out = Path(out)
    if subset:
        corners = [(model, *SUBSET_CORNER) for model in settings["models"]]
    else:
        corners = [(model, process, temp) for model in settings["models"]
                   for process in settings["processes"] for temp in settings["temps_c"]]
    # Old tables go first, so that a failed run leaves none behind
    for old in out.glob("*.csv"):
        with old.open() as file:
            if file.readline().startswith(f"# written by {GENERATOR}:"):
                old.unlink()
    jobs_list = [(model, process, temp, settings, out / "runs" / corner_name(model, process, temp))
                 for model, process, temp in corners]
    workers = min(jobs or os.cpu_count() or 1, len(jobs_list))
    if workers == 1:
        results = [_run_job(job) for job in jobs_list]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(_run_job, jobs_list))
    written = []
    for (model, process, temp), rows in zip(corners, results):
        path = out / f"{corner_name(model, process, temp)}.csv"
        write_table(path, model, process, temp, rows)
        written.append((path, len(rows)))
    return written


# Reading the tables

@dataclass
class _Corner:
    """One table as arrays. grids and values are keyed by length, values as
    (vds, vsb, density, column) arrays of the columns after density_a_per_um."""
    name: str
    lengths: list
    vds: list
    vsb: list
    grids: dict
    values: dict


def _read_table(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise StudyError(f"{path}: too short to be a study table")
    comment = _COMMENT.match(lines[0])
    if comment is None:
        raise StudyError(f"{path}: first line does not name the model, process and temperature: {lines[0]!r}")
    model, process, temp = comment.groups()
    temp = float(temp)
    temp = int(temp) if temp.is_integer() else temp
    if tuple(field.strip() for field in lines[1].split(",")) != COLUMNS:
        raise StudyError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError as error:
            raise StudyError(f"{path} line {number}: not a number: {line!r}") from error
        if not all(map(math.isfinite, row)):
            raise StudyError(f"{path} line {number}: not finite: {line!r}")
        rows.append(row)
    return (model, process, temp), rows


def _grid(path, key, rows):
    """Checks that the rows fill a grid and returns it as a _Corner."""
    name = f"{key[0]} {key[1]} {key[2]} C"
    lengths = sorted({row[0] for row in rows})
    vds = sorted({row[1] for row in rows})
    vsb = sorted({row[2] for row in rows})
    every = sorted({row[3] for row in rows})
    if lengths[0] <= 0 or every[0] <= 0:
        raise StudyError(f"{path}: lengths and densities must be positive")
    by_point = {}
    for row in rows:
        if row[:4] in by_point:
            raise StudyError(f"{path}: point {row[:4]} appears twice")
        by_point[row[:4]] = row[4:]
    if len(every) > 2:
        ratios = np.diff(np.log(every))
        if np.ptp(ratios) > 1e-3 * ratios.mean():
            raise StudyError(f"{path}: densities are not log-spaced, a grid point is missing")
    grids, values = {}, {}
    for length in lengths:
        found = sorted({row[3] for row in rows if row[0] == length})
        if len(found) < 2:
            raise StudyError(f"{path}: L = {length} um has fewer than two densities")
        start = every.index(found[0])
        if found != every[start:start + len(found)]:
            raise StudyError(f"{path}: L = {length} um misses a density inside its range")
        array = np.empty((len(vds), len(vsb), len(found), len(COLUMNS) - 4))
        for a, drain in enumerate(vds):
            for b, body in enumerate(vsb):
                for c, density in enumerate(found):
                    point = (length, drain, body, density)
                    if point not in by_point:
                        raise StudyError(f"{path}: grid point L = {length} um, VDS = {drain} V, "
                                         f"VSB = {body} V, density {density:g} A/um is missing")
                    array[a, b, c] = by_point[point]
        grids[length] = np.array(found)
        values[length] = array
    return _Corner(name, lengths, vds, vsb, grids, values)


def _bracket(axis, value, what, where):
    """Index and weight of value between two tabulated axis values; exact on a grid value."""
    for index, grid in enumerate(axis):
        if math.isclose(value, grid, rel_tol=1e-9, abs_tol=1e-12):
            return index, 0.0
    if len(axis) < 2 or not axis[0] < value < axis[-1]:
        raise StudyError(f"{where}: {what} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    index = bisect_right(axis, value) - 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def _blend(array, index, weight):
    """Linear blend along the first axis of array."""
    if weight == 0.0:
        return array[index]
    return (1 - weight) * array[index] + weight * array[index + 1]


class Table:
    """Every study table of one folder."""

    def __init__(self, corners):
        self._corners = corners

    def corners(self):
        return set(self._corners)

    def _column_set(self, model, process, temp_c, length_um, vds_v, vsb_v):
        """The corner's name, densities and the columns against density at (vds, vsb)."""
        key = (model, process, temp_c)
        if key not in self._corners:
            raise StudyError(f"no study table for {model} at {process}, {temp_c} C; "
                             f"tabulated: {sorted(self._corners)}")
        corner = self._corners[key]
        length = next((grid for grid in corner.lengths if math.isclose(grid, length_um, rel_tol=1e-9)), None)
        if length is None:
            raise StudyError(f"{corner.name}: L = {length_um} um is not a tabulated length {corner.lengths}")
        where = f"{corner.name}, L = {length:g} um"
        a, u = _bracket(corner.vds, vds_v, "VDS", where)
        b, w = _bracket(corner.vsb, vsb_v, "VSB", where)
        array = corner.values[length]
        columns = _blend(_blend(array, a, u), b, w)
        return f"{where}, VDS = {vds_v:g} V, VSB = {vsb_v:g} V", corner.grids[length], columns

    def point(self, model, process, temp_c, length_um, density_a_per_um, vds_v, vsb_v=0.0):
        where, grid, columns = self._column_set(model, process, temp_c, length_um, vds_v, vsb_v)
        if not density_a_per_um > 0:
            raise StudyError(f"{where}: density {density_a_per_um} A/um is not positive")
        c, t = _bracket(list(np.log(grid)), math.log(density_a_per_um), "log density", where)
        figures = _blend(columns, c, t)
        return DevicePoint(model, process, temp_c, length_um, density_a_per_um, vds_v, vsb_v,
                           *(float(value) for value in figures))

    def density_for(self, model, process, temp_c, length_um, vds_v, vsb_v=0.0, *, gm_id=None, vgs_v=None):
        """The density at which gm/ID or VGS takes the given value. A value met at two
        densities is refused."""
        if (gm_id is None) == (vgs_v is None):
            raise StudyError("density_for takes exactly one of gm_id and vgs_v")
        where, grid, columns = self._column_set(model, process, temp_c, length_um, vds_v, vsb_v)
        name, target = ("gm/ID", gm_id) if gm_id is not None else ("VGS", vgs_v)
        curve = columns[:, COLUMNS.index("gm_id" if gm_id is not None else "vgs_v") - 4]
        log_grid = np.log(grid)
        hits = set()
        for i in range(len(grid) - 1):
            low, high = sorted((curve[i], curve[i + 1]))
            if low <= target <= high and low < high:
                t = (target - curve[i]) / (curve[i + 1] - curve[i])
                hits.add(float(math.exp(log_grid[i] + t * (log_grid[i + 1] - log_grid[i]))))
        if not hits:
            raise StudyError(f"{where}: {name} {target:g} is outside the table "
                             f"({curve.min():g} to {curve.max():g})")
        if max(hits) > min(hits) * (1 + 1e-9):
            raise StudyError(f"{where}: {name} {target:g} is met at more than one density")
        return min(hits)


def load(folder):
    """Reads every *.csv study table in folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"study folder {folder} does not exist")
    paths = sorted(folder.glob("*.csv"))
    if not paths:
        raise StudyError(f"no study table (*.csv) in {folder}")
    corners = {}
    for path in paths:
        key, rows = _read_table(path)
        if key in corners:
            raise StudyError(f"{path}: a second table for {key}")
        corners[key] = _grid(path, key, rows)
    return Table(corners)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tilemint.study", description=__doc__.splitlines()[0])
    parser.add_argument("--subset", action="store_true", help="tt at 27 C only")
    parser.add_argument("--out", type=Path, help="folder for the tables (build/study or build/study/subset)")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (one a core by default)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = args.out or Path("build/study/subset" if args.subset else "build/study")
    start = time.monotonic()
    for path, count in run_study(out, subset=args.subset, jobs=args.jobs):
        print(f"{path}: {count} points")
    print(f"study done in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
