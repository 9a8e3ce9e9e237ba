"""benches/opamp/crossings.py: its reader, its judgement just past each limit it
applies, and its refusal of failed runs and of garbled or missing input."""

import hashlib
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import install_signoff_stand_in, load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "opamp" / "crossings.py"

crossings = load_script(SCRIPT)

STEP = 0.01


# Bars from the limits files

def test_bars_are_the_rows_of_the_files():
    locked = {row["name"]: row for row in tomllib.loads(crossings.LIMITS.read_text())["spec"]}
    own = {row["name"]: row for row in tomllib.loads(crossings.PROJECT.read_text())["spec"]}
    found = {bench: {(bar.figure, bar.low, bar.high) for bar in bars} for bench, bars in crossings.bars().items()}
    currents = ("current_pct", locked["startup_currents"]["min"], locked["startup_currents"]["max"])
    bias = ("bias_ua", own["bias_op"]["min"], own["bias_op"]["max"])
    assert found == {
        "dc": {("iq_ua", None, locked["iq"]["max"])},
        "startup": {("settle_us", None, locked["startup"]["max"]), currents, bias},
        "dip": {currents, bias},
    }


def test_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "iq"\nfigure = "dc.iq_ua"\nmax = 250\n')
    with pytest.raises(crossings.CrossingError, match="startup_currents"):
        crossings.bars(limits=limits)


def test_dip_pins_the_sizing_bias_voltages():
    """The dip's reference operating point is pinned like the startup bench's."""
    bias = tomllib.loads((ROOT / "design" / "opamp" / "sizing.toml").read_text())["bias"]
    lines = [line for line in (ROOT / "benches" / "opamp" / "dip.sp").read_text().splitlines() if line.startswith(".nodeset")]
    assert lines == [f".nodeset v(xdut.xbias.nbeta) = {bias['nbeta_v']:g} v(xdut.xbias.pbeta) = {bias['pbeta_v']:g}"]


# Judgement just past each limit

def inside(bar):
    if bar.low is not None and bar.high is not None:
        return (bar.low + bar.high) / 2
    return bar.high / 2 if bar.high is not None else bar.low + 1


def figures_inside(bench):
    run = next(run for run in crossings.RUNS if run.bench == bench)
    values = {name: [0.5] * count for name, count in run.counts.items()}
    for bar in crossings.bars()[bench]:
        values[bar.figure] = [inside(bar)] * run.counts[bar.figure]
    return values


LIMIT_CASES = [
    pytest.param(bench, index, bound, id=f"{bench}-{bar.row}-{bound}")
    for bench, bars in crossings.bars().items()
    for index, bar in enumerate(bars)
    for bound in ("low", "high")
    if getattr(bar, bound) is not None
]


@pytest.mark.parametrize("bench, index, bound", LIMIT_CASES)
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_value_just_past_a_limit_misses(bench, index, bound, past):
    bar = crossings.bars()[bench][index]
    figures = figures_inside(bench)
    edge = getattr(bar, bound)
    step = STEP if (bound == "high") == past else -STEP
    figures[bar.figure][0] = edge + step
    misses = crossings.judge(figures, crossings.bars()[bench])
    assert len(misses) == (1 if past else 0)
    if past:
        assert bar.row in misses[0]


@pytest.mark.parametrize("order", [(94.9, 100.0, 105.1), (105.1, 100.0, 94.9)], ids=["low_first", "high_first"])
def test_each_current_is_named_in_both_orders(order):
    figures = figures_inside("dip") | {"current_pct": list(order)}
    misses = crossings.judge(figures, crossings.bars()["dip"])
    named = {miss.split(" current_pct")[0]: miss for miss in misses}
    assert sorted(named) == ["PMOS tail", "bias"]
    assert "below" in named["bias" if order[0] < 95 else "PMOS tail"]
    assert crossings.span(list(order)) == "94.9 to 105.1"


# The reader

LOG = """\
Note: Simulation executed from .control section
bias_ua = 5.00328
recover_us = 0.65
current_pct = 99.9999
current_pct = 1.0e2
current_pct = 99.9998
"""
DIP = {"bias_ua": 1, "current_pct": 3, "recover_us": 1}


def test_reader_keeps_order():
    assert crossings.read_figures(LOG, DIP) == {"bias_ua": [5.00328], "current_pct": [99.9999, 100.0, 99.9998], "recover_us": [0.65]}


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(LOG.replace("recover_us = 0.65\n", ""), id="missing"),
        pytest.param(LOG + "current_pct = 100\n", id="fourth"),
        pytest.param(LOG.replace("= 0.65", "= "), id="empty"),
        pytest.param(LOG.replace("= 0.65", "= nan"), id="nan"),
        pytest.param(LOG.replace("= 1.0e2", "= 100 %"), id="trailing"),
        pytest.param(LOG.replace("= 0.65", "= $&recover_us"), id="unexpanded"),
        pytest.param(LOG + "Error: &y: no such variable.\n", id="ngspice_error"),
        pytest.param("", id="nothing"),
    ],
)
def test_reader_refuses(text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(text, DIP)


@pytest.mark.parametrize("count", [0, 2])
def test_run_log_must_be_one(tmp_path, count):
    for number in range(count):
        folder = tmp_path / "spec" / "dip" / f"tt_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LOG)
    with pytest.raises(crossings.CrossingError):
        crossings.run_log(tmp_path, "dip")


# The page

PAGE = f"# Op-amp\n\nBefore.\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter.\n"


def test_block_replaces_only_between_markers(tmp_path):
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    crossings.write_block(doc, ["| a |", "| b |"])
    assert doc.read_text() == PAGE.replace("\nold\n", "\n| a |\n| b |\n")


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(None, id="no_page"),
        pytest.param(PAGE.replace(crossings.END, ""), id="no_end"),
        pytest.param(PAGE.replace(crossings.BEGIN, "x").replace(crossings.END, crossings.BEGIN).replace("x", crossings.END), id="reversed"),
        pytest.param(PAGE + crossings.BEGIN + "\n", id="twice"),
    ],
)
def test_block_refuses(tmp_path, text):
    doc = tmp_path / "opamp.md"
    if text is not None:
        doc.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.write_block(doc, ["| a |"])


# The whole script on a stand-in signoff
#
# The stand-in takes the place of `signoff sim`: it writes a run.log for the bench
# into --out and exits as told by CROSSINGS_FAKE, so no simulation runs.

FAKE = """\
#!{python}
import os, sys
from pathlib import Path
words = sys.argv[1:]
bench, out = words[2], Path(words[words.index("--out") + 1])
mode = os.environ["CROSSINGS_FAKE"]
if mode == "crash":
    sys.exit(2)
if mode == "edit" and bench == "dc":
    with open(os.environ["CROSSINGS_EDITED"], "a") as stream:
        stream.write("* edited\\n")
text = {{
    "dc": "iq_ua = 190\\n",
    "startup": "bias_ua = 2.5\\nsettle_us = 0\\ncurrent_pct = 100\\ncurrent_pct = 100\\ncurrent_pct = 100\\n",
    "dip": "bias_ua = 2.5\\nrecover_us = 0.5\\ncurrent_pct = 100\\ncurrent_pct = 100\\ncurrent_pct = 100\\n",
}}[bench]
if mode == "low" and bench == "dip":
    text = text.replace("recover_us = 0.5\\ncurrent_pct = 100", "recover_us = 0.5\\ncurrent_pct = 94.99")
if mode == "garbled" and bench == "startup":
    text = text.replace("settle_us = 0", "settle_us = ")
folder = out / "spec" / bench / "corner"
folder.mkdir(parents=True)
(folder / "run.log").write_text(text)
sys.exit(1 if mode in ("low", "exit") else 0)
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    install_signoff_stand_in(tmp_path, monkeypatch, FAKE)
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    return doc


def run_script(tmp_path, doc, monkeypatch, mode):
    monkeypatch.setenv("CROSSINGS_FAKE", mode)
    return crossings.main(["--out", str(tmp_path / "out"), "--doc", str(doc)])


def test_all_met_passes(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "met") == 0
    text = stand_in.read_text()
    rows = [line for line in text.splitlines() if line.startswith("| `")]
    assert len(rows) == len(crossings.crossing_corners())
    assert all(row.endswith("| met |") for row in rows)
    assert "made by `make crossings` on " in text and f" commit {head()}" in text
    assert text.count(f"(sha256 of the files read: {files_digest(crossings.inputs())})") == 1


def test_current_past_its_limit_fails_and_is_tabled(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "low") == 1
    assert "dip: bias current_pct 94.99 below 95" in stand_in.read_text()


def test_nonzero_exit_alone_fails(tmp_path, stand_in, monkeypatch):
    assert run_script(tmp_path, stand_in, monkeypatch, "exit") == 1
    assert "signoff sim exited 1" in stand_in.read_text()


@pytest.mark.parametrize("mode", ["garbled", "crash"])
def test_unreadable_run_fails_and_leaves_the_page(tmp_path, stand_in, monkeypatch, mode):
    assert run_script(tmp_path, stand_in, monkeypatch, mode) == 2
    assert stand_in.read_text() == PAGE


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "git_only"
    tools.mkdir()
    (tools / "git").symlink_to(shutil.which("git"))
    monkeypatch.setenv("PATH", str(tools))
    doc = tmp_path / "opamp.md"
    doc.write_text(PAGE)
    assert crossings.main(["--out", str(tmp_path / "out"), "--doc", str(doc)]) == 2
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert doc.read_text() == PAGE


def test_missing_git_fails(tmp_path, stand_in, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "tools"))
    assert run_script(tmp_path, stand_in, monkeypatch, "met") == 2
    assert "cannot run git" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE


def test_missing_input_fails(tmp_path, stand_in, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "INPUTS", crossings.INPUTS + ("benches/opamp/nothing.sp",))
    assert run_script(tmp_path, stand_in, monkeypatch, "met") == 2
    assert "benches/opamp/nothing.sp is missing" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE


def test_file_edited_during_the_runs_fails(tmp_path, stand_in, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    monkeypatch.setenv("CROSSINGS_EDITED", str(deck))
    monkeypatch.setattr(crossings, "inputs", lambda: [str(deck)])
    monkeypatch.setattr(crossings, "tree", lambda paths: "a stand-in tree")
    assert run_script(tmp_path, stand_in, monkeypatch, "edit") == 2
    assert "deck.sp changed while the runs ran" in capsys.readouterr().err
    assert stand_in.read_text() == PAGE


# The record of the tree

def head():
    return subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def files_digest(paths):
    """The files' hash computed again here: sha256 over `path sha256-of-content` lines."""
    lines = "".join(f"{path} {hashlib.sha256((ROOT / path).read_bytes()).hexdigest()}\n" for path in paths)
    return hashlib.sha256(lines.encode()).hexdigest()[:16]


def test_inputs_are_the_configuration_its_files_and_the_decks():
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    expected = {config["include"], crossings.CONFIG, "signoff/opamp.toml", "benches/opamp/crossings.py",
                *(cell["schematic"] for cell in config["cell"]), *(bench["deck"] for bench in config["bench"])}
    assert set(crossings.inputs()) == expected


def test_record_of_a_clean_tree_names_the_commit_and_the_hash():
    """The locked limits file is never edited, so its tree is clean."""
    paths = ["signoff/opamp.limits.toml"]
    status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True, check=True)
    assert status.stdout == "", "the locked limits file is changed in this tree"
    assert crossings.tree(paths) == f"commit {head()} (sha256 of the files read: {files_digest(paths)})"


def test_record_of_a_changed_tree_names_the_hash_once(monkeypatch):
    paths = ["signoff/opamp.limits.toml"]
    answers = {"rev-parse": "0123456789ab\n", "status": " M signoff/opamp.limits.toml\n"}
    monkeypatch.setattr(crossings, "git", lambda *words: answers[words[0]])
    assert crossings.tree(paths) == ("the working tree on commit 0123456789ab, with `signoff/opamp.limits.toml` "
                                       f"changed or new (sha256 of the files read: {files_digest(paths)})")
