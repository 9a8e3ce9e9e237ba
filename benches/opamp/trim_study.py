"""Trim study of the op-amp outside CI: the trim bench at every corner of signoff/opamp.toml
against the sizing's reach and LSB, and over the 40 samples of the offset_trimmed row at
tt, written with a plot of offset against code into doc/opamp.md."""

import argparse
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import crossings  # noqa: E402
import mismatch  # noqa: E402
import trim  # noqa: E402
from crossings import CrossingError, check_unchanged, contents, tree, write_block  # noqa: E402
from mismatch import Bench, corner_title, finite, read_run, read_samples, sim_run  # noqa: E402
from tilemint.calibrate import CalibrationError  # noqa: E402

ROOT = mismatch.ROOT
CONFIG = "signoff/opamp.toml"
SIZING = mismatch.SIZING
TARGETS = ROOT / "design" / "opamp" / "targets.toml"
DOC = mismatch.DOC
PLOT = ROOT / "doc" / "opamp" / "trim_codes.png"
OUT = ROOT / "build" / "trim"
BEGIN = "<!-- begin trim -->"
END = "<!-- end trim -->"
TABLE = "trim_table.txt"
CORNER = mismatch.CORNER
SAMPLES = mismatch.SAMPLES
JOBS = mismatch.JOBS
PLOTTED = (1, 2, 3, 4)

# The sizing's reach must hold within this share of the measured one
PREDICTION_SHARE = 0.03

TRIM = Bench("trim", {"offset_uv": 1, "code": 1, "measurements": 1, "in_range": 1, "offset_untrimmed_uv": 1,
                      "reach_low_uv": 1, "reach_high_uv": 1, "lsb_uv": 1, "step_largest_uv": 1})

INPUTS = (
    "design/opamp/opamp.spice",
    "design/opamp/sizing.toml",
    "design/opamp/targets.toml",
    "benches/opamp/trim_study.py",
    "benches/opamp/mismatch.py",
    "benches/opamp/trim.sp",
    "benches/opamp/trim.py",
    "tilemint/calibrate.py",
    CONFIG,
    "signoff/opamp.limits.toml",
)


@dataclass(frozen=True)
class Reach:
    """The trim bench's reach at one corner against the sizing's, with the offsets
    at codes 0 and 63."""

    corner: str
    measured_uv: float
    predicted_uv: float
    needed_uv: float
    lsb_uv: float
    untrimmed_uv: float
    ends_uv: tuple

    @property
    def prediction_error(self):
        """The sizing's reach over the measured one, less 1."""
        return self.predicted_uv / self.measured_uv - 1

    @property
    def left_uv(self):
        """What the trim range leaves for a sample's own offset, either way: the
        distance from zero to the nearer end's offset, negative when both ends lie on
        one side of zero. The systematic offset at code 32 has taken its share."""
        low, high = sorted(self.ends_uv)
        return min(-low, high)

    @property
    def room_uv(self):
        return self.left_uv - self.needed_uv

    @property
    def met(self):
        return self.room_uv >= 0 and abs(self.prediction_error) <= PREDICTION_SHARE


# The sizing

def budget(path=TARGETS):
    """(sigmas, extra in uV, bits) of the trim budget in targets.toml."""
    try:
        table = tomllib.loads(Path(path).read_text())
        sigmas, extra, bits = table["budget"]["trim_sigmas"], table["budget"]["trim_extra_mv"], table["design"]["dac_bits"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"no trim budget in {path}: {error}") from error
    sigmas, extra = finite([sigmas, extra], f"the trim budget of {Path(path).name}")
    return sigmas, extra * 1e3, int(bits)


def reach_at(corner, figures, offsets, sizing=SIZING, targets=TARGETS):
    """The corner's Reach: the lesser side of the bench against the sizing's reach,
    and the ends of its 64 offsets against the need."""
    sigma_uv, predicted_uv = mismatch.prediction(sizing, corner)
    sigmas, extra_uv, _ = budget(targets)
    measured = min(finite([figures["reach_low_uv"], figures["reach_high_uv"]], f"reach at {corner}"))
    if measured <= 0:
        raise CrossingError(f"the trim bench's reach at {corner} is {measured} uV")
    if len(offsets) != trim.CODES:
        raise CrossingError(f"{len(offsets)} offsets at {corner}, not {trim.CODES}")
    ends = tuple(finite([offsets[0], offsets[-1]], f"the end offsets at {corner}"))
    return Reach(corner, measured, predicted_uv, sigmas * sigma_uv + extra_uv, figures["lsb_uv"], figures["offset_untrimmed_uv"], ends)


def worst(reaches):
    """The reach with the least room, and the one with the largest prediction error; the first of equals."""
    if not reaches:
        raise CrossingError("no corner")
    return min(reaches, key=lambda reach: reach.room_uv), max(reaches, key=lambda reach: abs(reach.prediction_error))


# Runs

def read_corners(out, corners):
    """{corner: Sample} of the runs without mismatch at every corner."""
    folder = Path(out) / "spec" / TRIM.name
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    wanted = {corner["name"] for corner in corners}
    if found != wanted:
        raise CrossingError(f"{folder} holds {', '.join(sorted(found)) or 'no run'}, not {', '.join(sorted(wanted))}")
    return {corner["name"]: read_run(folder / corner["name"], TRIM, corner_title(corner), 0) for corner in corners}


def read_table(path):
    """The 64 offsets of a run's table in uV, by code, read as the post script reads them."""
    try:
        return trim.read_table(path)
    except CalibrationError as error:
        raise CrossingError(str(error)) from error


def simulate(out_root, corners, jobs=JOBS):
    """(corner samples, tt samples, the samples' folder) from the two signoff sim runs."""
    tt = [corner for corner in corners if corner["name"] == CORNER]
    if len(tt) != 1:
        raise CrossingError(f"{CONFIG} has no corner {CORNER}")
    corners_out, samples_out = Path(out_root) / "corners", Path(out_root) / "samples"
    by_corner = sim_run(TRIM, corners_out, 0, jobs, lambda out: read_corners(out, corners), CONFIG, None)
    samples = sim_run(TRIM, samples_out, SAMPLES, jobs, lambda out: read_samples(out, TRIM, tt[0], SAMPLES), CONFIG, CORNER)
    return by_corner, samples, samples_out / "spec" / TRIM.name


# The page

def reach_table(reaches):
    lines = ["| Corner | Lesser reach (uV) | Sizing's reach (uV) | Sizing high by | Offset at code 32 (uV) | Left for a sample (uV) "
             "| Needed, 4 σ + 0.5 mV (uV) | Room (uV) | LSB (uV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for reach in reaches:
        lines.append(f"| `{reach.corner}` | {reach.measured_uv:.0f} | {reach.predicted_uv:.0f} | {100 * reach.prediction_error:+.1f} % "
                     f"| {reach.untrimmed_uv:.0f} | {reach.left_uv:.0f} | {reach.needed_uv:.0f} | {reach.room_uv:.0f} | {reach.lsb_uv:.1f} |")
    return lines


def room_sentence(reaches):
    """Where the range left for a sample falls short of the need, or the least room;
    then the largest prediction error."""
    least, farthest = worst(reaches)
    short = [reach.corner for reach in reaches if reach.room_uv < 0]
    if short:
        room = (f"Counted this way, the range falls short of the budget at {characterise.names(short)}, by up to {-least.room_uv:.0f} uV at "
                f"`{least.corner}`, so a sample far enough out on the side that cancels the offset at code 32 cannot be "
                "trimmed within the `offset_trimmed` row there.")
    else:
        room = f"The least room is {least.room_uv:.0f} uV at `{least.corner}`."
    return f"{room} The sizing's reach is farthest from the bench's at `{farthest.corner}`, {100 * farthest.prediction_error:+.1f} %."


def sample_table(samples):
    lines = ["| Sample | Code | Offset before (uV) | Offset after (uV) | Measurements |", "|---|---|---|---|---|"]
    for sample in samples:
        figures = sample.figures
        lines.append(f"| {sample.seed} | {figures['code']:.0f} | {figures['offset_untrimmed_uv']:.0f} | {figures['offset_uv']:.1f} "
                     f"| {figures['measurements']:.0f} |")
    return lines


def limit_uv():
    rows = [row for row in tomllib.loads(mismatch.crossings.LIMITS.read_text()).get("spec", []) if row.get("name") == "offset_trimmed"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise CrossingError("expected one row offset_trimmed with a max in the locked limits")
    return rows[0]["max"]


def page(reaches, samples, record, seconds, plot):
    offsets = [sample.figures["offset_uv"] for sample in samples]
    largest = max(samples, key=lambda sample: (sample.figures["offset_uv"], -sample.seed))
    bar = limit_uv()
    missed = [sample for sample in samples if sample.figures["offset_uv"] > bar]
    out_of_range = [sample.seed for sample in samples if not sample.figures["in_range"]]
    return [
        "",
        f"`make trim` runs `benches/opamp/trim_study.py`. It runs the trim bench without mismatch at every corner of `{CONFIG}` and "
        f"over the {SAMPLES} samples of the `offset_trimmed` row at {CORNER}. It holds the lesser side of the measured reach "
        f"against the sizing's prediction, within {100 * PREDICTION_SHARE:.0f} %. It also holds what the trim range leaves "
        "for a sample's own offset against the trim budget of 4 σ(Vos) + 0.5 mV, which is the sizing's own and not a row. "
        "The offset at code 32 takes its share of the range first, so a sample's own offset is left the distance from zero "
        "to the offset at the nearer end code. Where the lesser reach lies on the side that cancels the offset at code 32, "
        "this is the lesser reach less that offset's magnitude.",
        "",
        *reach_table(reaches),
        "",
        room_sentence(reaches),
        "",
        f"Over the {SAMPLES} samples the trimmed offset is at most {largest.figures['offset_uv']:.1f} uV (sample {largest.seed}) "
        f"against the row's {bar:g} uV, and {len(missed)} samples miss it. "
        + (f"Samples {', '.join(map(str, out_of_range))} are out of range. " if out_of_range else "No sample is out of range. ")
        + f"The search took {min(sample.figures['measurements'] for sample in samples):.0f} to "
        f"{max(sample.figures['measurements'] for sample in samples):.0f} measurements a sample, and the mean trimmed offset "
        f"is {mismatch.mean(offsets):.1f} uV.",
        "",
        f"![Offset against trim code]({plot})",
        "",
        "<details><summary>Each sample</summary>",
        "",
        *sample_table(samples),
        "",
        "</details>",
        "",
        f"Every figure in this section comes from `signoff sim {CONFIG} trim --schematic --samples 0` and `signoff sim {CONFIG} "
        f"trim --corner {CORNER} --schematic --samples {SAMPLES}`, run by `benches/opamp/trim_study.py` on {record}. The two runs took {seconds:.0f} s.",
    ]


def plot_codes(tables, path, caption):
    """Offset against code of each (label, offsets by code)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.8))
    for label, offsets in tables:
        axis.plot(range(len(offsets)), [offset / 1e3 for offset in offsets], marker=".", markersize=3, label=label)
    axis.axhline(0, color="0.4", linewidth=0.8)
    axis.axvline(32, color="0.5", linestyle=":", label="code 32")
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    crossings.save_figure(figure, path, caption)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="page that takes the section")
    parser.add_argument("--plot", type=Path, default=PLOT, help="plot of offset against code")
    options = parser.parse_args(argv)

    try:
        crossings.check_runner(options.jobs, JOBS)
        corners = [corner for corner, _ in characterise.config_corners(CONFIG)]
        paths = list(INPUTS)
        before, record = contents(paths), tree(paths)
        start = time.monotonic()
        by_corner, samples, sample_folder = simulate(options.out, corners, options.jobs)
        seconds = time.monotonic() - start
        check_unchanged(before, paths)
        corner_tables = {corner["name"]: read_table(options.out / "corners" / "spec" / TRIM.name / corner["name"] / TABLE)
                         for corner in corners}
        reaches = [reach_at(corner["name"], by_corner[corner["name"]].figures, corner_tables[corner["name"]]) for corner in corners]
        tables = [(f"{CORNER}, no mismatch", corner_tables[CORNER])]
        tables += [(f"sample {seed}", read_table(sample_folder / f"{CORNER}_sample_{seed}" / TABLE)) for seed in PLOTTED]
        caption = f"benches/opamp/trim_study.py, signoff sim {CONFIG} trim --schematic, on {record}"
        plot_codes(tables, options.plot, caption)
        link = os.path.relpath(options.plot, options.doc.parent)
        write_block(options.doc, page(reaches, samples, record, seconds, link), BEGIN, END)
    except CrossingError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    failed = [reach for reach in reaches if not reach.met]
    for reach in reaches:
        print(f"{reach.corner:20} reach {reach.measured_uv:6.0f} uV, sizing {100 * reach.prediction_error:+5.1f} %, "
              f"left {reach.left_uv:6.0f} uV, room {reach.room_uv:5.0f} uV")
    if failed:
        print(f"trim: the reach misses at {', '.join(reach.corner for reach in failed)}; the section in {options.doc} says how",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
