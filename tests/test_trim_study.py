"""benches/opamp/trim_study.py: the range left for a sample against the need and the reach
against the sizing just past each bound, the worst corner picks in both orders, and its
refusal of missing or garbled runs."""

import sys
from pathlib import Path

import pytest
from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "opamp" / "trim_study.py"

sys.path.insert(0, str(SCRIPT.parent))
trim_study = load_script(SCRIPT)

CrossingError = trim_study.CrossingError
Reach = trim_study.Reach


def sizing(tmp_path, sigma_mv=1.0, reach_mv=6.0):
    path = tmp_path / "sizing.toml"
    path.write_text(f"[predicted.tt]\noffset_sigma_mv = {sigma_mv}\ntrim_reach_mv = {reach_mv}\n")
    return path


def targets(tmp_path, sigmas=4.0, extra_mv=0.5):
    path = tmp_path / "targets.toml"
    path.write_text(f"[design]\ndac_bits = 6\n\n[budget]\ntrim_sigmas = {sigmas}\ntrim_extra_mv = {extra_mv}\n")
    return path


def figures(low_uv, high_uv):
    return {"reach_low_uv": low_uv, "reach_high_uv": high_uv, "lsb_uv": 190.0, "offset_untrimmed_uv": -1650.0}


def offsets(first_uv, last_uv):
    """64 offsets by code, straight from code 0 to code 63."""
    return [first_uv + (last_uv - first_uv) * code / 63 for code in range(64)]


# Reach against the need and the sizing

@pytest.mark.parametrize("order", [(6000.0, 5900.0), (5900.0, 6000.0)])
def test_lesser_side_is_the_reach_in_both_orders(tmp_path, order):
    reach = trim_study.reach_at("tt", figures(*order), offsets(-7650.0, 4250.0), sizing(tmp_path), targets(tmp_path))
    assert reach.measured_uv == 5900.0
    assert reach.needed_uv == pytest.approx(4500.0) and reach.predicted_uv == pytest.approx(6000.0)


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_range_left_is_counted_from_the_offset_at_code_32(tmp_path, sense):
    """At -1650 uV the offset at code 32 takes 1650 uV of a 5900 uV reach on the side
    that cancels it, whichever way the offset moves with the code."""
    cancelling, other = -1650.0 + 5900.0, -1650.0 - 6000.0
    ends, sides = ((other, cancelling), (6000.0, 5900.0)) if sense > 0 else ((cancelling, other), (5900.0, 6000.0))
    reach = trim_study.reach_at("tt", figures(*sides), offsets(*ends), sizing(tmp_path), targets(tmp_path))
    assert reach.left_uv == pytest.approx(4250.0)
    assert reach.room_uv == pytest.approx(-250.0) and not reach.met


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("step_uv, room", [(-0.5, False), (0.5, True)], ids=["past", "inside"])
def test_range_left_just_past_the_need(tmp_path, sense, step_uv, room):
    """The nearer end 4 sigma + 0.5 mV plus step_uv from zero, the sizing's reach equal to the bench's."""
    near = 4500.0 + step_uv
    ends = (-sense * 9000.0, sense * near)
    reach = trim_study.reach_at("tt", figures(7000.0, 7000.0), offsets(*ends), sizing(tmp_path, reach_mv=7.0), targets(tmp_path))
    assert (reach.room_uv >= 0) == room and reach.met == room


@pytest.mark.parametrize("ends", [(-9000.0, -100.0), (-100.0, -9000.0), (100.0, 9000.0)])
def test_range_left_is_negative_with_both_ends_on_one_side(tmp_path, ends):
    reach = trim_study.reach_at("tt", figures(4450.0, 4450.0), offsets(*ends), sizing(tmp_path), targets(tmp_path))
    assert reach.left_uv == pytest.approx(-100.0) and not reach.met


@pytest.mark.parametrize("table", [offsets(-7650.0, 4250.0)[:63], offsets(float("nan"), 4250.0), offsets(-7650.0, 4250.0)[:-1] + ["4250"]],
                         ids=["short", "nan", "text"])
def test_reach_refuses_a_garbled_table(tmp_path, table):
    with pytest.raises(CrossingError):
        trim_study.reach_at("tt", figures(6000.0, 5900.0), table, sizing(tmp_path), targets(tmp_path))


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("share, holds", [(0.0299, True), (0.0301, False)], ids=["inside", "past"])
def test_prediction_just_past_three_percent_both_ways(tmp_path, sign, share, holds):
    predicted = 6000.0 * (1 + sign * share)
    reach = trim_study.reach_at("tt", figures(6000.0, 6100.0), offsets(-6000.0, 6100.0), sizing(tmp_path, reach_mv=predicted / 1e3),
                                targets(tmp_path))
    assert reach.met == holds


def reach(corner, room_uv, error):
    return Reach(corner, 5000.0 + room_uv, (5000.0 + room_uv) * (1 + error), 5000.0, 190.0, 0.0, (-9000.0, 5000.0 + room_uv))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_in_both_orders(order):
    made = {"a": reach("a", 10.0, 0.08), "b": reach("b", 300.0, -0.01)}
    least, farthest = trim_study.worst([made[name] for name in order])
    assert least.corner == "a" and farthest.corner == "a"
    made = {"a": reach("a", 10.0, 0.01), "b": reach("b", 300.0, -0.09)}
    least, farthest = trim_study.worst([made[name] for name in order])
    assert least.corner == "a" and farthest.corner == "b"


def test_worst_refuses_no_corner():
    with pytest.raises(CrossingError):
        trim_study.worst([])


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_room_sentence_names_the_short_corners_and_the_least(order):
    made = {"a": reach("a", -549.0, 0.01), "b": reach("b", 111.0, -0.02), "c": reach("c", -1181.0, 0.033)}
    sentence = trim_study.room_sentence([made[name] for name in order])
    named = " and ".join(f"`{name}`" for name in order if name != "b")
    assert f"short of the budget at {named}, by up to 1181 uV at `c`" in sentence
    assert "farthest from the bench's at `c`, +3.3 %" in sentence


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_room_sentence_gives_the_least_room_when_none_is_short(order):
    made = {"a": reach("a", 0.0, 0.01), "b": reach("b", 111.0, -0.02)}
    sentence = trim_study.room_sentence([made[name] for name in order])
    assert sentence.startswith("The least room is 0 uV at `a`.") and "short" not in sentence


@pytest.mark.parametrize("low, high", [(0.0, 6000.0), (-1.0, 6000.0), (float("nan"), 6000.0), ("6", 6000.0)])
def test_reach_refuses_what_is_not_a_reach(tmp_path, low, high):
    with pytest.raises(CrossingError):
        trim_study.reach_at("tt", figures(low, high), offsets(-7650.0, 4250.0), sizing(tmp_path), targets(tmp_path))


@pytest.mark.parametrize("text", ["[design]\ndac_bits = 6\n", "[budget]\ntrim_sigmas = 4.0\ntrim_extra_mv = 'x'\n[design]\ndac_bits = 6\n", "[budget\n"])
def test_budget_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(CrossingError):
        trim_study.budget(path)


def test_corner_without_a_sizing_prediction_is_refused(tmp_path):
    with pytest.raises(CrossingError):
        trim_study.reach_at("ss_hot", figures(6000.0, 6000.0), offsets(-7650.0, 4250.0), sizing(tmp_path), targets(tmp_path))


# Runs

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
           {"name": "ss_cold_rc_high", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}]
LINES = ["offset_uv = 72.4", "code = 41", "measurements = 10", "in_range = 1", "offset_untrimmed_uv = -1650",
         "reach_low_uv = 6114", "reach_high_uv = 5925", "lsb_uv = 191.1", "step_largest_uv = 192.9"]


def write_corner(out, corner, lines=LINES, title=None):
    folder = out / "spec" / "trim" / corner["name"]
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((title or trim_study.corner_title(corner)) + "\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    (folder / "run.log").write_text("No. of Data Rows : 64\n")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_corners_are_read_with_the_post_script_figures(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path, corner)
    found = trim_study.read_corners(tmp_path, CORNERS)
    assert found["ss_cold_rc_high"].figures["reach_high_uv"] == 5925


@pytest.mark.parametrize("case", ["missing", "extra", "title", "garbled", "error"])
def test_broken_corner_runs_are_refused(tmp_path, case):
    for corner in CORNERS[:1] if case == "missing" else CORNERS:
        lines = LINES
        if case == "garbled" and corner["name"] == "tt":
            lines = LINES[:-1] + ["step_largest_uv = 19.2.9"]
        if case == "error" and corner["name"] == "tt":
            lines = ["Error: trim search: no table"]
        title = "* run at tt, 1.8 V, 27 C" if case == "title" and corner["name"] != "tt" else None
        write_corner(tmp_path, corner, lines, title)
    if case == "extra":
        write_corner(tmp_path, {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": -40})
    with pytest.raises(CrossingError):
        trim_study.read_corners(tmp_path, CORNERS)


@pytest.mark.parametrize("text", ["", "0 1\n" * 63, "0 1 2\n" * 64, "0 x\n" * 64])
def test_table_reader_refuses(tmp_path, text):
    path = tmp_path / "trim_table.txt"
    path.write_text(text)
    with pytest.raises(CrossingError):
        trim_study.read_table(path)
