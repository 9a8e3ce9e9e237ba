"""The mirror bench's post script, mirror_hand.py, on written run.log files and after a run of the bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_script
from tilemint import tech

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "primitives" / "mirror_hand.py"
RUN_FOLDER = ROOT / "build" / "signoff" / "primitives.sim.mirror" / "spec" / "mirror" / "tt"

hand = load_script(SCRIPT)

# What mirror.sp prints at tt on the schematics
RUN_LOG = """\
Note: Compatibility modes selected: hs a
No. of Data Rows : 1
ratio_error_pct = 4.67019E-06
ratio_error_pct = 5.15957E-06
ratio_error_pct = 5.61621E-06
ratio_error_pct = 2.14721E-05
mirror_n14_reference_ua = 10
mirror_n14_step_v = 0.3
mirror_n14_diode_v = 0.612884
mirror_n14_ratio_equal = 4
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
mirror_n14_ratio_step = 4.18019
Note: Simulation executed from .control section
"""
FIGURE = re.compile(r"^\w+\s*=")
# The mirror_ratio row's 1 % for the layout and 0.5 % for the study's interpolation,
# typed here so that the edges below check the script's own sum
TOLERANCE_PCT = 1.5


def with_line(name, value, text=RUN_LOG):
    """The run.log with the figure `name` printed as `value`, or dropped when value is None."""
    line = re.search(rf"^{name} = .*\n", text, flags=re.M).group(0)
    return text.replace(line, "" if value is None else f"{name} = {value}\n")


def post(folder, monkeypatch, capsys, text=RUN_LOG, process="tt", temp="27"):
    """Writes run.log (none when text is None) and runs the script's main in this
    process. Returns (exit code, printed lines)."""
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    for name, value in (("DIR", str(folder)), ("CORNER", process), ("PROCESS", process), ("TEMP", temp)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    code = hand.main()
    return code, capsys.readouterr().out.splitlines()


def figures(lines):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines if FIGURE.match(line)}


def assert_fails_without_figures(code, lines):
    assert code != 0
    assert any(line.startswith("Error:") for line in lines), lines
    assert not [line for line in lines if FIGURE.match(line)], lines


def write_units(path, counts):
    """A GDS whose top cell holds `counts` unit instances per device name (None for a
    unit without a name), partly as an array and partly one level down, with a ring."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("planted")
    unit = layout.create_cell("planted_unit")
    unit.shapes(layout.layer(*tech.DIFF)).insert(db.Box(0, 0, 1000, 1000))
    ring = layout.create_cell("planted_ring")
    ring.shapes(layout.layer(*tech.TAP)).insert(db.Box(-500, -500, 0, 0))
    nested = layout.create_cell("planted_row")

    def place(cell, name, array, x):
        properties = {tech.PROPERTY_ROLE: "unit", tech.PROPERTY_RING: "planted_ring"}
        if name is not None:
            properties[tech.PROPERTY_DEVICE] = name
        instance = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0), db.Vector(2000, 0),
                                                db.Vector(0, 2000), array, 1))
        for key, value in properties.items():
            instance.set_property(key, value)

    x = 0
    for name, count in counts.items():
        array = count // 2
        if array:
            place(top, name, array, x)
            x += 2000 * array
        for _ in range(count - array):
            place(nested, name, 1, x)
            x += 2000
    top.insert(db.CellInstArray(nested.cell_index(), db.Trans()))
    placed = top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    placed.set_property(tech.PROPERTY_ROLE, "ring")
    placed.set_property(tech.PROPERTY_RING, "planted_ring")
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def hand_ratio(subset, tmp_path_factory):
    """The hand ratio for the bench figures above, as the script works it out."""
    run_log = tmp_path_factory.mktemp("hand") / "run.log"
    run_log.write_text(RUN_LOG)
    found, _, failure = hand.judge(run_log, subset, hand.SCHEMATIC, hand.LAYOUT, hand.LIMITS)
    assert failure is None
    return found["mirror_hand_ratio"]


# Comparison

def test_bench_figures_pass(tmp_path, monkeypatch, capsys):
    code, lines = post(tmp_path, monkeypatch, capsys)
    print("\n".join(lines))
    found = figures(lines)
    assert code == 0
    assert not [line for line in lines if line.startswith("Error")]
    assert found["mirror_hand_ratio"] == pytest.approx(4.184, abs=0.002)
    assert abs(found["mirror_hand_error_pct"]) < 0.1


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("margin_pct, passes", [(+0.01, False), (-0.01, True)], ids=["past", "inside"])
def test_limit_edges(tmp_path, monkeypatch, capsys, hand_ratio, side, margin_pct, passes):
    error_pct = side * (TOLERANCE_PCT + margin_pct)
    text = with_line("mirror_n14_ratio_step", f"{hand_ratio * (1 + error_pct / 100):.9g}")
    code, lines = post(tmp_path, monkeypatch, capsys, text)
    assert figures(lines)["mirror_hand_error_pct"] == pytest.approx(error_pct, abs=1e-4)
    if passes:
        assert code == 0, lines
    else:
        assert code != 0 and lines[-1].startswith("Error:"), lines


def test_swapped_reference_fails(tmp_path, monkeypatch, capsys):
    code, lines = post(tmp_path, monkeypatch, capsys, with_line("mirror_n14_ratio_step", "0.26"))
    assert code != 0 and lines[-1].startswith("Error:"), lines
    assert figures(lines)["mirror_hand_error_pct"] < -90


def test_wrong_sign_of_the_step_fails(tmp_path, monkeypatch, capsys):
    code, lines = post(tmp_path, monkeypatch, capsys, with_line("mirror_n14_step_v", "-0.3"))
    assert code != 0 and lines[-1].startswith("Error:"), lines


class DoubledTable:
    """The study with gds/ID twice what it is."""

    def __init__(self, table):
        self.table = table

    def point(self, *args, **kwargs):
        found = self.table.point(*args, **kwargs)
        return type(found)(**{**found.__dict__, "gds_id": 2 * found.gds_id})


def test_doubled_gds_id_fails(tmp_path, subset):
    (tmp_path / "run.log").write_text(RUN_LOG)
    found, _, failure = hand.judge(tmp_path / "run.log", DoubledTable(subset), hand.SCHEMATIC, hand.LAYOUT, hand.LIMITS)
    assert failure is not None
    assert found["mirror_hand_error_pct"] < -3


def test_layout_drawn_the_other_way_round_fails(tmp_path, subset):
    layout = write_units(tmp_path / "reversed.gds", {"dref": 4, "dout": 1})
    (tmp_path / "run.log").write_text(RUN_LOG)
    _, _, failure = hand.judge(tmp_path / "run.log", subset, hand.SCHEMATIC, layout, hand.LIMITS)
    assert failure is not None


# Printouts and inputs it cannot judge

@pytest.mark.parametrize(
    "text",
    [
        pytest.param(None, id="no_run_log"),
        pytest.param(with_line("mirror_n14_diode_v", "0.61 V"), id="trailing_unit"),
        # what ngspice echoes when the `let` before it failed
        pytest.param(with_line("mirror_n14_diode_v", ""), id="empty"),
        pytest.param(with_line("mirror_n14_ratio_step", "$&ratio_step"), id="unexpanded"),
        pytest.param(with_line("mirror_n14_step_v", None), id="missing_step"),
        pytest.param(with_line("mirror_n14_reference_ua", None), id="missing_reference"),
        pytest.param(with_line("mirror_n14_ratio_step", "nan"), id="nan"),
        pytest.param(with_line("mirror_n14_diode_v", "inf"), id="inf"),
        pytest.param(RUN_LOG + "mirror_n14_ratio_step = 4.18019\n", id="duplicated"),
        pytest.param("", id="empty_log"),
    ],
)
def test_unreadable_printout_fails(tmp_path, monkeypatch, capsys, text):
    assert_fails_without_figures(*post(tmp_path, monkeypatch, capsys, text))


def test_study_point_outside_the_table_fails(tmp_path, monkeypatch, capsys):
    # the drain would reach 1.2 V, above the study's largest VDS
    text = with_line("mirror_n14_diode_v", "0.9")
    assert_fails_without_figures(*post(tmp_path, monkeypatch, capsys, text))


def test_missing_layout_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hand, "LAYOUT", tmp_path / "absent.gds")
    assert_fails_without_figures(*post(tmp_path / "run", monkeypatch, capsys))


# A reference that is no diode, and fingers narrower than the study's
@pytest.mark.parametrize("drawn, planted", [("XA1 dref dref", "XA1 dref dout"), ("W=4 L=1 nf=2", "W=3 L=1 nf=2")])
def test_schematic_that_cannot_be_judged_fails(tmp_path, monkeypatch, capsys, drawn, planted):
    schematic = tmp_path / f"{hand.CELL}.spice"
    text = hand.SCHEMATIC.read_text()
    assert drawn in text
    schematic.write_text(text.replace(drawn, planted))
    monkeypatch.setattr(hand, "SCHEMATIC", schematic)
    assert_fails_without_figures(*post(tmp_path / "run", monkeypatch, capsys))


def test_units_without_a_device_name_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hand, "LAYOUT", write_units(tmp_path / "nameless.gds", {None: 1, "dout": 4}))
    assert_fails_without_figures(*post(tmp_path / "run", monkeypatch, capsys))


def test_units_of_another_device_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hand, "LAYOUT", write_units(tmp_path / "other.gds", {"dref": 1, "dother": 4}))
    assert_fails_without_figures(*post(tmp_path / "run", monkeypatch, capsys))


@pytest.mark.parametrize("process, temp", [("ss", "27"), ("tt", "85"), ("ff", "-40")])
def test_other_corners_are_not_judged(tmp_path, monkeypatch, capsys, process, temp):
    code, lines = post(tmp_path, monkeypatch, capsys, None, process, temp)
    assert code == 0
    assert len(lines) == 1 and "tt, 27 C only" in lines[0], lines


# Unit counts from the GDS

def test_counts_of_the_built_cell():
    reference, output = hand.mirror_devices()
    assert (reference.name, output.name) == ("dref", "dout")
    assert hand.unit_counts() == {"dref": 1, "dout": 4}


def test_counts_do_not_depend_on_order(tmp_path):
    layout = write_units(tmp_path / "reversed.gds", {"dout": 1, "dref": 4})
    assert hand.unit_counts(layout) == {"dref": 4, "dout": 1}


# The script as signoff runs it

def run_script(folder, process="tt", temp="27"):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": process,
           "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    return done.returncode, (done.stdout + done.stderr).splitlines()


@pytest.mark.parametrize("ratio_step, code", [("4.18019", 0), ("0.26", 1)], ids=["pass", "swapped"])
def test_exit_code_of_the_script(tmp_path, ratio_step, code):
    (tmp_path / "run.log").write_text(with_line("mirror_n14_ratio_step", ratio_step))
    found, lines = run_script(tmp_path)
    assert found == code, lines
    assert set(figures(lines)) == {"mirror_hand_ratio", "mirror_hand_error_pct"}


def test_bench_run_on_the_schematic_passes():
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run([signoff, "sim", "signoff/primitives.toml", "mirror", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code, lines = run_script(RUN_FOLDER)
    print("\n".join(lines))
    assert code == 0, lines
    assert abs(figures(lines)["mirror_hand_error_pct"]) < 0.1
