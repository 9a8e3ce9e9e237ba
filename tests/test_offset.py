"""The offset bench: the sweep's offset against the follower's error on the schematic
at tt and trim code 0, the planted copy whose follower reads Vin - Vout, and the
bench's readings on a planted op-amp whose offset follows the trim code."""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import FaultPatchError, patched_copy

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
OFFSET = ROOT / "benches" / "opamp" / "offset.sp"
SWAPPED = ROOT / "tests" / "faults" / "offset_follower_swapped.patch"
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

FIGURES = ["offset_sweep_uv", "offset_follower_uv"]

# The plan's window for the follower's error against minus the sweep's offset
AGREEMENT_UV = 50.0

# The cross-check runs at code 0, where the offset must be many windows wide, so that
# a swapped sense cannot pass by the offset being small
CROSS_CHECK_CODE = 0
LEAST_OFFSET_UV = 10 * AGREEMENT_UV

# Planted reading tolerance, far under the window
READ_TOLERANCE_UV = 0.5


class OffsetCheckError(ValueError):
    """A figure or file that the cross-check needs is missing or not in its form."""


# Comparison

def figure(number):
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise OffsetCheckError(f"expected a finite figure, got {number!r}")
    return float(number)


def offsets_disagree_uv(sweep_uv, follower_uv):
    """How far the follower's error is from minus the sweep's offset, signed values."""
    return abs(figure(follower_uv) + figure(sweep_uv))


def offsets_agree(sweep_uv, follower_uv):
    return offsets_disagree_uv(sweep_uv, follower_uv) <= AGREEMENT_UV


# Decks

def tt_corner():
    corners = [corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1:
        raise OffsetCheckError(f"expected one tt corner in {LIMITS.name}, found {len(corners)}")
    return corners[0]


def swapped_copy(folder, bench=OFFSET):
    """A copy of the offset bench in `folder` with the swapped-sense patch applied. Returns its text."""
    return patched_copy(SWAPPED, bench.read_text(), OFFSET.relative_to(ROOT), folder)


def run_bench(text, cells, corner, folder, **params):
    deck = spice.bench_deck(text, cells, corner["vdd"], corner["temp"], params=tuple(params.items()))
    return spice.read_figures(spice.run(deck, folder), FIGURES)


# Schematic at tt, code 0

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    base = tmp_path_factory.mktemp("offset")
    corner = tt_corner()
    cells = f".lib {spice.model_library(corner['process'])} {corner['process']}\n.include {NETLIST}"
    jobs = {"bench": OFFSET.read_text(), "swapped": swapped_copy(base / "copy")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_bench, text, cells, corner, base / name, code=CROSS_CHECK_CODE)
                   for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_follower_error_is_minus_the_sweep_offset(schematic):
    figures = schematic["bench"]
    assert abs(figures["offset_sweep_uv"]) > LEAST_OFFSET_UV
    assert offsets_agree(figures["offset_sweep_uv"], figures["offset_follower_uv"])


def test_swapped_follower_fails_the_cross_check(schematic):
    figures = schematic["swapped"]
    assert not offsets_agree(figures["offset_sweep_uv"], figures["offset_follower_uv"])


def test_swapped_copy_refuses_a_bench_without_the_patched_line(tmp_path):
    moved = tmp_path / "moved.sp"
    moved.write_text(OFFSET.read_text().replace("v(inn) - v(inp)\n", "v(inn) - v(inp) + 0\n"))
    with pytest.raises(FaultPatchError):
        swapped_copy(tmp_path / "copy", moved)


# Comparison just past the window, both signs

@pytest.mark.parametrize("sweep_uv", [-7000.0, 7000.0])
@pytest.mark.parametrize("step_uv, agrees", [(-0.5, True), (0.5, False)], ids=["inside", "past"])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_agreement_just_past_the_window(sweep_uv, step_uv, agrees, side):
    follower_uv = -sweep_uv + side * (AGREEMENT_UV + step_uv)
    assert offsets_agree(sweep_uv, follower_uv) == agrees


def test_equal_signs_disagree():
    assert not offsets_agree(7000.0, 7000.0)


@pytest.mark.parametrize("value", [None, "12", math.nan, math.inf, True])
def test_comparison_refuses_what_is_not_a_figure(value):
    with pytest.raises(OffsetCheckError):
        offsets_agree(value, 1.0)
    with pytest.raises(OffsetCheckError):
        offsets_agree(1.0, value)


@pytest.mark.parametrize("text", [
    "offset_follower_uv = 12.5\n",
    "offset_sweep_uv = -12.5\noffset_follower_uv = twelve\n",
    "offset_sweep_uv = -12.5\noffset_sweep_uv = -12.5\noffset_follower_uv = 12.5\n",
])
def test_figure_reader_refuses(text):
    with pytest.raises(spice.SpiceError):
        spice.read_figures(text, FIGURES)


# Planted op-amp
#
# The output is VDD/2 + A (v(inp) - v(inn) - Vos) near VDD/2 and saturates smoothly
# at the rails by a tanh, through 1 Ohm. A hard clip stops ngspice's Newton steps
# converging in the follower. Vos is `base` plus `lsb` for each LSB of the trim code
# above 32, each bit read as high above half the supply, so a bit read in the wrong
# place shows in the offset. In the follower the error is then -Vos A / (1 + A).

PLANTED_CORNER = {"temp": 27, "vdd": 1.8}
PLANTED_GAIN = 1e4
BASE_UV = 300.0
LSB_UV = 100.0


def planted_opamp(base_uv=BASE_UV, lsb_uv=LSB_UV, gain=PLANTED_GAIN, ceiling=None):
    """The op-amp; `ceiling` (volts above vss) caps the output below VDD/2 when given."""
    bits = " + ".join(f"{2 ** bit} * u(v(trim{bit}, vss) - 0.5 * v(vdd, vss))" for bit in range(6))
    error = f"(v(inp, inn) - v(offset, vss))"
    if ceiling is None:
        drive = f"0.5 * v(vdd, vss) * (1 + tanh({2 * gain:.12g} * {error} / v(vdd, vss)))"
    else:
        drive = f"{ceiling / 2:.12g} * (1 + tanh({gain:.12g} * {error}))"
    return "\n".join([
        ".subckt opamp vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5",
        f"Boffset offset vss V = {base_uv * 1e-6:.12g} + {lsb_uv * 1e-6:.12g} * ({bits} - 32)",
        f"Bdrive drive vss V = {drive}",
        "Rout drive out 1",
        ".ends",
    ])


def planted_offset_uv(code, base_uv=BASE_UV, lsb_uv=LSB_UV):
    return base_uv + lsb_uv * (code - 32)


def run_planted(folder, cells, **params):
    deck = spice.bench_deck(OFFSET.read_text(), cells, PLANTED_CORNER["vdd"], PLANTED_CORNER["temp"],
                            title="* offset on a planted op-amp", params=tuple(params.items()))
    return spice.run(deck, folder)


@pytest.mark.parametrize("code", [0, 1, 2, 4, 8, 16, 32, 63, 21, 42])
def test_bench_reads_the_planted_offset_at_each_code(tmp_path, code):
    figures = spice.read_figures(run_planted(tmp_path, planted_opamp(), code=code), FIGURES)
    offset = planted_offset_uv(code)
    assert figures["offset_sweep_uv"] == pytest.approx(offset, abs=READ_TOLERANCE_UV)
    assert figures["offset_follower_uv"] == pytest.approx(-offset * PLANTED_GAIN / (1 + PLANTED_GAIN), abs=READ_TOLERANCE_UV)


def test_default_code_is_32(tmp_path):
    figures = spice.read_figures(run_planted(tmp_path, planted_opamp()), FIGURES)
    assert figures["offset_sweep_uv"] == pytest.approx(BASE_UV, abs=READ_TOLERANCE_UV)


@pytest.mark.parametrize("vcm", [0.3, 1.5])
def test_follower_holds_the_output_at_mid_supply_at_any_common_mode(tmp_path, vcm):
    """An offset that follows v(inp) by 1 mV a volt. The follower holds inp at vcm,
    while the sweep moves it by the offset itself, which adds 0.1 % to its reading."""
    slope = 1e-3
    cells = planted_opamp().replace("V = ", f"V = {slope} * (v(inp, vss) - 0.9) + ", 1)
    figures = spice.read_figures(run_planted(tmp_path, cells, vcm=vcm), FIGURES)
    offset = BASE_UV + slope * 1e6 * (vcm - 0.9)
    assert figures["offset_sweep_uv"] == pytest.approx(offset / (1 - slope), abs=READ_TOLERANCE_UV)
    assert figures["offset_follower_uv"] == pytest.approx(-offset * PLANTED_GAIN / (1 + PLANTED_GAIN), abs=READ_TOLERANCE_UV)


def error_lines(folder):
    return [line for line in (Path(folder) / "ngspice.log").read_text().splitlines() if re.match(r"\s*Error\b", line)]


def test_inverted_gain_is_refused_without_a_sweep_figure(tmp_path):
    """A falling transfer. The operating point still finds the follower's unstable
    balance near VDD/2, so the sweep alone refuses it."""
    with pytest.raises(spice.SpiceError):
        run_planted(tmp_path, planted_opamp(gain=-PLANTED_GAIN))
    assert [line for line in error_lines(tmp_path) if "does not cross VDD/2 exactly once, rising" in line]
    assert "offset_sweep_uv" not in (tmp_path / "ngspice.log").read_text()


def test_output_that_cannot_reach_mid_supply_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_planted(tmp_path, planted_opamp(ceiling=0.6))
    assert [line for line in error_lines(tmp_path) if "does not cross VDD/2" in line]
    assert "offset_sweep_uv" not in (tmp_path / "ngspice.log").read_text()
