"""Mismatch of the op-amp outside CI: the untrimmed offset and the loop over 40 fixed-seed
samples at tt on the schematic, against the sizing's sigma(Vos) and trim reach, written
with a histogram into doc/opamp.md."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from crossings import CrossingError, check_unchanged, contents, read_figures, tree, write_block  # noqa: E402

ROOT = crossings.ROOT
CONFIG = "signoff/opamp_characterise.toml"
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
DOC = crossings.DOC
PLOT = ROOT / "doc" / "opamp" / "offset_samples.png"
OUT = ROOT / "build" / "mismatch"
BEGIN = "<!-- begin mismatch -->"
END = "<!-- end mismatch -->"

CORNER = "tt"
SAMPLES = 40
JOBS = 3

# 40 samples give sigma within about 25 % at two sigma, so a measured sigma outside
# these shares of the sizing's fails
RATIO_BOUNDS = (0.7, 1.4)


@dataclass(frozen=True)
class Bench:
    name: str
    counts: dict


OFFSET = Bench("offset", {"offset_sweep_uv": 1, "offset_follower_uv": 1})
LOOP = Bench("loop", {"gbw_min_mhz": 1, "gbw_spread_pct": 1, "pm_min_deg": 1, "dc_gain_db": 1})

# Loop figures in the table: (figure, words, unit, the worse side)
LOOP_FIGURES = (
    ("gbw_min_mhz", "least GBW", "MHz", "least"),
    ("gbw_spread_pct", "GBW spread", "%", "largest"),
    ("pm_min_deg", "least phase margin", "deg", "least"),
    ("dc_gain_db", "least DC gain", "dB", "least"),
)

INPUTS = (
    "design/opamp/opamp.spice",
    "design/opamp/sizing.toml",
    "benches/opamp/mismatch.py",
    "benches/opamp/crossings.py",
    "benches/opamp/offset.sp",
    "benches/opamp/loop.sp",
    CONFIG,
    "signoff/opamp.limits.toml",
)


@dataclass(frozen=True)
class Sample:
    """One run: seed 0 is the nominal run without mismatch."""

    seed: int
    figures: dict


# Statistics

def finite(values, what):
    values = list(values)
    bad = [value for value in values
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise CrossingError(f"{what}: not a finite figure: {bad[0]!r}")
    return values


def mean(values, what="values"):
    values = finite(values, what)
    if not values:
        raise CrossingError(f"{what}: no values")
    return sum(values) / len(values)


def sigma(values, what="values"):
    """The sample standard deviation, with n - 1."""
    values = finite(values, what)
    if len(values) < 2:
        raise CrossingError(f"{what}: a standard deviation needs two values, got {len(values)}")
    centre = mean(values, what)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def ratio_holds(ratio, bounds=RATIO_BOUNDS):
    low, high = bounds
    return low <= finite([ratio], "sigma ratio")[0] <= high


def past_reach(samples, reach_uv):
    """Samples whose untrimmed offset is farther from zero than the reach, in seed order."""
    reach = finite([reach_uv], "trim reach")[0]
    if reach <= 0:
        raise CrossingError(f"the trim reach must be positive, not {reach}")
    return [sample for sample in samples if abs(sample.figures["offset_sweep_uv"]) > reach]


def extreme(samples, figure, side):
    """The sample with the least or largest value of figure; the lower seed wins a tie."""
    if side not in ("least", "largest"):
        raise CrossingError(f"unknown side {side!r}")
    if not samples:
        raise CrossingError(f"no samples of {figure}")
    sign = 1 if side == "least" else -1
    return min(samples, key=lambda sample: (sign * sample.figures[figure], sample.seed))


# The sizing's prediction

def prediction(path=SIZING, corner=CORNER):
    """(sigma(Vos), trim reach), both in uV, of the sizing at the corner."""
    try:
        table = tomllib.loads(Path(path).read_text())["predicted"][corner]
        values = finite([table["offset_sigma_mv"], table["trim_reach_mv"]], f"{Path(path).name} [predicted.{corner}]")
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"no offset_sigma_mv and trim_reach_mv in [predicted.{corner}] of {path}: {error}") from error
    if min(values) <= 0:
        raise CrossingError(f"[predicted.{corner}] of {path} holds a figure that is not positive")
    return values[0] * 1e3, values[1] * 1e3


# Reading the runs

SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.I | re.M)
SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d)\s*$", re.I | re.M)


def corner_title(corner):
    """The first line that signoff writes into a deck run at the corner."""
    passives = f", res {corner['res']}, cap {corner['cap']}" if "res" in corner else ""
    return f"* run at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def read_run(folder, bench, title, seed):
    """The figures of one run folder, after checking its title, its mismatch switch
    and, for a sample, its seed. Seed 0 is the run without mismatch, whose deck keeps
    signoff's seed line but switches mismatch off. A bench's post script prints its
    figures into post.log, which is read after run.log."""
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
        if (folder / "post.log").is_file():
            log += (folder / "post.log").read_text()
    except OSError as error:
        raise CrossingError(f"{folder.name}: {error}") from error
    first = deck.splitlines()[0].strip() if deck else ""
    if first != title:
        raise CrossingError(f"{folder.name}: the deck ran at {first!r}, not {title!r}")
    switches = sorted(set(SWITCH.findall(deck)))
    if switches != ["1" if seed else "0"]:
        raise CrossingError(f"{folder.name}: the deck sets MC_MM_SWITCH to {', '.join(switches) or 'nothing'}, "
                            f"not {'1' if seed else '0'}")
    seeds = [int(found) for found in SEED.findall(deck)]
    if seed and seeds != [seed]:
        raise CrossingError(f"{folder.name}: the deck sets seed {seeds or 'none'}, not {seed}")
    try:
        figures = read_figures(log, bench.counts)
    except CrossingError as error:
        raise CrossingError(f"{folder.name}: {error}") from error
    return Sample(seed, {name: values[0] for name, values in figures.items()})


def read_samples(out, bench, corner, count=SAMPLES):
    """[samples by seed] from the folders that signoff sim left for the bench. A
    folder missing or extra, a run at another corner or seed, and a garbled or missing
    figure raise. signoff sim also runs the corner without mismatch when a row reads
    the bench, so that folder may stand beside them and is left alone."""
    folder = Path(out) / "spec" / bench.name
    name = corner["name"]
    wanted = {f"{name}_sample_{seed}": seed for seed in range(1, count + 1)}
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    missing, extra = sorted(set(wanted) - found), sorted(found - set(wanted) - {name})
    if missing or extra:
        raise CrossingError(f"{folder} lacks {', '.join(missing) or 'nothing'} and holds {', '.join(extra) or 'nothing'} besides")
    title = corner_title(corner)
    return [read_run(folder / run, bench, title, seed) for run, seed in wanted.items()]


def read_nominal(out, bench, corner):
    """The one run without mismatch that signoff sim left for the bench."""
    folder = Path(out) / "spec" / bench.name
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if found != [corner["name"]]:
        raise CrossingError(f"{folder} holds {', '.join(found) or 'no run'}, not {corner['name']} alone")
    return read_run(folder / corner["name"], bench, corner_title(corner), 0)


def limits_corner(name=CORNER, path=crossings.LIMITS):
    corners = [corner for corner in tomllib.loads(Path(path).read_text()).get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise CrossingError(f"expected one corner {name} in {Path(path).name}, found {len(corners)}")
    return corners[0]


# Running

def command(bench, out, count=SAMPLES, jobs=JOBS, config=CONFIG, corner=CORNER):
    """signoff sim of the bench over `count` samples, or without mismatch when count
    is 0, at the corner, or at every corner of the configuration when corner is None."""
    where = ["--corner", corner] if corner else []
    return ["signoff", "sim", config, bench.name, *where, "--schematic", "--samples", str(count), "-j", str(jobs), "--out", str(out)]


def sim_run(bench, out, count, jobs, read, config=CONFIG, corner=CORNER):
    """One signoff sim run into out, read by read(out). Its exit code is not read,
    since a sample past a row exits non-zero; the figures are."""
    words = command(bench, out, count, jobs, config, corner)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff_sim.log").write_text(" ".join(words) + "\n" + done.stdout + done.stderr)
    try:
        return read(out)
    except CrossingError as error:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise CrossingError(f"{bench.name}: {error} (signoff sim exited {done.returncode}: {' | '.join(tail)})") from error


def simulate(bench, out_root, count=SAMPLES, jobs=JOBS):
    """(nominal, [samples by seed]) of the bench, in out_root/BENCH/nominal and out_root/BENCH/samples."""
    corner = limits_corner()
    nominal = sim_run(bench, Path(out_root) / bench.name / "nominal", 0, 1, lambda out: read_nominal(out, bench, corner))
    samples = sim_run(bench, Path(out_root) / bench.name / "samples", count, jobs,
                      lambda out: read_samples(out, bench, corner, count))
    return nominal, samples


# Judging

@dataclass(frozen=True)
class Verdict:
    nominal_uv: float
    mean_uv: float
    sigma_uv: float
    predicted_sigma_uv: float
    ratio: float
    reach_uv: float
    past: list
    largest: Sample

    @property
    def met(self):
        return ratio_holds(self.ratio) and not self.past


def judge(nominal, samples, predicted_sigma_uv, reach_uv):
    offsets = [sample.figures["offset_sweep_uv"] for sample in samples]
    measured = sigma(offsets, "offset_sweep_uv")
    largest = max(samples, key=lambda sample: (abs(sample.figures["offset_sweep_uv"]), -sample.seed))
    return Verdict(nominal.figures["offset_sweep_uv"], mean(offsets), measured, predicted_sigma_uv,
                   measured / predicted_sigma_uv, reach_uv, past_reach(samples, reach_uv), largest)


def verdict_lines(verdict):
    low, high = RATIO_BOUNDS
    lines = [f"sigma of the untrimmed offset {verdict.sigma_uv:.0f} uV over {SAMPLES} samples, "
             f"{verdict.ratio:.3f} of the sizing's {verdict.predicted_sigma_uv:.0f} uV "
             f"({'inside' if ratio_holds(verdict.ratio) else 'outside'} {low} to {high})"]
    for sample in verdict.past:
        lines.append(f"sample {sample.seed}: offset {sample.figures['offset_sweep_uv']:.0f} uV is past "
                     f"the trim reach of {verdict.reach_uv:.0f} uV")
    return lines


# The page

def cell(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def offset_table(verdict):
    low, high = RATIO_BOUNDS
    past = ", ".join(f"sample {sample.seed} ({sample.figures['offset_sweep_uv']:.0f} uV)" for sample in verdict.past) or "none"
    return [
        "| Figure | Value |",
        "|---|---|",
        f"| Offset without mismatch | {verdict.nominal_uv:.0f} uV |",
        f"| Mean over the samples | {verdict.mean_uv:.0f} uV |",
        f"| σ over the samples | {verdict.sigma_uv:.0f} uV |",
        f"| σ(Vos) of the sizing | {verdict.predicted_sigma_uv:.0f} uV |",
        f"| Ratio, held to {low} to {high} | {verdict.ratio:.3f} |",
        f"| Largest offset | {verdict.largest.figures['offset_sweep_uv']:.0f} uV (sample {verdict.largest.seed}) |",
        f"| Trim reach of the sizing | ±{verdict.reach_uv:.0f} uV |",
        f"| Samples past the reach | {past} |",
    ]


def loop_table(nominal, samples):
    lines = ["| Figure | Without mismatch | Mean | σ | Least (sample) | Largest (sample) |",
             "|---|---|---|---|---|---|"]
    for figure, words, unit, _ in LOOP_FIGURES:
        values = [sample.figures[figure] for sample in samples]
        least, largest = extreme(samples, figure, "least"), extreme(samples, figure, "largest")
        lines.append(f"| {words} ({unit}) | {cell(nominal.figures[figure])} | {cell(mean(values))} | {cell(sigma(values))} "
                     f"| {cell(least.figures[figure])} ({least.seed}) | {cell(largest.figures[figure])} ({largest.seed}) |")
    return lines


def sample_table(offsets, loops):
    lines = ["| Sample | Offset (uV) | Least GBW (MHz) | GBW spread (%) | Least PM (deg) |", "|---|---|---|---|---|"]
    for offset, loop in zip(offsets, loops):
        figures = loop.figures
        lines.append(f"| {offset.seed} | {offset.figures['offset_sweep_uv']:.0f} | {figures['gbw_min_mhz']:.3f} "
                     f"| {figures['gbw_spread_pct']:.2f} | {figures['pm_min_deg']:.2f} |")
    return lines


def page(verdict, loop_nominal, loop_samples, offset_samples, record, seconds, plot):
    return [
        "",
        f"`make mismatch` runs `benches/opamp/mismatch.py`, and `make characterise` runs it after the corners. It simulates the offset and loop "
        f"benches on the schematic at tt over {SAMPLES} mismatch samples with the fixed seeds 1 to {SAMPLES}, at trim "
        "code 32, and holds the spread of the untrimmed offset against the sizing's σ(Vos). A measured σ outside "
        f"{RATIO_BOUNDS[0]} to {RATIO_BOUNDS[1]} of the prediction fails the run, and so does any sample whose offset is "
        "past the trim reach that the sizing predicts at tt.",
        "",
        *offset_table(verdict),
        "",
        f"![Untrimmed offset over {SAMPLES} samples]({plot})",
        "",
        "The same samples on the loop bench give the spread of the loop's figures under mismatch.",
        "",
        *loop_table(loop_nominal, loop_samples),
        "",
        "<details><summary>Each sample</summary>",
        "",
        *sample_table(offset_samples, loop_samples),
        "",
        "</details>",
        "",
        f"Every figure in this section comes from `signoff sim {CONFIG} BENCH --corner {CORNER} --schematic "
        f"--samples {SAMPLES}` with BENCH `offset` and `loop`, and the same without `--samples` for the figures "
        f"without mismatch, run by `benches/opamp/mismatch.py` on {record}. The four runs took {seconds:.0f} s.",
    ]


def histogram(verdict, samples, path, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = [sample.figures["offset_sweep_uv"] / 1e3 for sample in samples]
    figure, axis = plt.subplots(figsize=(7, 3.8))
    axis.hist(offsets, bins=16, color="C0", alpha=0.8, label=f"{len(offsets)} samples")
    width = (max(offsets) - min(offsets)) / 16 or 0.1
    centre, spread = verdict.mean_uv / 1e3, verdict.predicted_sigma_uv / 1e3
    grid = [centre - 4 * spread + index * spread / 25 for index in range(201)]
    density = [len(offsets) * width / (spread * math.sqrt(2 * math.pi)) * math.exp(-0.5 * ((x - centre) / spread) ** 2) for x in grid]
    axis.plot(grid, density, color="C3", label="sizing's σ(Vos) about the mean")
    axis.axvline(verdict.nominal_uv / 1e3, color="0.3", linestyle="--", label="without mismatch")
    for sign in (-1, 1):
        axis.axvline(sign * verdict.reach_uv / 1e3, color="0.5", linestyle=":", label="trim reach" if sign > 0 else None)
    axis.set_xlabel("untrimmed input offset at code 32 (mV)")
    axis.set_ylabel("samples")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    crossings.save_figure(figure, path, caption)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="page that takes the section")
    parser.add_argument("--plot", type=Path, default=PLOT, help="histogram of the offsets")
    options = parser.parse_args(argv)

    try:
        crossings.check_runner(options.jobs, JOBS)
        predicted_sigma, reach = prediction()
        paths = list(INPUTS)
        before, record = contents(paths), tree(paths)
        start = time.monotonic()
        offset_nominal, offsets = simulate(OFFSET, options.out, SAMPLES, options.jobs)
        loop_nominal, loops = simulate(LOOP, options.out, SAMPLES, options.jobs)
        seconds = time.monotonic() - start
        check_unchanged(before, paths)
        verdict = judge(offset_nominal, offsets, predicted_sigma, reach)
        caption = f"benches/opamp/mismatch.py, signoff sim {CONFIG} offset --corner {CORNER} --schematic --samples {SAMPLES}, on {record}"
        histogram(verdict, offsets, options.plot, caption)
        link = os.path.relpath(options.plot, options.doc.parent)
        write_block(options.doc, page(verdict, loop_nominal, loops, offsets, record, seconds, link), BEGIN, END)
    except CrossingError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    for line in verdict_lines(verdict):
        print(line)
    if not verdict.met:
        print(f"mismatch: the untrimmed offset misses; the section in {options.doc} says how", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
