"""Characterisation of the op-amp outside CI: the dc, noise and loop benches on the
schematic over the specification's operating box, the gm, step and startup benches at
every corner of signoff/opamp_characterise.toml, judged against the rows they feed and
written with a plot of Gm and GBW into doc/opamp.md."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from crossings import CURRENTS, CrossingError, Run, check_unchanged, contents, tree  # noqa: E402

ROOT = crossings.ROOT
CONFIG = "signoff/opamp_characterise.toml"
LIMITS = crossings.LIMITS
PROJECT = crossings.PROJECT
DOC = crossings.DOC
PLOT = ROOT / "doc" / "opamp" / "gm_gbw_vcm.png"
OUT = ROOT / "build" / "characterise"
JOBS = crossings.JOBS
BEGIN = "<!-- begin characterise -->"
END = "<!-- end characterise -->"
MAKE = "make characterise"

# Common-mode steps of the loop and gm benches, 0 V to VDD in steps of VDD/36
STEPS = 36
MID = STEPS // 2
PLOT_CORNERS = ("tt", "ss_hot", "ff_cold")
PROCESSES = ("tt", "ss", "ff")

# The specification's operating box. Resistors and capacitors move together.
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 85.0)
PASSIVES = ("low", "typical", "high")
BOX_ARGUMENTS = ("--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
                 "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES))

# A summary line is printed to six digits like the steps it sums up, so it must
# agree with them to within this
MIN_TOLERANCE = 1e-5
SPREAD_TOLERANCE_PCT = 0.01


def steps(name):
    return {f"{name}_{step}": 1 for step in range(STEPS + 1)}


def crossing_run(name):
    return next(run for run in crossings.RUNS if run.name == name)


# The two common-mode sweeps take most of the time, so they go first
RUNS = (
    Run("loop", "loop", (), {**steps("gbw_mhz"), **steps("pm_deg"), **steps("dc_gain_db"),
                             "gbw_min_mhz": 1, "gbw_spread_pct": 1, "pm_min_deg": 1, "dc_gain_db": 1}),
    Run("gm", "gm", (), {**steps("gm_cc_mhz"), "gm_spread_pct": 1}),
    Run("step", "step", (), {"tau_ns": 1, "slew_vus": 1}),
    crossing_run("startup_10us"),
    Run("offset", "offset", (), {"offset_sweep_uv": 1, "offset_follower_uv": 1}),
    Run("noise", "noise", (), {"vn_10k_nv": 1}),
    Run("psrr", "psrr", (), {"psrr_vdd_1k_db": 1, "psrr_vss_1k_db": 1, "psrr_1k_db": 1}),
    Run("cmrr", "cmrr", (), {"cmrr_db": 1}),
    Run("swing", "swing", (), {"rail_gap_mv": 1}),
    crossing_run("dc"),
)

# Where each run goes: over the box at these passive settings, at every corner of
# the configurations, or at the plot's corners only
BOX_RUNS = {"loop": ("low", "high"), "noise": PASSIVES, "dc": PASSIVES, "psrr": PASSIVES, "cmrr": PASSIVES,
            "swing": PASSIVES}
NAMED_RUNS = ("gm", "step", "startup_10us", "offset")
PLOT_RUNS = ("loop",)

# Files whose state names the run, beside the decks of RUNS
INPUTS = (
    "design/opamp/opamp.spice",
    "design/opamp/sizing.toml",
    "benches/opamp/characterise.py",
    "benches/opamp/crossings.py",
    CONFIG,
    crossings.CONFIG,
    "signoff/opamp.limits.toml",
    "signoff/opamp.toml",
)


@dataclass(frozen=True)
class Row:
    """A [[spec]] row that one of RUNS feeds."""

    name: str
    source: str
    run: Run
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    at: dict


@dataclass(frozen=True)
class Value:
    corner: str
    where: str
    value: float


@dataclass(frozen=True)
class Verdict:
    row: Row
    worst: Value
    met: bool
    left_out: str


@dataclass(frozen=True)
class BoxCorner:
    """One of the operating box's extreme corners."""

    process: str
    vdd: float
    temp: float
    passives: str

    @property
    def name(self):
        return describe(self.process, self.vdd, self.temp, self.passives)


@dataclass(frozen=True)
class Task:
    """One signoff sim run: the run at a corner of the configurations, or, with box,
    at the box corners that --at makes of it."""

    corner: str
    run: Run
    box: tuple = ()

    @property
    def labels(self):
        """The corner names its results carry."""
        return [point.name for point in self.box] if self.box else [self.corner]


# Corners

def config_corners(config):
    """[(corner, file)] of a configuration and of every file it includes. Each file
    is read once and the locked limits go first, as signoff merges them. A corner
    name given in two files raises, as it does in signoff."""
    seen, found = set(), {}

    def read(path):
        path = (ROOT / path).resolve() if not Path(path).is_absolute() else Path(path).resolve()
        if path in seen:
            return []
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from error
        included = data.get("include", [])
        parts = [read(other) for other in ([included] if isinstance(included, str) else included)]
        parts.sort(key=lambda part: not any(source.name.endswith(".limits.toml") for _, source in part))
        return [entry for part in parts for entry in part] + [(corner, path) for corner in data.get("corner", [])]

    for corner, path in read(config):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CrossingError(f"a corner of {path} has no {key}")
        if corner["name"] in found:
            raise CrossingError(f"corner {corner['name']} is named in {found[corner['name']][1]} and in {path}")
        found[corner["name"]] = (corner, path)
    return list(found.values())


def characterise_corners(config=ROOT / CONFIG):
    """The corners to run, as two lists: the locked ones with the configuration's own,
    by process and supply, and those of the other included files (the crossings) as
    they stand."""
    config = Path(config).resolve()
    found = config_corners(config)
    own = [corner for corner, path in found if path == config or path.name.endswith(".limits.toml")]
    others = [corner for corner, path in found if not (path == config or path.name.endswith(".limits.toml"))]
    own.sort(key=lambda corner: (PROCESSES.index(corner["process"]) if corner["process"] in PROCESSES else len(PROCESSES), corner["vdd"]))
    missing = [name for name in PLOT_CORNERS if name not in [corner["name"] for corner in own]]
    if missing:
        raise CrossingError(f"{config} has no corner {', '.join(missing)}, which the plot needs")
    return own, others


def passives(corner):
    """low, typical or high for a corner whose resistors and capacitors move together,
    else None."""
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else None


def describe(process, vdd, temp, setting):
    return f"{process}, {vdd:g} V, {temp:g} °C, R and C {setting}"


def corner_text(corner):
    setting = passives(corner)
    if setting is None:
        return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C, R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}"
    return describe(corner["process"], corner["vdd"], corner["temp"], setting)


def box_bases(corners):
    """{(process, passives): name} of the corner that each process and passive setting
    of the box is run from, the first of the configurations' corners that sets
    nothing else. Supply and temperature come from --at, so the base's own do not
    matter."""
    bases = {}
    for corner in corners:
        setting = passives(corner)
        if setting is None or set(corner) - {"name", "process", "vdd", "temp", "res", "cap"}:
            continue
        bases.setdefault((corner["process"], setting), corner["name"])
    wanted = [(process, setting) for process in PROCESSES for setting in PASSIVES
              if any(setting in settings for settings in BOX_RUNS.values())]
    missing = [f"{process} with R and C {setting}" for process, setting in wanted if (process, setting) not in bases]
    if missing:
        raise CrossingError(f"no corner to run the box from at {', '.join(missing)}")
    return {key: bases[key] for key in wanted}


def box_corners(process, setting):
    return tuple(BoxCorner(process, vdd, temp, setting) for vdd in SUPPLIES for temp in TEMPERATURES)


def plan(corners, runs=RUNS):
    """The signoff sim runs, those that take longest first: each box run from its base
    corners, each named run at every corner, and each plot run at the plot's corners."""
    bases = box_bases(corners)
    tasks = []
    for run in runs:
        if run.name in BOX_RUNS and run.arguments:
            raise CrossingError(f"the {run.name} run sets {' '.join(run.arguments)}, which the box's folder names leave out")
        for (process, setting), base in bases.items():
            if setting in BOX_RUNS.get(run.name, ()):
                tasks.append(Task(base, run, box_corners(process, setting)))
        if run.name in PLOT_RUNS:
            tasks += [Task(name, run) for name in PLOT_CORNERS]
        if run.name in NAMED_RUNS:
            tasks += [Task(corner["name"], run) for corner in corners]
    return tasks


def planned(tasks):
    """{(corner, run name)} of every result the tasks make."""
    return {(label, task.run.name) for task in tasks for label in task.labels}


# Rows

def run_conditions(run):
    """{name: [values]} of the run's --at arguments."""
    found = {}
    words = list(run.arguments)
    for flag, value in zip(words[::2], words[1::2]):
        if flag == "--at":
            name, _, values = value.partition("=")
            found[name] = [float(word) for word in values.split(",")]
    return found


def rows_fed(paths=(LIMITS, PROJECT), runs=RUNS):
    """Every [[spec]] row of the files whose bench is one of `runs`. A row whose
    figure the run does not read, or that asks for mismatch samples, raises."""
    by_bench = {run.bench: run for run in runs}
    rows = []
    for path in paths:
        for name, row in crossings.spec_rows(path).items():
            bench, _, figure = str(row.get("figure", "")).partition(".")
            if bench not in by_bench:
                continue
            run = by_bench[bench]
            if figure not in run.counts:
                raise CrossingError(f"row {name} of {path} wants {row['figure']}, which the {run.name} run does not read")
            if row.get("samples"):
                raise CrossingError(f"row {name} of {path} asks for mismatch samples, which these runs do not make")
            if "min" not in row and "max" not in row:
                raise CrossingError(f"row {name} of {path} has neither min nor max")
            rows.append(Row(name, Path(path).name, run, figure, row.get("min"), row.get("max"), row.get("unit", ""),
                            bool(row.get("stretch", False)), dict(row.get("at", {}))))
    return rows


def margin(row, value):
    """Distance inside the nearer bound, negative past it."""
    room = []
    if row.low is not None:
        room.append(value - row.low)
    if row.high is not None:
        room.append(row.high - value)
    return min(room)


def values_of(row, results):
    """Every value of the row's figure, in the order of the results, with the
    current named for current_pct."""
    values = []
    for result in results:
        if result.run != row.run:
            continue
        numbers = result.figures.get(row.figure)
        if not numbers:
            raise CrossingError(f"{result.corner} {result.run.name} has no {row.figure} for row {row.name}")
        for index, number in enumerate(numbers):
            where = CURRENTS[index] if row.figure == "current_pct" else ""
            values.append(Value(result.corner, where, number))
    return values


def worst(row, values):
    """The value with the least margin, the first of equals."""
    if not values:
        raise CrossingError(f"row {row.name} has no values")
    return min(values, key=lambda value: margin(row, value.value))


def left_out(row):
    """The row's conditions that its run does not cover, as words, or ""."""
    given = run_conditions(row.run)
    missing = []
    for name, wanted in row.at.items():
        wanted = wanted if isinstance(wanted, list) else [wanted]
        others = [value for value in wanted if value not in given.get(name, [])]
        if others:
            missing.append(f"{name} = {', '.join(f'{value:g}' for value in others)}")
    return "; ".join(missing)


def judge_rows(rows, results):
    verdicts = []
    for row in rows:
        chosen = worst(row, values_of(row, results))
        verdicts.append(Verdict(row, chosen, margin(row, chosen.value) >= 0, left_out(row)))
    return verdicts


def check_exit(results, rows):
    """signoff sim exits non-zero exactly when a binding row of its configuration
    misses at one of the results of its run. Any other exit, or a miss it did not
    see, leaves the run undecided and raises. The project's own rows are not in that
    configuration."""
    first = results[0]
    locked = [row for row in rows if row.run == first.run and row.source == LIMITS.name and not row.stretch]
    missed = [row.name for result in results for row in locked for value in result.figures[row.figure] if margin(row, value) < 0]
    where = f"{first.corner} {first.run.name}" if len(results) == 1 else f"{first.run.name} at {'; '.join(result.corner for result in results)}"
    if first.exit_code != 0 and not missed:
        raise CrossingError(f"{where}: signoff sim exited {first.exit_code}, though every row is met")
    if first.exit_code == 0 and missed:
        raise CrossingError(f"{where}: {', '.join(dict.fromkeys(missed))} missed, though signoff sim exited 0")


# Sweeps

def sweep(result, name):
    return [result.figures[f"{name}_{step}"][0] for step in range(STEPS + 1)]


def spread_pct(values):
    if values[MID] <= 0:
        raise CrossingError(f"the value at VDD/2 is {values[MID]:g}, not positive")
    return max(abs(value / values[MID] - 1) for value in values) * 100


def check_summaries(result):
    """The loop and gm runs' summary lines against their steps."""
    figures = result.figures
    if result.run.bench == "loop":
        pairs = [("gbw_min_mhz", min(sweep(result, "gbw_mhz"))), ("pm_min_deg", min(sweep(result, "pm_deg"))),
                 ("dc_gain_db", min(sweep(result, "dc_gain_db")))]
        spreads = [("gbw_spread_pct", spread_pct(sweep(result, "gbw_mhz")))]
    elif result.run.bench == "gm":
        pairs, spreads = [], [("gm_spread_pct", spread_pct(sweep(result, "gm_cc_mhz")))]
    else:
        return
    wrong = [f"{name} {figures[name][0]:g} against {value:g} from the steps" for name, value in pairs
             if not math.isclose(figures[name][0], value, rel_tol=MIN_TOLERANCE)]
    wrong += [f"{name} {figures[name][0]:g} against {value:g} from the steps" for name, value in spreads
              if abs(figures[name][0] - value) > SPREAD_TOLERANCE_PCT]
    if wrong:
        raise CrossingError(f"{result.corner} {result.run.name}: " + ", ".join(wrong))


# The study's plain input stage

def read_study(folder, corners):
    """{corner: (vcm_v, Gm / Gm(VDD/2))} of the plain input stage, from the runs
    that `make input-stage` leaves in folder/CORNER_plain. Each must be there and
    readable, and at the corner's process, temperature and supply."""
    from tilemint import input_stage

    curves = {}
    for corner in corners:
        name = corner["name"]
        if input_stage.CORNERS.get(name) != (corner["process"], float(corner["temp"]), float(corner["vdd"])):
            raise CrossingError(f"the input-stage study has no corner {name} at {corner['process']}, {corner['temp']} C, {corner['vdd']} V")
        log = Path(folder) / f"{name}_plain" / "ngspice.log"
        try:
            found = input_stage.parse_sweep(log.read_text(), *input_stage.CORNERS[name], "plain")
        except (OSError, input_stage.InputStageError) as error:
            raise CrossingError(f"plain input stage at {name}: {error} (`make input-stage` makes these runs)") from error
        curves[name] = (list(found.vcm_v), list(found.gm_ratio()))
    return curves


def study_logs(folder, corners):
    """sha256 of the plain input stage's logs that read_study reads, in corner order."""
    logs = [Path(folder) / f"{corner['name']}_plain" / "ngspice.log" for corner in corners]
    return hashlib.sha256(b"".join(log.read_bytes() for log in logs)).hexdigest()


# The run's name

def inputs(runs=RUNS):
    return sorted(set(INPUTS) | {f"benches/opamp/{run.bench}.sp" for run in runs})


# The page

def cell(number):
    return f"{number:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    return f"at least {row.low:g}{unit}" if row.low is not None else f"at most {row.high:g}{unit}"


def where_text(value, named):
    corner = f"`{value.corner}`" if value.corner in named else value.corner
    return corner + (f", {value.where}" if value.where else "")


def rows_table(verdicts, named):
    lines = ["| Row | Kind | Figure | Limit | Worst | Where | Result |", "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row, chosen = verdict.row, verdict.worst
        name = f"`{row.name}`" + (f" (`signoff/{row.source}`)" if row.source != LIMITS.name else "")
        figure = f"`{row.run.bench}.{row.figure}`" + (f", not at {verdict.left_out}" if verdict.left_out else "")
        result = ("met" if verdict.met else "missed") + (" (stretch)" if row.stretch else "")
        unit = f" {row.unit}" if row.unit else ""
        lines.append(f"| {name} | {'stretch' if row.stretch else 'binding'} | {figure} | {limit_text(row)} "
                     f"| {cell(chosen.value)}{unit} | {where_text(chosen, named)} | {result} |")
    return lines


# (heading, run, figure) of the corner tables
LOOP_COLUMNS = (
    ("GBW least (MHz)", "loop", "gbw_min_mhz"),
    ("GBW spread (%)", "loop", "gbw_spread_pct"),
    ("Phase margin least (deg)", "loop", "pm_min_deg"),
    ("DC gain least (dB)", "loop", "dc_gain_db"),
)
BOX_COLUMNS = (
    ("iq (uA)", "dc", "iq_ua"),
    ("Noise at 10 kHz (nV/rtHz)", "noise", "vn_10k_nv"),
    *LOOP_COLUMNS,
    ("PSRR at 1 kHz (dB)", "psrr", "psrr_1k_db"),
    ("CMRR at 100 Hz (dB)", "cmrr", "cmrr_db"),
    ("Rail gap (mV)", "swing", "rail_gap_mv"),
)
NAMED_COLUMNS = (
    *LOOP_COLUMNS,
    ("Gm spread (%)", "gm", "gm_spread_pct"),
    ("Slew (V/us)", "step", "slew_vus"),
    ("Time constant (ns)", "step", "tau_ns"),
    ("Settling (us)", "startup_10us", "settle_us"),
    ("Currents (%)", "startup_10us", "current_pct"),
    ("Offset at code 32 (uV)", "offset", "offset_sweep_uv"),
)


def figure_cells(label, columns, by_run, wanted):
    """A cell for each column, empty where the plan makes no such result."""
    cells = []
    for _, run, figure in columns:
        if (label, run) in by_run:
            cells.append(crossings.span(by_run[label, run].figures[figure]))
        elif (label, run) in wanted:
            raise CrossingError(f"no result for {label} {run}")
        else:
            cells.append("")
    return cells


def header(first, columns):
    return ["| " + " | ".join([*first, *(heading for heading, _, _ in columns)]) + " |",
            "|" + "---|" * (len(first) + len(columns))]


def box_table(tasks, results):
    """A row for each box corner, by process, passives, supply and temperature."""
    by_run = {(result.corner, result.run.name): result for result in results}
    bases = {point: task.corner for task in tasks for point in task.box}
    order = sorted(bases, key=lambda point: (PROCESSES.index(point.process), PASSIVES.index(point.passives), point.vdd, point.temp))
    lines = header(("Corner", "Run from"), BOX_COLUMNS)
    for point in order:
        cells = [point.name, f"`{bases[point]}`", *figure_cells(point.name, BOX_COLUMNS, by_run, planned(tasks))]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def corners_table(corners, tasks, results):
    by_run = {(result.corner, result.run.name): result for result in results}
    lines = header(("Corner", "Process, VDD, temperature, passives"), NAMED_COLUMNS)
    for corner in corners:
        cells = [f"`{corner['name']}`", corner_text(corner), *figure_cells(corner["name"], NAMED_COLUMNS, by_run, planned(tasks))]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def names(words):
    quoted = [f"`{word}`" for word in words]
    return ", ".join(quoted[:-1]) + " and " + quoted[-1] if len(quoted) > 1 else "".join(quoted)


def counts(tasks):
    """signoff sim runs and the simulations they make."""
    return len(tasks), sum(max(1, len(task.box)) for task in tasks)


def page(main, others, tasks, results, verdicts, plot, study_note, record, seconds, jobs):
    """The lines between the characterise markers."""
    corners = main + others
    runs, simulations = counts(tasks)
    box = len({point for task in tasks for point in task.box})
    loop_box = len({point for task in tasks if task.run.name == "loop" for point in task.box})
    at = " ".join(BOX_ARGUMENTS)
    return [
        "## Characterisation",
        "",
        f"`{MAKE}` runs `benches/opamp/characterise.py`, which simulates the op-amp's schematic over "
        f"the specification's operating box and at the named corners of `{CONFIG}`, judges every row "
        "that its benches feed, and writes this section and its plot.",
        "",
        f"The box spans VDD {SUPPLIES[0]:g} V and {SUPPLIES[-1]:g} V, {TEMPERATURES[0]:g} °C and "
        f"{TEMPERATURES[-1]:g} °C, process tt, ss and ff, and the kit's resistors and capacitors both low, "
        f"both typical or both high, which makes {box} extreme corners. The `dc`, `noise`, `psrr`, `cmrr` and `swing` benches run "
        f"at all of them, and the `loop` bench at the {loop_box} with both passives low or both high. "
        "Each process and passive setting is run from one base corner of the configurations, whose "
        f"supply and temperature `{at}` replaces, so that one `signoff sim` run makes its four box "
        "corners. The table of box corners names the base of each.",
        "",
        "The `gm`, `step`, `offset` and `startup` (with a 10 us ramp) benches run at every named corner, and the "
        f"`loop` bench also at {names(PLOT_CORNERS)} for the plot. The configuration includes "
        f"the locked limits and `{crossings.CONFIG}`, which brings the cell, the `dc` and `startup` "
        "benches and the crossing corners. It adds the other benches, each process at the other "
        "supply, and the base corners that the box lacked. The locked and the configuration's own "
        f"corners are {names(corner['name'] for corner in main)}, and the crossing corners "
        f"{names(corner['name'] for corner in others)} follow them.",
        "",
        f"That is {runs} `signoff sim` runs making {simulations} simulations, {jobs} at a time with one "
        "ngspice thread each, in `build/characterise/CORNER/RUN` for the named corners and "
        "`build/characterise/box/BASE/RUN` for the box.",
        "",
        "A run that fails, a figure that is missing or a line that cannot be read fails the command and "
        "leaves this section alone. So does a box run whose folders or decks are not at the corners "
        "asked for, and a run whose exit disagrees with our own judgement of the locked rows. A binding "
        "row that is missed is written into the table, and the command then fails.",
        "",
        "### Rows",
        "",
        "The worst value of a row is the one with the least room to its nearer bound, over every run "
        "of its bench, at the box corners and the named corners alike.",
        "",
        *rows_table(verdicts, {corner["name"] for corner in corners}),
        "",
        "### Box corners",
        "",
        "The loop bench is not run with typical resistors and capacitors, so those rows have no loop "
        "figures.",
        "",
        *box_table(tasks, results),
        "",
        "### Named corners",
        "",
        "A cell with two numbers gives the least and the greatest of the values printed at that corner. "
        "The currents are the bias current and both pair tails at the end of the 10 us ramp, as a share "
        "of their operating-point values. The loop figures stand at the plot's corners only.",
        "",
        *corners_table(corners, tasks, results),
        "",
        "### Gm and GBW against input common mode",
        "",
        f"![Gm and GBW against input common mode](opamp/{plot.name})",
        "",
        "The upper plots give the `gm` bench's Gm / (2 pi Cc) and the `loop` bench's unity-gain "
        "frequency at every common-mode step, at `tt`, `ss_hot` and `ff_cold`. The lower plots give both "
        "as a share of their value at VDD/2. " + study_note,
        "",
        f"Every figure in this section comes from `{MAKE}` with `{CONFIG}`, each run "
        f"`signoff sim {CONFIG} BENCH --corner CORNER --schematic -j 1`, with `{at}` for the box and "
        f"`--at ramp_us=10` for the startup bench, on {record}. The {runs} runs took {seconds:.0f} s, "
        f"{jobs} at a time.",
    ]


def plot(corners, results, rows, study, path, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_run = {(result.corner, result.run.name): result for result in results}
    named = {corner["name"]: corner for corner in corners}
    bounds = {row.name: row for row in rows}
    figure, axes = plt.subplots(2, len(PLOT_CORNERS), figsize=(11, 6.4), sharex="col", sharey="row")
    for column, name in enumerate(PLOT_CORNERS):
        corner = named[name]
        vcm = [corner["vdd"] * step / STEPS for step in range(STEPS + 1)]
        gm = sweep(by_run[name, "gm"], "gm_cc_mhz")
        gbw = sweep(by_run[name, "loop"], "gbw_mhz")
        top, bottom = axes[0][column], axes[1][column]
        top.plot(vcm, gm, color="C0", label="Gm / (2 pi Cc)")
        top.plot(vcm, gbw, color="C3", label="GBW")
        if "gbw_min" in bounds:
            top.axhline(bounds["gbw_min"].low, color="0.5", linestyle=":", label="gbw_min")
        bottom.plot(vcm, [value / gm[MID] for value in gm], color="C0", label="Gm")
        bottom.plot(vcm, [value / gbw[MID] for value in gbw], color="C3", label="GBW")
        if name in study:
            bottom.plot(*study[name], color="C2", linestyle="--", label="plain stage (study)")
        if "gbw_spread" in bounds:
            for level, label in ((1 - bounds["gbw_spread"].high / 100, "gbw_spread"), (1 + bounds["gbw_spread"].high / 100, None)):
                bottom.axhline(level, color="0.5", linestyle=":", label=label)
        top.set_title(f"{name}: {corner['process']}, {corner['temp']:g} °C, {corner['vdd']:g} V", fontsize=9)
        bottom.set_xlabel("input common mode (V)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("MHz")
    axes[1][0].set_ylabel("share of the value at VDD/2")
    axes[0][0].legend(fontsize=7)
    axes[1][0].legend(fontsize=7)
    crossings.save_figure(figure, path, caption)


# Running

# The first line of each run's deck, as signoff writes it
TITLE = re.compile(r"\*\s*run at (\w+), ([-+]?\d+(?:\.\d*)?) V, ([-+]?\d+(?:\.\d*)?) C(?:, res (\w+), cap (\w+))?\s*", re.I)


def point_folder(base, point):
    """The folder that signoff sim names for one --at point of a corner: the corner,
    then each value it sets, by name, as a float."""
    return f"{base}_temp_{float(point.temp)}_vdd_{float(point.vdd)}"


def check_title(text, point):
    """The deck's first line must name the box corner's process, supply, temperature
    and passives."""
    first = text.splitlines()[0] if text else ""
    match = TITLE.fullmatch(first)
    if match is None:
        raise CrossingError(f"unreadable title line {first!r}")
    process, vdd, temp, res, cap = match.groups()
    found = (process.lower(), float(vdd), float(temp), (res or "typical").lower(), (cap or "typical").lower())
    if found != (point.process, point.vdd, point.temp, point.passives, point.passives):
        raise CrossingError(f"the deck ran at {first.lstrip('* ')!r}, not at {point.name}")


def point_logs(folder, base, points):
    """[(point, log text)] of the runs that signoff sim left in folder for the box
    corners made from base. A folder missing or extra, a deck at another corner and
    an unreadable file raise."""
    wanted = {point_folder(base, point): point for point in points}
    found = {path.name for path in Path(folder).iterdir() if path.is_dir()} if Path(folder).is_dir() else set()
    if found != set(wanted):
        raise CrossingError(f"{folder} holds {', '.join(sorted(found)) or 'no run'}, not {', '.join(sorted(wanted))}")
    logs = []
    for name, point in wanted.items():
        try:
            check_title((Path(folder) / name / "run.sp").read_text(), point)
            logs.append((point, (Path(folder) / name / "run.log").read_text()))
        except OSError as error:
            raise CrossingError(f"{name}: {error}") from error
        except CrossingError as error:
            raise CrossingError(f"{name}: {error}") from error
    return logs


def box_run(task, out_root, config=CONFIG):
    """One signoff sim run of task.run from task.corner over the box, in
    out_root/box/CORNER/RUN, its results read and not yet judged."""
    out = Path(out_root) / "box" / task.corner / task.run.name
    words = crossings.command(task.corner, task.run, out, config) + list(BOX_ARGUMENTS)
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(" ".join(words) + "\n" + done.stdout + done.stderr)
    try:
        return [crossings.Result(point.name, task.run, words, done.returncode, seconds,
                                 crossings.read_figures(text, task.run.counts))
                for point, text in point_logs(out / "spec" / task.run.bench, task.corner, task.box)]
    except CrossingError as error:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise CrossingError(f"{task.corner} {task.run.name} over the box: {error} "
                            f"(signoff sim exited {done.returncode}: {' | '.join(tail)})") from error


def measure(task, out_root, rows):
    if task.box:
        results = box_run(task, out_root)
    else:
        results = [crossings.sim_run(task.corner, task.run, out_root, CONFIG)]
    for result in results:
        check_summaries(result)
    check_exit(results, rows)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"signoff sim runs at a time, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="page that takes the section")
    parser.add_argument("--plot", type=Path, default=PLOT, help="PNG of Gm and GBW against common mode, beside the page")
    parser.add_argument("--study", type=Path, help="folder of `make input-stage` runs, for the plain stage's Gm")
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        main_corners, crossing_corners = characterise_corners()
        corners = main_corners + crossing_corners
        rows = rows_fed()
        tasks = plan(corners)
        plotted = [corner for corner in main_corners if corner["name"] in PLOT_CORNERS]
        study = read_study(options.study, plotted) if options.study else {}
        before, record = contents(inputs()), tree(inputs())
        groups = crossings.parallel(measure, [(task, options.out, rows) for task in tasks], options.jobs)
        results = [result for group in groups for result in group]

        check_unchanged(before, inputs())
        verdicts = judge_rows(rows, results)
        seconds = time.monotonic() - start
        if study:
            study_note = (f"The dashed curve is the plain input stage's Gm of the study, read from `{options.study}`, "
                          f"where `make input-stage` left it (sha256 of its three logs: {study_logs(options.study, plotted)[:16]}).")
        else:
            study_note = "The study's plain input stage is not plotted, because no `--study` folder was given."
        caption = f"made by {MAKE} with {CONFIG} on " + record.replace("`", "")
        plot(corners, results, rows, study, options.plot, caption)
        lines = page(main_corners, crossing_corners, tasks, results, verdicts, options.plot, study_note, record,
                     seconds, options.jobs)
        crossings.write_block(options.doc, lines, BEGIN, END)
    except CrossingError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2

    for task, group in zip(tasks, groups):
        print(f"{task.corner:16} {task.run.name:13} {'box, ' + str(len(group)) + ' corners' if task.box else '':16} "
              f"{group[0].seconds:6.1f} s")
    print()
    for line in worst_lines(verdicts):
        print(line)
    runs, simulations = counts(tasks)
    print(f"{runs} signoff sim runs, {simulations} simulations, {seconds:.0f} s")
    missed = [verdict.row.name for verdict in verdicts if not verdict.met and not verdict.row.stretch]
    if missed:
        print(f"characterise: {', '.join(missed)} missed; the table in {options.doc} says where", file=sys.stderr)
        return 1
    return 0


def worst_lines(verdicts):
    """Each row's worst corner as aligned text for the terminal."""
    table = [("row", "figure", "limit", "worst", "where", "result")]
    for verdict in verdicts:
        row = verdict.row
        unit = f" {row.unit}" if row.unit else ""
        table.append((row.name, f"{row.run.bench}.{row.figure}", limit_text(row), f"{cell(verdict.worst.value)}{unit}",
                      where_text(verdict.worst, ()), ("met" if verdict.met else "missed") + (" (stretch)" if row.stretch else "")))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]) - 1)]
    return ["  ".join(word.ljust(width) for word, width in zip(line, widths)) + "  " + line[-1] for line in table]


if __name__ == "__main__":
    sys.exit(main())
