"""benches/opamp/characterise.py: the rows it judges, its worst pick, its judgement
just past each limit, and its refusal of failed runs and of garbled or missing input."""

import dataclasses
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import install_signoff_stand_in, load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "opamp" / "characterise.py"

characterise = load_script(SCRIPT)
crossings = sys.modules["crossings"]

CrossingError = characterise.CrossingError
STEP = 0.01
STEPS = characterise.STEPS
BENCHES = {run.bench for run in characterise.RUNS}


def run_named(name):
    return next(run for run in characterise.RUNS if run.name == name)


def row_named(name):
    return next(row for row in characterise.rows_fed() if row.name == name)


# Corners

def test_corners_are_the_configurations():
    main, others = characterise.characterise_corners()
    locked = [corner["name"] for corner in tomllib.loads(characterise.LIMITS.read_text())["corner"]]
    own = [corner["name"] for corner in tomllib.loads((ROOT / characterise.CONFIG).read_text())["corner"]]
    assert sorted(corner["name"] for corner in main) == sorted(locked + own)
    assert [corner["name"] for corner in others] == [corner["name"] for corner in crossings.crossing_corners()]
    typical = [corner for corner in main if characterise.passives(corner) == "typical"]
    assert {(corner["process"], corner["temp"]) for corner in typical} == {("tt", 27), ("ss", 85), ("ff", -40)}
    assert {(corner["process"], corner["vdd"]) for corner in typical} >= {(process, vdd) for process in ("tt", "ss", "ff") for vdd in (1.62, 1.98)}
    assert {"ss_cold_rc_high", "ff_hot_rc_low"} <= {corner["name"] for corner in main}


def test_corner_names_are_unique_across_the_configurations():
    files = [characterise.LIMITS, ROOT / crossings.CONFIG, ROOT / characterise.CONFIG]
    names = [corner["name"] for path in files for corner in tomllib.loads(path.read_text()).get("corner", [])]
    assert len(names) == len(set(names))


def test_corner_named_in_two_files_fails(tmp_path):
    (tmp_path / "a.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "a.limits.toml"}"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.62\ntemp = 27\n')
    with pytest.raises(CrossingError, match="named in"):
        characterise.config_corners(config)


# The operating box

def all_corners():
    main, others = characterise.characterise_corners()
    return main + others


def box_points(run_name, tasks=None):
    tasks = tasks if tasks is not None else characterise.plan(all_corners())
    return [point for task in tasks if task.run.name == run_name for point in task.box]


def test_box_corner_set():
    tasks = characterise.plan(all_corners())
    every = {(process, vdd, temp, setting) for process in ("tt", "ss", "ff") for vdd in (1.62, 1.98)
             for temp in (-40, 85) for setting in ("low", "typical", "high")}
    for name in ("dc", "noise"):
        points = box_points(name, tasks)
        assert len(points) == 36 and {(p.process, p.vdd, p.temp, p.passives) for p in points} == every
    loop = box_points("loop", tasks)
    assert len(loop) == 24 and {(p.process, p.vdd, p.temp, p.passives) for p in loop} == {one for one in every if one[3] != "typical"}
    assert len({point.name for point in box_points("dc", tasks)}) == 36
    assert {corner for corner, run in characterise.planned(tasks) if run == "loop"} >= set(characterise.PLOT_CORNERS)


def test_box_runs_from_corners_that_set_both_passives():
    bases = characterise.box_bases(all_corners())
    named = {corner["name"]: corner for corner in all_corners()}
    assert len(bases) == 9
    for (process, setting), name in bases.items():
        assert named[name]["process"] == process and characterise.passives(named[name]) == setting


def test_box_without_a_base_fails():
    corners = [corner for corner in all_corners() if not (corner["process"] == "tt" and characterise.passives(corner) == "low")]
    with pytest.raises(CrossingError, match="tt with R and C low"):
        characterise.plan(corners)


def test_box_corner_is_named_readably():
    assert characterise.BoxCorner("ss", 1.62, -40.0, "high").name == "ss, 1.62 V, -40 °C, R and C high"
    assert characterise.BoxCorner("tt", 1.98, 85.0, "typical").name == "tt, 1.98 V, 85 °C, R and C typical"


# Folders of --at runs, as signoff sim names them

def test_at_folder_names():
    assert characterise.point_folder("ss_cold_rc_high", characterise.BoxCorner("ss", 1.62, -40.0, "high")) == "ss_cold_rc_high_temp_-40.0_vdd_1.62"
    assert characterise.point_folder("tt", characterise.BoxCorner("tt", 1.98, 85.0, "typical")) == "tt_temp_85.0_vdd_1.98"


def title(point):
    passives = "" if point.passives == "typical" else f", res {point.passives}, cap {point.passives}"
    return f"* run at {point.process}, {point.vdd:g} V, {point.temp:g} C{passives}\n"


def box_tree(folder, base, points, skip=None):
    for point in points:
        if point == skip:
            continue
        run = folder / characterise.point_folder(base, point)
        run.mkdir(parents=True)
        (run / "run.sp").write_text(title(point) + ".include cells.spice\n")
        (run / "run.log").write_text(f"iq_ua = {point.vdd * 100:g}\n")


def test_at_folders_map_back_to_box_corners(tmp_path):
    points = characterise.box_corners("ff", "low")
    box_tree(tmp_path, "ff_hot_rc_low", points[::-1])
    logs = characterise.point_logs(tmp_path, "ff_hot_rc_low", points)
    assert [point for point, _ in logs] == list(points)
    assert [text for _, text in logs] == ["iq_ua = 162\n", "iq_ua = 162\n", "iq_ua = 198\n", "iq_ua = 198\n"]


@pytest.mark.parametrize("case", ["missing_folder", "extra_folder", "other_corner", "garbled_title", "missing_log"])
def test_at_folders_that_do_not_match_fail(tmp_path, case):
    points = characterise.box_corners("ss", "high")
    box_tree(tmp_path, "ss_cold_rc_high", points, skip=points[2] if case == "missing_folder" else None)
    run = tmp_path / characterise.point_folder("ss_cold_rc_high", points[1])
    if case == "extra_folder":
        (tmp_path / "ss_cold_rc_high_temp_27.0_vdd_1.62").mkdir()
    if case == "other_corner":
        (run / "run.sp").write_text(title(characterise.BoxCorner("ss", 1.62, 85.0, "low")))
    if case == "garbled_title":
        (run / "run.sp").write_text("* run at ss, 1.98 V\n")
    if case == "missing_log":
        (run / "run.log").unlink()
    with pytest.raises(CrossingError):
        characterise.point_logs(tmp_path, "ss_cold_rc_high", points)


def test_included_file_is_read_once_and_limits_go_first(tmp_path):
    (tmp_path / "a.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "other.toml").write_text(
        f'include = "{tmp_path / "a.limits.toml"}"\n[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{tmp_path / "other.toml"}", "{tmp_path / "a.limits.toml"}"]\n'
                      '[[corner]]\nname = "y"\nprocess = "ff"\nvdd = 1.98\ntemp = -40\n')
    assert [corner["name"] for corner, _ in characterise.config_corners(config)] == ["tt", "x", "y"]


@pytest.mark.parametrize("text", ['[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "[[corner\n"], ids=["no_temp", "garbled"])
def test_unreadable_corner_fails(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(CrossingError):
        characterise.config_corners(config)


def test_corner_the_plot_needs_must_be_there(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(CrossingError, match="ss_hot"):
        characterise.characterise_corners(config)


# Rows

def test_rows_are_those_the_benches_feed():
    files = [characterise.LIMITS, characterise.PROJECT]
    wanted = {name for path in files for name, row in crossings.spec_rows(path).items() if row["figure"].split(".")[0] in BENCHES}
    found = characterise.rows_fed()
    assert {row.name for row in found} == wanted
    assert {row.name for row in found if row.stretch} == {"dc_gain", "slew", "cmrr", "psrr", "rail_gap"}
    assert {"iq", "gbw_min", "gbw_spread", "phase_margin", "noise", "startup", "startup_currents"} <= wanted


@pytest.mark.parametrize(
    "text, words",
    [
        pytest.param('[[spec]]\nname = "gbw_typ"\nfigure = "loop.gbw_typ_mhz"\nmin = 5\n', "does not read", id="unread_figure"),
        pytest.param('[[spec]]\nname = "vn"\nfigure = "noise.vn_10k_nv"\nmax = 30\nsamples = 40\n', "samples", id="samples"),
        pytest.param('[[spec]]\nname = "vn"\nfigure = "noise.vn_10k_nv"\n', "neither", id="no_bound"),
    ],
)
def test_row_that_cannot_be_judged_fails(tmp_path, text, words):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(CrossingError, match=words):
        characterise.rows_fed(paths=(limits,))


def test_row_condition_not_run_is_named():
    assert characterise.left_out(row_named("startup_currents")) == "ramp_us = 10000"
    both = characterise.Run("startup_both", "startup", ("--at", "ramp_us=10,10000"), {})
    assert characterise.left_out(dataclasses.replace(row_named("startup_currents"), run=both)) == ""
    assert characterise.left_out(row_named("iq")) == ""


# Judgement just past each limit

def inside(row):
    if row.low is not None and row.high is not None:
        return (row.low + row.high) / 2
    return row.high / 2 if row.high is not None else row.low + 1


def result(corner, run, figures, exit_code=0):
    return crossings.Result(corner, run, [], exit_code, 0.0, figures)


def results_inside(corners=("tt", "ss_hot")):
    """A result for every run and corner with every row's figure well inside."""
    made = []
    for corner in corners:
        for run in characterise.RUNS:
            figures = {name: [1.0] * count for name, count in run.counts.items()}
            for row in characterise.rows_fed():
                if row.run == run:
                    figures[row.figure] = [inside(row)] * run.counts[row.figure]
            made.append(result(corner, run, figures))
    return made


LIMIT_CASES = [
    pytest.param(row.name, bound, id=f"{row.name}-{bound}")
    for row in characterise.rows_fed()
    for bound in ("low", "high")
    if getattr(row, bound) is not None
]


@pytest.mark.parametrize("name, bound", LIMIT_CASES)
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_value_just_past_a_limit_misses(name, bound, past):
    row = row_named(name)
    made = results_inside()
    edge = getattr(row, bound)
    value = edge + (STEP if (bound == "high") == past else -STEP)
    target = next(one for one in made if one.corner == "ss_hot" and one.run == row.run)
    target.figures[row.figure][-1] = value
    verdict = next(one for one in characterise.judge_rows(characterise.rows_fed(), made) if one.row.name == name)
    assert verdict.met is not past
    assert verdict.worst.corner == "ss_hot" and verdict.worst.value == value

    # signoff sim must have exited non-zero exactly for a past locked binding row
    locked = row.source == characterise.LIMITS.name and not row.stretch
    target.exit_code = 1 if past and locked else 0
    characterise.check_exit([target], characterise.rows_fed())
    target.exit_code = 0 if past and locked else 1
    with pytest.raises(CrossingError):
        characterise.check_exit([target], characterise.rows_fed())


@pytest.mark.parametrize(
    "name, low_value, high_value, chosen",
    [
        pytest.param("iq", 200.0, 240.0, 240.0, id="max_row"),
        pytest.param("gbw_min", 5.5, 6.0, 5.5, id="min_row"),
        pytest.param("startup_currents", 96.0, 104.5, 104.5, id="two_sided"),
    ],
)
@pytest.mark.parametrize("first", ["low", "high"])
def test_worst_in_both_orders(name, low_value, high_value, chosen, first):
    row = row_named(name)
    values = {"tt": low_value, "ss_hot": high_value} if first == "low" else {"tt": high_value, "ss_hot": low_value}
    made = results_inside()
    for one in made:
        if one.run == row.run:
            one.figures[row.figure][-1] = values[one.corner]
    worst = characterise.worst(row, characterise.values_of(row, made))
    assert worst.value == chosen
    assert worst.corner == next(corner for corner, value in values.items() if value == chosen)
    if row.figure == "current_pct":
        assert worst.where == "PMOS tail"


def test_first_of_equal_values_is_named():
    row = row_named("iq")
    values = [characterise.Value("tt", "", 240.0), characterise.Value("ss_hot", "", 240.0)]
    assert characterise.worst(row, values).corner == "tt"
    assert characterise.worst(row, values[::-1]).corner == "ss_hot"


def test_row_without_values_fails():
    with pytest.raises(CrossingError):
        characterise.worst(row_named("iq"), [])
    made = [one for one in results_inside() if one.run.name != "dc"]
    made.append(result("tt", run_named("dc"), {}))
    with pytest.raises(CrossingError, match="iq_ua"):
        characterise.values_of(row_named("iq"), made)


BOX_A = characterise.BoxCorner("ff", 1.98, 85.0, "low")
BOX_B = characterise.BoxCorner("ss", 1.62, -40.0, "high")


def box_results(name, values, exit_code=0):
    """Results of one box run of `name`, every figure well inside but the row's."""
    made = [one for one in results_inside((BOX_A.name, BOX_B.name)) if one.run.name == name]
    for one in made:
        one.exit_code = exit_code
        for row in characterise.rows_fed():
            if row.run == one.run and one.corner in values:
                one.figures[row.figure][-1] = values[one.corner]
    return made


@pytest.mark.parametrize("first", ["low", "high"])
def test_worst_box_corner_in_both_orders(first):
    row = row_named("noise")
    values = {BOX_A.name: 21.0, BOX_B.name: 25.0} if first == "low" else {BOX_A.name: 25.0, BOX_B.name: 21.0}
    worst = characterise.worst(row, characterise.values_of(row, box_results("noise", values)))
    assert worst.value == 25.0 and values[worst.corner] == 25.0


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_box_corner_just_past_a_limit(past):
    row = row_named("iq")
    value = row.high + (STEP if past else -STEP)
    made = box_results("dc", {BOX_A.name: value, BOX_B.name: 150.0}, exit_code=1 if past else 0)
    verdict = next(one for one in characterise.judge_rows([row], made))
    assert verdict.met is not past and verdict.worst.corner == BOX_A.name and verdict.worst.value == value
    characterise.check_exit(made, characterise.rows_fed())
    for one in made:
        one.exit_code = 0 if past else 1
    with pytest.raises(CrossingError):
        characterise.check_exit(made, characterise.rows_fed())


# Reading the loop and gm runs

def loop_log(gbw=None, summary=None):
    gbw = gbw or [6.0 - 0.02 * abs(step - STEPS // 2) for step in range(STEPS + 1)]
    lines = []
    for step, value in enumerate(gbw):
        lines += [f"gbw_mhz_{step} = {value:g}", f"pm_deg_{step} = {60 + step / 10:g}", f"dc_gain_db_{step} = {70 - step / 10:g}"]
    figures = {"gbw_min_mhz": min(gbw), "gbw_spread_pct": characterise.spread_pct(gbw), "pm_min_deg": 60, "dc_gain_db": 70 - STEPS / 10}
    figures |= summary or {}
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def gm_log(spread=None):
    gm = [7.8 - 0.03 * abs(step - STEPS // 2) for step in range(STEPS + 1)]
    lines = [f"gm_cc_mhz_{step} = {value:g}" for step, value in enumerate(gm)]
    lines.append(f"gm_spread_pct = {characterise.spread_pct(gm) if spread is None else spread:g}")
    return "\n".join(lines) + "\n"


def read(name, text):
    run = run_named(name)
    return result("tt", run, crossings.read_figures(text, run.counts))


def test_loop_and_gm_read():
    loop = read("loop", loop_log())
    characterise.check_summaries(loop)
    assert characterise.sweep(loop, "gbw_mhz")[STEPS // 2] == 6.0
    characterise.check_summaries(read("gm", gm_log()))


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(loop_log().replace("gbw_mhz_7 = ", "gbw_mhz_x = "), id="missing_step"),
        pytest.param(loop_log().replace("pm_deg_7 = 60.7", "pm_deg_7 = "), id="empty_step"),
        pytest.param(loop_log() + "gbw_min_mhz = 5.9\n", id="summary_twice"),
        pytest.param(loop_log().replace("dc_gain_db = 66.4", "dc_gain_db = 66.4 dB"), id="trailing_unit"),
        pytest.param(loop_log() + "Error: the output sits 0.06 V from VDD/2 at some step\n", id="ngspice_error"),
    ],
)
def test_loop_reader_refuses(text):
    with pytest.raises(CrossingError):
        read("loop", text)


@pytest.mark.parametrize(
    "name, text",
    [
        pytest.param("loop", loop_log(summary={"gbw_min_mhz": 5.9}), id="gbw_min"),
        pytest.param("loop", loop_log(summary={"pm_min_deg": 61}), id="pm_min"),
        pytest.param("loop", loop_log(summary={"gbw_spread_pct": 5.0}), id="gbw_spread"),
        pytest.param("gm", gm_log(spread=1.0), id="gm_spread"),
    ],
)
def test_summary_against_its_steps_fails(name, text):
    with pytest.raises(CrossingError, match="from the steps"):
        characterise.check_summaries(read(name, text))


def test_spread_needs_a_positive_middle():
    values = [1.0] * (STEPS + 1)
    values[STEPS // 2] = 0.0
    with pytest.raises(CrossingError):
        characterise.spread_pct(values)


# The study's plain input stage

PLAIN_CORNERS = {"tt": ("tt", 27.0, 1.8), "ss_hot": ("ss", 85.0, 1.62), "ff_cold": ("ff", -40.0, 1.98)}


def plain_log(vdd):
    lines = [f"points = {STEPS + 1}"]
    for name in ("vcm_v", "tail_n_ua", "tail_p_ua"):
        lines += [f"{name}_{step} = {vdd * step / STEPS if name == 'vcm_v' else 10.0:.8g}" for step in range(STEPS + 1)]
    lines += [f"gm_us_{step} = {100 + step:g}" for step in range(STEPS + 1)]
    return "\n".join(lines) + "\n"


def study_folder(tmp_path, garble=None):
    folder = tmp_path / "input_stage"
    for name, (_, _, vdd) in PLAIN_CORNERS.items():
        (folder / f"{name}_plain").mkdir(parents=True)
        text = plain_log(vdd)
        if name == garble:
            text = text.replace("gm_us_5 = 105", "gm_us_5 = ")
        (folder / f"{name}_plain" / "ngspice.log").write_text(text)
    return folder


def plot_corners():
    main, _ = characterise.characterise_corners()
    return [corner for corner in main if corner["name"] in characterise.PLOT_CORNERS]


def test_study_is_read(tmp_path):
    curves = characterise.read_study(study_folder(tmp_path), plot_corners())
    vcm, ratio = curves["ss_hot"]
    assert vcm[-1] == pytest.approx(1.62) and ratio[STEPS // 2] == 1.0 and ratio[0] == pytest.approx(100 / 118)


@pytest.mark.parametrize("case", ["garbled", "missing", "corner"])
def test_study_refuses(tmp_path, case):
    folder = study_folder(tmp_path, garble="tt" if case == "garbled" else None)
    corners = plot_corners()
    if case == "missing":
        (folder / "ff_cold_plain" / "ngspice.log").unlink()
    if case == "corner":
        corners = [corner | {"vdd": 1.8} if corner["name"] == "ss_hot" else corner for corner in corners]
    with pytest.raises(CrossingError):
        characterise.read_study(folder, corners)


def test_missing_input_fails():
    with pytest.raises(CrossingError, match="missing"):
        characterise.tree(["benches/opamp/nothing.sp"])


# The whole script on a stand-in signoff
#
# The stand-in takes the place of `signoff sim`: it writes a run.log for the bench
# into --out, and for --at vdd and temp one folder a box corner named as signoff
# names it, with the deck's title line, and exits as told by CHARACTERISE_FAKE, so
# no simulation runs.

FAKE = """\
#!{python}
import json, os, sys
from pathlib import Path
words = sys.argv[1:]
bench, corner, out = words[2], words[words.index("--corner") + 1], Path(words[words.index("--out") + 1])
mode = os.environ["CHARACTERISE_FAKE"]
process, passives = json.loads(os.environ["CHARACTERISE_CORNERS"])[corner]
if mode == "crash":
    sys.exit(2)
if mode == "edit" and bench == "dc":
    with open(os.environ["CHARACTERISE_EDITED"], "a") as stream:
        stream.write("* edited\\n")
at = dict(words[index + 1].split("=") for index, word in enumerate(words) if word == "--at")
points = [(float(vdd), float(temp)) for vdd in at["vdd"].split(",") for temp in at["temp"].split(",")] if "vdd" in at else [None]
exit_code = 1 if mode == "exit" else 0
for point in points:
    steps = range(37)
    gbw = [6.0 - 0.02 * abs(step - 18) for step in steps]
    if mode == "gbw_low" and corner == "ss_hot":
        gbw = [value - 1.02 for value in gbw]
    gm = [7.8 - 0.03 * abs(step - 18) for step in steps]
    def spread(values):
        return max(abs(value / values[18] - 1) for value in values) * 100
    iq = 190
    if mode.startswith("iq_") and (bench, process, passives, point) == ("dc", "ff", "low", (1.98, 85.0)):
        iq = 250.01
        exit_code = 1 if mode == "iq_high" else 0
    lines = {{
        "loop": [f"gbw_mhz_{{s}} = {{gbw[s]:g}}\\npm_deg_{{s}} = 60\\ndc_gain_db_{{s}} = 80" for s in steps]
                + [f"gbw_min_mhz = {{min(gbw):g}}", f"gbw_spread_pct = {{spread(gbw):g}}", "pm_min_deg = 60", "dc_gain_db = 80"],
        "gm": [f"gm_cc_mhz_{{s}} = {{gm[s]:g}}" for s in steps] + [f"gm_spread_pct = {{spread(gm):g}}"],
        "step": ["tau_ns = 20", "slew_vus = " + ("4.99" if mode == "slew_low" else "6")],
        "startup": ["bias_ua = 2.5", "settle_us = 0", "current_pct = 100", "current_pct = 100", "current_pct = 100"],
        "noise": ["vn_10k_nv = " + ("" if mode == "garbled" else "20")],
        "dc": [f"iq_ua = {{iq}}"],
        "offset": ["offset_sweep_uv = -1650", "offset_follower_uv = 1650"],
        "psrr": ["psrr_vdd_1k_db = 70", "psrr_vss_1k_db = 71", "psrr_1k_db = 70"],
        "cmrr": ["cmrr_db = 90"],
        "swing": ["rail_gap_mv = 12"],
    }}[bench]
    if mode == "missing" and bench == "gm":
        lines = lines[1:]
    if mode == "summary" and bench == "loop":
        lines[-4] = "gbw_min_mhz = 5.5"
    if point is None:
        folder = out / "spec" / bench / corner
    else:
        folder = out / "spec" / bench / f"{{corner}}_temp_{{point[1]}}_vdd_{{point[0]}}"
        if mode == "box_folder" and point == (1.98, 85.0):
            folder = folder.with_name(folder.name.replace("85.0", "27.0"))
    folder.mkdir(parents=True)
    vdd, temp = point or (1.8, 27)
    if mode == "box_title" and point == (1.62, 85.0):
        vdd = 1.98
    rc = "" if passives == "typical" else f", res {{passives}}, cap {{passives}}"
    (folder / "run.sp").write_text(f"* run at {{process}}, {{vdd:g}} V, {{temp:g}} C{{rc}}\\n")
    (folder / "run.log").write_text("\\n".join(lines) + "\\n")
sys.exit(1 if mode == "gbw_low" and bench == "loop" and corner == "ss_hot" else exit_code)
"""

PAGE = f"# Op-amp\n\nBefore.\n\n{characterise.BEGIN}\nold\n{characterise.END}\n\nAfter.\n"


def stand_in_corners():
    """The plot's corners, and a corner with both passives low and both high for each process."""
    made = [{"name": f"{process}_rc_{setting}", "process": process, "vdd": 1.8, "temp": 27, "res": setting, "cap": setting}
            for process in ("tt", "ss", "ff") for setting in ("low", "high")]
    return plot_corners() + made


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    install_signoff_stand_in(tmp_path, monkeypatch, FAKE)
    corners = stand_in_corners()
    monkeypatch.setattr(characterise, "characterise_corners", lambda: (corners, []))
    table = {corner["name"]: [corner["process"], characterise.passives(corner)] for corner in corners}
    monkeypatch.setenv("CHARACTERISE_CORNERS", json.dumps(table))
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    return doc


def run_script(tmp_path, doc, monkeypatch, mode, *extra):
    monkeypatch.setenv("CHARACTERISE_FAKE", mode)
    return characterise.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--plot", str(tmp_path / "plot.png"), *extra])


def table_row(doc, name):
    return next(line for line in doc.read_text().splitlines() if line.startswith(f"| `{name}`"))


def test_all_met_passes_and_writes_the_page(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "met") == 0
    text = stand_in.read_text()
    assert text.startswith("# Op-amp\n\nBefore.\n\n" + characterise.BEGIN) and text.endswith(characterise.END + "\n\nAfter.\n")
    assert table_row(stand_in, "gbw_min").endswith("| 5.64 MHz | tt, 1.62 V, -40 °C, R and C low | met |")
    assert table_row(stand_in, "dc_gain").endswith("| met (stretch) |")
    assert "`startup.current_pct`, not at ramp_us = 10000" in table_row(stand_in, "startup_currents")
    assert "commit " in text and characterise.CONFIG in text and "no `--study` folder" in text
    assert (tmp_path / "plot.png").stat().st_size > 0

    box = [line for line in text.splitlines() if line.startswith(("| tt, ", "| ss, ", "| ff, "))]
    assert len(box) == 36
    assert "| ss, 1.62 V, -40 °C, R and C high | `ss_rc_high` | 190 | 20 | 5.64 | 6 | 60 | 80 | 70 | 90 | 12 |" in box
    assert "| ss, 1.62 V, -40 °C, R and C typical | `ss_hot` | 190 | 20 |  |  |  |  | 70 | 90 | 12 |" in box
    assert table_row(stand_in, "ss_hot").startswith("| `ss_hot` | ss, 1.62 V, 85 °C, R and C typical | 5.64 | 6 |")
    assert table_row(stand_in, "ss_rc_low").startswith("| `ss_rc_low` | ss, 1.8 V, 27 °C, R and C low |  |  |  |  | ")
    assert "That is 90 `signoff sim` runs making 243 simulations" in text


def test_box_corner_past_its_limit_fails_and_is_tabled(tmp_path, stand_in, monkeypatch, capsys):
    assert run_script(tmp_path, stand_in, monkeypatch, "iq_high") == 1
    assert table_row(stand_in, "iq").endswith("| 250 uA | ff, 1.98 V, 85 °C, R and C low | missed |")
    out = capsys.readouterr().out
    assert ["iq", "dc.iq_ua", "at most 250 uA", "250 uA", "ff, 1.98 V, 85 °C, R and C low", "missed"] in [
        re.split(r"\s{2,}", line) for line in out.splitlines()]


def test_binding_row_past_its_limit_fails_and_is_tabled(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "gbw_low") == 1
    assert table_row(stand_in, "gbw_min").endswith("| 4.62 MHz | `ss_hot` | missed |")


def test_stretch_row_past_its_limit_passes_and_is_tabled(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "slew_low") == 0
    assert table_row(stand_in, "slew").endswith("| 4.99 V/us | `tt` | missed (stretch) |")


def test_study_curve_is_named(tmp_path, stand_in, monkeypatch):
    folder = study_folder(tmp_path)
    assert run_script(tmp_path, stand_in, monkeypatch, "met", "--study", str(folder)) == 0
    page = stand_in.read_text()
    assert f"read from `{folder}`" in page
    assert f"sha256 of its three logs: {characterise.study_logs(folder, plot_corners())[:16]}" in page


def test_study_logs_hash_follows_every_log(tmp_path):
    folder = study_folder(tmp_path)
    corners = plot_corners()
    before = characterise.study_logs(folder, corners)
    log = folder / f"{corners[-1]['name']}_plain" / "ngspice.log"
    log.write_text(log.read_text() + "\n")
    assert characterise.study_logs(folder, corners) != before


@pytest.mark.parametrize(
    "mode, words",
    [
        ("garbled", "unreadable figure line: 'vn_10k_nv = '"),
        ("missing", "gm_cc_mhz_0 0 times"),
        ("summary", "gbw_min_mhz 5.5 against 5.64 from the steps"),
        ("exit", "exited 1, though every row is met"),
        ("crash", "found 0 (signoff sim exited 2"),
        ("iq_silent", "R and C low: iq missed, though signoff sim exited 0"),
        ("box_folder", "not ff_rc_low_temp_-40.0_vdd_1.62"),
        ("box_title", "the deck ran at 'run at tt, 1.98 V, 85 C', not at tt, 1.62 V, 85 °C, R and C typical"),
    ],
)
def test_unreadable_or_undecided_run_fails_and_leaves_the_page(tmp_path, stand_in, monkeypatch, capsys, mode, words):
    assert run_script(tmp_path, stand_in, monkeypatch, mode) == 2
    assert words in capsys.readouterr().err
    assert stand_in.read_text() == PAGE
    assert not (tmp_path / "plot.png").exists()


def test_file_edited_during_the_runs_fails(tmp_path, stand_in, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    monkeypatch.setenv("CHARACTERISE_EDITED", str(deck))
    monkeypatch.setattr(characterise, "inputs", lambda: [str(deck)])
    monkeypatch.setattr(characterise, "tree", lambda paths: "a stand-in tree")
    assert run_script(tmp_path, stand_in, monkeypatch, "edit") == 2
    assert "deck.sp changed while the runs ran" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE


def test_missing_signoff_fails(tmp_path, stand_in, monkeypatch, capsys):
    tools = tmp_path / "git_only"
    tools.mkdir()
    (tools / "git").symlink_to(shutil.which("git"))
    monkeypatch.setenv("PATH", str(tools))
    assert run_script(tmp_path, stand_in, monkeypatch, "met") == 2
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE
