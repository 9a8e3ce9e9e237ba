"""Corner crossings of the op-amp outside CI: the dc, startup and dip benches on the
schematic at every corner of signoff/opamp_crossings.toml, judged and written as a
table into doc/opamp.md."""

import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/opamp_crossings.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
PROJECT = ROOT / "signoff" / "opamp.toml"
DOC = ROOT / "doc" / "opamp.md"
OUT = ROOT / "build" / "crossings"
JOBS = 3
BEGIN = "<!-- begin crossings -->"
END = "<!-- end crossings -->"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The three current_pct lines of the startup and dip benches, in printed order
CURRENTS = ("bias", "NMOS tail", "PMOS tail")


class CrossingError(RuntimeError):
    """A run failed, or its output or a file we read is not in the expected form."""


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    arguments: tuple
    counts: dict


RUNS = (
    Run("dc", "dc", (), {"iq_ua": 1}),
    Run("startup_10us", "startup", ("--at", "ramp_us=10"), {"bias_ua": 1, "settle_us": 1, "current_pct": 3}),
    Run("startup_10ms", "startup", ("--at", "ramp_us=10000"), {"bias_ua": 1, "settle_us": 1, "current_pct": 3}),
    Run("dip", "dip", (), {"bias_ua": 1, "current_pct": 3, "recover_us": 1}),
)


@dataclass(frozen=True)
class Bar:
    """A row's bounds, applied to one figure of one bench."""

    row: str
    figure: str
    low: float | None
    high: float | None


@dataclass
class Result:
    corner: str
    run: Run
    command: list
    exit_code: int
    seconds: float
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


# Rows and corners

def spec_rows(path):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    return {row["name"]: row for row in rows}


def row_bar(rows, name, figure, path):
    if name not in rows:
        raise CrossingError(f"{path} has no [[spec]] row {name}")
    row = rows[name]
    if "min" not in row and "max" not in row:
        raise CrossingError(f"row {name} of {path} has neither min nor max")
    return Bar(name, figure, row.get("min"), row.get("max"))


def bars(limits=LIMITS, project=PROJECT):
    """Bench -> bars. The dip's currents are held to the startup_currents row, and
    its bias to the bias_op row, like the startup bench's."""
    locked, own = spec_rows(limits), spec_rows(project)
    currents = row_bar(locked, "startup_currents", "current_pct", limits)
    bias = row_bar(own, "bias_op", "bias_ua", project)
    return {
        "dc": [row_bar(locked, "iq", "iq_ua", limits)],
        "startup": [row_bar(locked, "startup", "settle_us", limits), currents, bias],
        "dip": [currents, bias],
    }


def crossing_corners(config=ROOT / CONFIG):
    """The configuration's own corners; the included limits file adds the CI corners."""
    try:
        corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {config}: {error}") from error
    if not corners:
        raise CrossingError(f"{config} names no corner")
    return corners


# Reading a run

def read_figures(text, counts):
    """{name: [values]} of the `name = number` lines, each name printed `counts[name]`
    times. An ngspice error line, a garbled or non-finite value, and a missing or
    extra line raise."""
    errors = [line for line in text.splitlines() if re.match(r"\s*Error\b", line, flags=re.I)]
    if errors:
        raise CrossingError("ngspice reported errors: " + "; ".join(errors[:3]))
    found = {name: [] for name in counts}
    for line in text.splitlines():
        key = line.split("=", 1)[0].strip()
        if key not in counts:
            continue
        match = re.fullmatch(rf"\s*{key}\s*=\s*({_NUMBER})\s*", line)
        if match is None or not math.isfinite(float(match[1])):
            raise CrossingError(f"unreadable figure line: {line!r}")
        found[key].append(float(match[1]))
    wrong = [f"{name} {len(found[name])} times, not {count}" for name, count in counts.items() if len(found[name]) != count]
    if wrong:
        raise CrossingError("figures printed " + ", ".join(wrong))
    return found


def run_log(out, bench):
    """The one ngspice log that signoff sim left for the bench."""
    logs = sorted((Path(out) / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise CrossingError(f"expected one run.log under {Path(out) / 'spec' / bench}, found {len(logs)}")
    return logs[0]


def judge(figures, bench_bars):
    """Misses of each value against its bars, named by figure and, for current_pct, by current."""
    misses = []
    for bar in bench_bars:
        for index, value in enumerate(figures.get(bar.figure, [])):
            what = f"{CURRENTS[index]} current_pct" if bar.figure == "current_pct" else bar.figure
            if bar.low is not None and value < bar.low:
                misses.append(f"{what} {value:.4g} below {bar.low:g} ({bar.row})")
            if bar.high is not None and value > bar.high:
                misses.append(f"{what} {value:.4g} above {bar.high:g} ({bar.row})")
    return misses


# Running

def command(corner, run, out, config=CONFIG):
    return ["signoff", "sim", config, run.bench, "--corner", corner, "--schematic", "-j", "1",
            "--out", str(out), *run.arguments]


def sim_run(corner, run, out_root, config=CONFIG):
    """One signoff sim run in out_root/CORNER/RUN, its figures read and not yet judged."""
    out = Path(out_root) / corner / run.name
    words = command(corner, run, out, config)
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(" ".join(words) + "\n" + done.stdout + done.stderr)
    result = Result(corner, run, words, done.returncode, seconds)
    try:
        result.figures = read_figures(run_log(out, run.bench).read_text(), run.counts)
    except CrossingError as error:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise CrossingError(f"{corner} {run.name}: {error} (signoff sim exited {done.returncode}: {' | '.join(tail)})") from error
    return result


def simulate(corner, run, out_root, bench_bars):
    result = sim_run(corner, run, out_root)
    result.misses = judge(result.figures, bench_bars[run.bench])
    if result.exit_code != 0 and not result.misses:
        result.misses.append(f"signoff sim exited {result.exit_code}")
    return result


def check_runner(jobs, limit=JOBS):
    """signoff must be on PATH, and `jobs` runs at a time 1 to `limit`."""
    if shutil.which("signoff") is None:
        raise CrossingError("signoff is not on PATH")
    if not 1 <= jobs <= limit:
        raise CrossingError(f"jobs must be 1 to {limit}, not {jobs}")


def save_figure(figure, path, caption):
    """Writes a matplotlib figure with its caption along the foot, through a partial
    file, so that a failed run leaves the last plot in place."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.png")
    figure.savefig(partial, dpi=100)
    plt.close(figure)
    partial.replace(path)


def parallel(function, tasks, jobs=JOBS):
    """function(*task) for every task, `jobs` at a time, in the order of the tasks.
    Every CrossingError is gathered, and together they fail the whole set."""
    check_runner(jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *task) for task in tasks]
    results, errors = [], []
    for future in futures:
        try:
            results.append(future.result())
        except CrossingError as error:
            errors.append(str(error))
    if errors:
        raise CrossingError("\n".join(errors))
    return results


def run_all(corners, out_root, jobs=JOBS, bench_bars=None):
    bench_bars = bench_bars or bars()
    tasks = [(corner["name"], run, out_root, bench_bars) for corner in corners for run in RUNS]
    return parallel(simulate, tasks, jobs)


# The record of what the runs read

INPUTS = (
    "design/opamp/opamp.spice",
    "benches/opamp/crossings.py",
    CONFIG,
    "signoff/opamp.limits.toml",
    "signoff/opamp.toml",
)


def inputs(runs=RUNS):
    """The files the runs read, each bench's deck among them."""
    return sorted(set(INPUTS) | {f"benches/opamp/{run.bench}.sp" for run in runs})


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"cannot run git: {error}") from error
    if done.returncode != 0:
        raise CrossingError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def contents(paths):
    """{path: sha256 of its content}. A missing file raises."""
    found = {}
    for path in paths:
        file = ROOT / path
        if not file.is_file():
            raise CrossingError(f"{path} is missing")
        found[path] = hashlib.sha256(file.read_bytes()).hexdigest()
    return found


def digest(paths):
    """sha256 of the files' names and contents."""
    return hashlib.sha256("".join(f"{path} {sha}\n" for path, sha in contents(paths).items()).encode()).hexdigest()


def tree(paths):
    """The commit, or the working tree on it, that the runs read, with the sha256 of
    the files read."""
    files = digest(paths)[:16]
    commit = git("rev-parse", "--short=12", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--", *paths).splitlines()]
    if not changed:
        return f"commit {commit} (sha256 of the files read: {files})"
    return (f"the working tree on commit {commit}, with {', '.join(f'`{path}`' for path in changed)} "
            f"changed or new (sha256 of the files read: {files})")


def check_unchanged(before, paths):
    """A file edited while the runs went on would mix two designs in one table."""
    after = contents(paths)
    changed = [path for path in before if after.get(path) != before[path]]
    if changed:
        raise CrossingError(f"{', '.join(changed)} changed while the runs ran, so they may mix two designs")


# The table

def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"


def table(corners, results):
    """Markdown lines, a row a corner."""
    by_run = {(result.corner, result.run.name): result for result in results}
    lines = [
        "| Corner | iq (uA) | Bias (uA) | Settling, 10 us and 10 ms ramps (us) | Currents, 10 us ramp (%) "
        "| Currents, 10 ms ramp (%) | Currents after the dip (%) | Recovery (us) | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        name = corner["name"]
        try:
            dc, fast, slow, dip = (by_run[name, run.name] for run in RUNS)
        except KeyError as error:
            raise CrossingError(f"no result for {name} {error.args[0][1]}") from error
        misses = [f"{result.run.name}: {miss}" for result in (dc, fast, slow, dip) for miss in result.misses]
        cells = [
            f"`{name}`",
            span(dc.figures["iq_ua"]),
            span(fast.figures["bias_ua"] + slow.figures["bias_ua"] + dip.figures["bias_ua"]),
            span(fast.figures["settle_us"]) + " and " + span(slow.figures["settle_us"]),
            span(fast.figures["current_pct"]),
            span(slow.figures["current_pct"]),
            span(dip.figures["current_pct"]),
            span(dip.figures["recover_us"]),
            "missed: " + "; ".join(misses) if misses else "met",
        ]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def runs_text(record):
    """The sentences that name the run behind each column, and the tree it ran on."""
    return [
        "",
        f"Each figure comes from `signoff sim {CONFIG} BENCH --corner CORNER --schematic`, "
        "with BENCH `dc` for iq, `startup` with `--at ramp_us=10` or `--at ramp_us=10000` "
        "for the two ramps, and `dip` for the dip. "
        "The bias column spans the operating points of the two startup runs and the dip run. "
        f"The runs were made by `make crossings` on {record}.",
    ]


def write_block(doc, lines, begin=BEGIN, end=END):
    """Replaces the text between the markers `begin` and `end` of `doc`."""
    doc = Path(doc)
    if not doc.is_file():
        raise CrossingError(f"{doc} is missing")
    text = doc.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise CrossingError(f"{doc} must hold {begin} and then {end}, once each")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    doc.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"signoff sim runs at a time, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="page that takes the table")
    options = parser.parse_args(argv)

    try:
        corners = crossing_corners()
        paths = inputs()
        before, record = contents(paths), tree(paths)
        results = run_all(corners, options.out, options.jobs)
        check_unchanged(before, paths)
        write_block(options.doc, table(corners, results) + runs_text(record))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    for result in results:
        state = "; ".join(result.misses) if result.misses else "met"
        print(f"{result.corner:16} {result.run.name:13} {result.seconds:6.1f} s  {state}")
    missed = [result for result in results if result.misses]
    if missed:
        print(f"crossings: {len(missed)} of {len(results)} runs missed; the table in {options.doc} says which", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
