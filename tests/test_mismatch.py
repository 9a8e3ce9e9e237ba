"""benches/opamp/mismatch.py: sigma and its ratio to the sizing just past each bound, the
samples past the trim reach, the worst picks in both orders, and its refusal of
missing, extra, garbled and misplaced runs."""

import math
import os
import sys
from pathlib import Path

import pytest
from conftest import install_signoff_stand_in, load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "opamp" / "mismatch.py"

mismatch = load_script(SCRIPT)

CrossingError = mismatch.CrossingError
Sample = mismatch.Sample
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
STEP = 1e-3


def offsets(values):
    return [Sample(seed, {"offset_sweep_uv": value, "offset_follower_uv": -value}) for seed, value in enumerate(values, 1)]


# Statistics

def test_sigma_is_the_sample_deviation():
    assert mismatch.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [1.0, math.inf], [1.0, "2"], [1.0, True], [1.0, None]])
def test_sigma_refuses(values):
    with pytest.raises(CrossingError):
        mismatch.sigma(values)


@pytest.mark.parametrize("bound", mismatch.RATIO_BOUNDS)
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_ratio_just_past_each_bound(bound, past):
    outward = -1 if bound == min(mismatch.RATIO_BOUNDS) else 1
    ratio = bound + outward * STEP * (1 if past else -1)
    assert mismatch.ratio_holds(ratio) is not past


@pytest.mark.parametrize("value", [math.nan, None, "1"])
def test_ratio_refuses_what_is_not_a_figure(value):
    with pytest.raises(CrossingError):
        mismatch.ratio_holds(value)


def test_samples_just_past_the_reach_are_named_on_both_sides():
    samples = offsets([6000.5, -6000.5, 5999.5, -5999.5, 0.0])
    assert [sample.seed for sample in mismatch.past_reach(samples, 6000.0)] == [1, 2]


@pytest.mark.parametrize("reach", [0.0, -1.0, math.nan])
def test_reach_must_be_positive(reach):
    with pytest.raises(CrossingError):
        mismatch.past_reach(offsets([1.0]), reach)


@pytest.mark.parametrize("order", [(5.2, 5.1), (5.1, 5.2)])
def test_extreme_picks_in_both_orders(order):
    samples = [Sample(seed, {"gbw_min_mhz": value}) for seed, value in enumerate(order, 1)]
    least = mismatch.extreme(samples, "gbw_min_mhz", "least")
    largest = mismatch.extreme(samples, "gbw_min_mhz", "largest")
    assert least.figures["gbw_min_mhz"] == 5.1 and largest.figures["gbw_min_mhz"] == 5.2
    assert least.seed == order.index(5.1) + 1


def test_extreme_refuses_an_unknown_side_and_no_samples():
    with pytest.raises(CrossingError):
        mismatch.extreme(offsets([1.0]), "offset_sweep_uv", "worst")
    with pytest.raises(CrossingError):
        mismatch.extreme([], "offset_sweep_uv", "least")


@pytest.mark.parametrize("order", [(-3000.0, 2000.0), (2000.0, -3000.0)])
def test_largest_offset_is_the_greatest_magnitude_in_both_orders(order):
    verdict = mismatch.judge(offsets([0.0])[0], offsets([*order, 0.0]), 1000.0, 6000.0)
    assert verdict.largest.figures["offset_sweep_uv"] == -3000.0


def test_verdict_joins_the_ratio_and_the_reach():
    spread = offsets([-1000.0, 1000.0] * 20)
    sigma = mismatch.sigma([sample.figures["offset_sweep_uv"] for sample in spread])
    assert mismatch.judge(spread[0], spread, sigma, 6000.0).met
    assert not mismatch.judge(spread[0], spread, sigma / 1.5, 6000.0).met
    assert not mismatch.judge(spread[0], spread, sigma, 999.0).met


# Reading the runs

def write_run(folder, title, seed, lines):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{title}\n.param MC_MM_SWITCH={1 if seed else 0}\n.option seed={seed or 1}\n.temp 27\n")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def offset_lines(value):
    return [f"offset_sweep_uv = {value}", f"offset_follower_uv = {-value}"]


def sample_folders(out, count=3, nominal=False, title="* run at tt, 1.8 V, 27 C"):
    base = out / "spec" / "offset"
    for seed in range(1, count + 1):
        write_run(base / f"tt_sample_{seed}", title, seed, offset_lines(100.0 * seed))
    if nominal:
        write_run(base / "tt", title, 0, offset_lines(-5.0))
    return base


def test_samples_are_read_by_seed(tmp_path):
    sample_folders(tmp_path, nominal=True)
    samples = mismatch.read_samples(tmp_path, mismatch.OFFSET, TT, 3)
    assert [(sample.seed, sample.figures["offset_sweep_uv"]) for sample in samples] == [(1, 100.0), (2, 200.0), (3, 300.0)]


def test_nominal_run_is_read_alone(tmp_path):
    write_run(tmp_path / "spec" / "offset" / "tt", "* run at tt, 1.8 V, 27 C", 0, offset_lines(-5.0))
    assert mismatch.read_nominal(tmp_path, mismatch.OFFSET, TT).figures["offset_sweep_uv"] == -5.0


def test_nominal_run_with_mismatch_is_refused(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt"
    write_run(folder, "* run at tt, 1.8 V, 27 C", 0, offset_lines(-5.0))
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=1\n.option seed=1\n")
    with pytest.raises(CrossingError):
        mismatch.read_nominal(tmp_path, mismatch.OFFSET, TT)


def test_nominal_beside_samples_is_refused(tmp_path):
    sample_folders(tmp_path, nominal=True)
    with pytest.raises(CrossingError):
        mismatch.read_nominal(tmp_path, mismatch.OFFSET, TT)


def broken(base, case):
    if case == "missing":
        for path in (base / "tt_sample_2").iterdir():
            path.unlink()
        (base / "tt_sample_2").rmdir()
    elif case == "extra":
        write_run(base / "tt_sample_4", "* run at tt, 1.8 V, 27 C", 4, offset_lines(1.0))
    elif case == "other_corner":
        (base / "tt_sample_2" / "run.sp").write_text("* run at ss, 1.62 V, 85 C\n.param MC_MM_SWITCH=1\n.option seed=2\n")
    elif case == "wrong_seed":
        (base / "tt_sample_2" / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=1\n.option seed=7\n")
    elif case == "no_seed":
        (base / "tt_sample_2" / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=1\n")
    elif case == "no_mismatch":
        (base / "tt_sample_2" / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=0\n.option seed=2\n")
    elif case == "garbled":
        (base / "tt_sample_2" / "run.log").write_text("offset_sweep_uv = 1.2.3\noffset_follower_uv = 1\n")
    elif case == "missing_figure":
        (base / "tt_sample_2" / "run.log").write_text("offset_follower_uv = 1\n")
    elif case == "error_line":
        (base / "tt_sample_2" / "run.log").write_text("Error: the open-loop output does not cross VDD/2\noffset_follower_uv = 1\n")
    elif case == "no_log":
        (base / "tt_sample_2" / "run.log").unlink()


@pytest.mark.parametrize("case", ["missing", "extra", "other_corner", "wrong_seed", "no_seed", "no_mismatch", "garbled",
                                  "missing_figure", "error_line", "no_log"])
def test_broken_runs_are_refused(tmp_path, case):
    broken(sample_folders(tmp_path), case)
    with pytest.raises(CrossingError):
        mismatch.read_samples(tmp_path, mismatch.OFFSET, TT, 3)


def test_no_folder_is_refused(tmp_path):
    with pytest.raises(CrossingError):
        mismatch.read_samples(tmp_path, mismatch.OFFSET, TT, 3)


# The sizing's prediction

def test_prediction_is_read_in_microvolts(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[predicted.tt]\noffset_sigma_mv = 1.25\ntrim_reach_mv = 6.5\n")
    assert mismatch.prediction(sizing) == pytest.approx((1250.0, 6500.0))


@pytest.mark.parametrize("text", ["[predicted.ss]\noffset_sigma_mv = 1.0\ntrim_reach_mv = 6.0\n",
                                  "[predicted.tt]\noffset_sigma_mv = 1.0\n",
                                  "[predicted.tt]\noffset_sigma_mv = 0.0\ntrim_reach_mv = 6.0\n",
                                  "[predicted.tt]\noffset_sigma_mv = 'one'\ntrim_reach_mv = 6.0\n",
                                  "[predicted.tt\n"])
def test_prediction_refuses(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(CrossingError):
        mismatch.prediction(sizing)


# The whole script on a stand-in signoff
#
# The stand-in writes a run folder for the nominal run or for each of --samples N
# samples, with the offsets alternating about -1500 uV by MISMATCH_SPREAD, and the
# sample MISMATCH_FAR moved to MISMATCH_FAR_UV.

FAKE = """\
#!{python}
import os, sys
from pathlib import Path
words = sys.argv[1:]
bench, out = words[2], Path(words[words.index("--out") + 1])
count = int(words[words.index("--samples") + 1]) if "--samples" in words else 0
spread = float(os.environ["MISMATCH_SPREAD"])
far = int(os.environ.get("MISMATCH_FAR", "-1"))
runs = [("tt_sample_%d" % seed, seed) for seed in range(1, count + 1)] or [("tt", 0)]
for name, seed in runs:
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    offset = -1500.0 + (spread if seed % 2 else -spread) if seed else -1500.0
    if seed == far:
        offset = float(os.environ["MISMATCH_FAR_UV"])
    lines = {{
        "offset": ["offset_sweep_uv = %g" % offset, "offset_follower_uv = %g" % -offset],
        "loop": ["gbw_min_mhz = %g" % (6.9 + 0.001 * seed), "gbw_spread_pct = %g" % (12 + 0.01 * seed), "pm_min_deg = 56.5",
                 "dc_gain_db = 67"],
    }}[bench]
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\\n.param MC_MM_SWITCH=%d\\n.option seed=%d\\n" % (seed > 0, seed or 1))
    (folder / "run.log").write_text("\\n".join(lines) + "\\n")
"""

PAGE = f"# Op-amp\n\nBefore.\n\n{mismatch.BEGIN}\nold\n{mismatch.END}\n\nAfter.\n"


def spread_for(ratio):
    """The alternating step that gives sigma = ratio times the sizing's sigma(Vos)."""
    predicted, _ = mismatch.prediction()
    samples = mismatch.SAMPLES
    return ratio * predicted * math.sqrt((samples - 1) / samples)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    install_signoff_stand_in(tmp_path, monkeypatch, FAKE)
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    return doc


def run_script(tmp_path, doc, monkeypatch, ratio, far=None):
    monkeypatch.setenv("MISMATCH_SPREAD", repr(spread_for(ratio)))
    if far is not None:
        monkeypatch.setenv("MISMATCH_FAR", "7")
        monkeypatch.setenv("MISMATCH_FAR_UV", repr(far))
    return mismatch.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--plot", str(tmp_path / "plot.png")])


def test_script_inside_both_bounds_passes_and_writes_the_page(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, 0.9) == 0
    text = stand_in.read_text()
    assert text.startswith("# Op-amp\n\nBefore.\n\n" + mismatch.BEGIN) and text.endswith(mismatch.END + "\n\nAfter.\n")
    assert "| Ratio, held to 0.7 to 1.4 | 0.900 |" in text
    assert "| Samples past the reach | none |" in text
    assert "| least GBW (MHz) | 6.9 |" in text
    assert "(1) | 6.94 (40) |" in text
    assert "![Untrimmed offset over 40 samples](plot.png)" in text
    assert (tmp_path / "plot.png").stat().st_size > 0


@pytest.mark.parametrize("ratio", [0.69, 1.41])
def test_script_past_a_ratio_bound_fails(tmp_path, stand_in, monkeypatch, ratio):
    assert run_script(tmp_path, stand_in, monkeypatch, ratio) == 1
    assert f"| Ratio, held to 0.7 to 1.4 | {ratio:.3f} |" in stand_in.read_text()


@pytest.mark.parametrize("side", [-1, 1])
def test_script_names_a_sample_past_the_reach(tmp_path, stand_in, monkeypatch, capsys, side):
    _, reach = mismatch.prediction()
    assert run_script(tmp_path, stand_in, monkeypatch, 1.0, far=side * (reach + 1)) == 1
    assert f"sample 7 ({side * (reach + 1):.0f} uV)" in stand_in.read_text()
    assert "sample 7: offset" in capsys.readouterr().out


def test_script_without_signoff_fails_and_leaves_the_page(tmp_path, monkeypatch):
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert mismatch.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--plot", str(tmp_path / "plot.png")]) == 2
    assert doc.read_text() == PAGE


def test_script_with_a_garbled_run_fails_and_leaves_the_page(tmp_path, stand_in, monkeypatch):
    monkeypatch.setenv("MISMATCH_SPREAD", "nan")
    assert mismatch.main(["--out", str(tmp_path / "out"), "--doc", str(stand_in), "--plot", str(tmp_path / "plot.png")]) == 2
    assert stand_in.read_text() == PAGE
    assert os.path.isdir(tmp_path / "out" / "offset" / "samples" / "spec" / "offset" / "tt_sample_40")
