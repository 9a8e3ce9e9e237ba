"""The trim bench and its post script: the table's reader, the figures just past the
offset_trimmed row, and the chosen code's offset on the schematic at tt against a
follower run of the offset bench at that code."""

import math
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import load_script

from tilemint import spice
from tilemint.calibrate import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "benches" / "opamp" / "trim.sp"
OFFSET = ROOT / "benches" / "opamp" / "offset.sp"
SCRIPT = ROOT / "benches" / "opamp" / "trim.py"
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

trim_post = load_script(SCRIPT)

# The plan's window between the search's offset and the follower's at that code
AGREEMENT_UV = 50.0
FIGURES = ["offset_uv", "code", "measurements", "in_range", "offset_untrimmed_uv", "reach_low_uv", "reach_high_uv",
           "lsb_uv", "step_largest_uv"]


def limit(name, bound):
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise ValueError(f"expected one row {name} with a {bound} in {LIMITS.name}")
    return rows[0][bound]


def write_table(folder, offsets, codes=None):
    codes = range(len(offsets)) if codes is None else codes
    folder.mkdir(parents=True, exist_ok=True)
    (folder / trim_post.TABLE).write_text("".join(f" {code:.8e} {offset:.8e} \n" for code, offset in zip(codes, offsets)))
    return folder


def linear(zero_at, lsb_uv=190.0):
    """Offsets rising with the code, crossing zero at code `zero_at`."""
    return [lsb_uv * (code - zero_at) for code in range(64)]


def post(folder, capsys):
    status = trim_post.main([str(folder)])
    return status, capsys.readouterr().out


# Post script on written tables

def test_figures_of_a_linear_table(tmp_path, capsys):
    status, out = post(write_table(tmp_path, linear(40.25)), capsys)
    assert status == 0
    figures = spice.read_figures(out, FIGURES)
    assert figures["code"] == 40 and figures["offset_uv"] == pytest.approx(47.5)
    assert figures["offset_untrimmed_uv"] == pytest.approx(-1567.5)
    assert figures["reach_low_uv"] == pytest.approx(32 * 190.0) and figures["reach_high_uv"] == pytest.approx(31 * 190.0)
    assert figures["lsb_uv"] == pytest.approx(190.0) and figures["step_largest_uv"] == pytest.approx(190.0)
    assert figures["in_range"] == 1 and figures["measurements"] <= 10


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("step_uv, meets", [(-0.5, True), (0.5, False)], ids=["inside", "past"])
def test_offset_just_past_the_row(tmp_path, capsys, sense, step_uv, meets):
    """A DAC of 1.2 mV steps whose best code leaves the row's bound plus step_uv either side."""
    bar = limit("offset_trimmed", "max")
    offsets = [sense * (1200.0 * (code - 20) + bar + step_uv) for code in range(64)]
    status, out = post(write_table(tmp_path, offsets), capsys)
    figures = spice.read_figures(out, FIGURES)
    assert status == 0 and figures["code"] == 20
    assert figures["offset_uv"] == pytest.approx(bar + step_uv)
    assert (figures["offset_uv"] <= bar) == meets


@pytest.mark.parametrize("sign", [1, -1])
def test_out_of_range_says_so_and_reports_the_nearer_end(tmp_path, capsys, sign):
    offsets = [sign * (800.0 + 100.0 * code) for code in range(64)]
    status, out = post(write_table(tmp_path, offsets), capsys)
    figures = spice.read_figures(out, FIGURES)
    assert status == 0 and figures["in_range"] == 0 and figures["code"] == 0 and figures["offset_uv"] == pytest.approx(800.0)
    assert "trim: out of range" in out


def test_largest_step_is_found_in_both_orders(tmp_path, capsys):
    for where in (10, 50):
        offsets = linear(31.5)
        offsets = [value + (300.0 if code > where else 0.0) for code, value in enumerate(offsets)]
        _, out = post(write_table(tmp_path / str(where), offsets), capsys)
        assert spice.read_figures(out, FIGURES)["step_largest_uv"] == pytest.approx(490.0)


@pytest.mark.parametrize("case", ["missing", "short", "long", "garbled", "nan", "misordered", "one_column"])
def test_broken_table_fails_with_an_error_line(tmp_path, capsys, case):
    offsets = linear(31.5)
    if case == "short":
        write_table(tmp_path, offsets[:63])
    elif case == "long":
        write_table(tmp_path, offsets + [1.0])
    elif case == "garbled":
        write_table(tmp_path, offsets)
        text = (tmp_path / trim_post.TABLE).read_text().replace("e+03", "e+0x", 1)
        (tmp_path / trim_post.TABLE).write_text(text)
    elif case == "nan":
        write_table(tmp_path, offsets[:5] + [math.nan] + offsets[6:])
    elif case == "misordered":
        write_table(tmp_path, offsets, codes=[1, 0, *range(2, 64)])
    elif case == "one_column":
        tmp_path.mkdir(exist_ok=True)
        (tmp_path / trim_post.TABLE).write_text("".join(f"{value}\n" for value in offsets))
    status, out = post(tmp_path, capsys)
    assert status == 1 and out.startswith("Error: trim search:")
    assert "offset_uv" not in out


def test_reader_refuses_what_the_search_would_not_see(tmp_path):
    with pytest.raises(CalibrationError):
        trim_post.read_table(tmp_path / "absent.txt")


# Schematic at tt

def tt_corner():
    corners = [corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1:
        raise ValueError(f"expected one tt corner in {LIMITS.name}, found {len(corners)}")
    return corners[0]


# The mismatch sample of the cross-check. Both decks instantiate the same netlist
# before any other element that draws, so one seed gives both the same devices, as
# signoff's samples of the two benches show (doc/opamp.md, trim). Seed 2 leaves the
# untrimmed offset near +0.13 mV, 1.8 mV from the schematic's own, and trims at code 31.
SEED = 2


def sample_cells(corner, seed=SEED):
    """The kit's models with mismatch on and a fixed seed, and the op-amp's netlist."""
    lines = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in spice.model_lines(corner["process"])]
    if not any("MC_MM_SWITCH=1" in line for line in lines):
        raise ValueError("the model lines hold no mismatch switch")
    return "\n".join([*lines, f".option seed={seed}", f".include {NETLIST}"])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The trim bench and its post script at tt on one mismatch sample, then the offset
    bench on the same sample at the chosen code and at code 32."""
    base = tmp_path_factory.mktemp("trim")
    corner = tt_corner()
    cells = sample_cells(corner)
    spice.run(spice.bench_deck(TRIM.read_text(), cells, corner["vdd"], corner["temp"]), base / "trim")
    figures, result = trim_post.figures(trim_post.read_table(base / "trim" / trim_post.TABLE))
    names = ["offset_sweep_uv", "offset_follower_uv"]
    deck = spice.bench_deck(OFFSET.read_text(), cells, corner["vdd"], corner["temp"], params=[("code", result.code)])
    follower = spice.read_figures(spice.run(deck, base / "offset"), names)
    deck = spice.bench_deck(OFFSET.read_text(), cells, corner["vdd"], corner["temp"])
    untrimmed = spice.read_figures(spice.run(deck, base / "untrimmed"), names)
    return figures, result, follower, untrimmed


def test_search_offset_agrees_with_the_follower_at_its_code(schematic):
    figures, result, follower, _ = schematic
    assert figures["in_range"] == 1
    assert abs(result.offset + follower["offset_follower_uv"]) <= AGREEMENT_UV
    assert abs(result.offset - follower["offset_sweep_uv"]) <= AGREEMENT_UV
    assert figures["offset_uv"] <= limit("offset_trimmed", "max")


def test_sample_is_the_same_in_both_benches(schematic):
    """The trim table's offset at code 32 against the offset bench's on the same seed."""
    figures, _, _, untrimmed = schematic
    assert abs(figures["offset_untrimmed_uv"] - untrimmed["offset_sweep_uv"]) <= AGREEMENT_UV
