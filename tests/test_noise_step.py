"""The op-amp's noise and step benches: the noise against the sizing's budget and the
loop's unity-gain frequency against the small-step time constant, on the schematic
at tt, and the benches' readings on a planted op-amp of known noise, time constant
and slew rates."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import FaultPatchError, patched_copy

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
NOISE = ROOT / "benches" / "opamp" / "noise.sp"
STEP = ROOT / "benches" / "opamp" / "step.sp"
LOOP = ROOT / "benches" / "opamp" / "loop.sp"
LOOP_FAULT = ROOT / "tests" / "faults" / "loop_gain_two.patch"
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

NOISE_TOLERANCE = 0.20
GBW_TOLERANCE = 0.25
READ_TOLERANCE = 1e-3

# The loop bench's step at VDD/2, where the GBW cross-check reads it
MID_STEP = 18
GBW_AT_MID = f"gbw_mhz_{MID_STEP}"


class CrossCheckError(ValueError):
    """A figure or file that a comparison needs is missing or not in its form."""


# Comparisons

def positive(number):
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
        raise CrossCheckError(f"expected a positive finite figure, got {number!r}")
    return number


def deviation(value, reference):
    """The relative deviation of `value` from `reference`."""
    return positive(value) / positive(reference) - 1


def step_gbw_mhz(tau_ns):
    """The unity-gain frequency that the small-step time constant implies."""
    return 1e3 / (2 * math.pi * positive(tau_ns))


def noise_agrees(simulated_nv, predicted_nv):
    return abs(deviation(simulated_nv, predicted_nv)) <= NOISE_TOLERANCE


def gbw_agrees(loop_gbw_mhz, tau_ns):
    """The loop's unity-gain frequency against 1 / (2 pi tau) of the small step,
    as a deviation from the latter."""
    return abs(deviation(loop_gbw_mhz, step_gbw_mhz(tau_ns))) <= GBW_TOLERANCE


# Decks

def limits_table():
    return tomllib.loads(LIMITS.read_text())


def tt_corner():
    corners = [corner for corner in limits_table().get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1:
        raise CrossCheckError(f"expected one tt corner in {LIMITS.name}, found {len(corners)}")
    return corners[0]


def limit(name, bound):
    rows = [row for row in limits_table().get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise CrossCheckError(f"expected one row {name} with a {bound} in {LIMITS.name}")
    return rows[0][bound]


def deck(bench_text, cells, corner):
    return spice.bench_deck(bench_text, cells, corner["vdd"], corner["temp"])


def schematic_cells(corner):
    return f".lib {spice.model_library(corner['process'])} {corner['process']}\n.include {NETLIST}"


def planted_loop(folder, bench=LOOP):
    """A copy of the loop bench in `folder` with tests/faults/loop_gain_two.patch
    applied, which reads where the loop gain is 2 instead of 1. Returns its text."""
    return patched_copy(LOOP_FAULT, bench.read_text(), LOOP.relative_to(ROOT), folder)


# Schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The noise, step and loop benches and the loop bench's planted copy at tt, two
    at a time. The two loop runs take most of the time, so they start first."""
    base = tmp_path_factory.mktemp("noise_step")
    corner = tt_corner()
    cells = schematic_cells(corner)
    jobs = {
        "loop": (LOOP.read_text(), [GBW_AT_MID]),
        "planted_loop": (planted_loop(base / "planted"), [GBW_AT_MID]),
        "step": (STEP.read_text(), ["tau_ns", "slew_vus"]),
        "noise": (NOISE.read_text(), ["vn_10k_nv"]),
    }

    def run(name):
        text, figures = jobs[name]
        return spice.read_figures(spice.run(deck(text, cells, corner), base / name), figures)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name) for name in jobs}
        return {name: future.result() for name, future in futures.items()}


def test_noise_matches_the_sizing_budget(schematic):
    simulated = schematic["noise"]["vn_10k_nv"]
    predicted = tomllib.loads(SIZING.read_text())["predicted"]["tt"]["noise_10k_nv"]
    assert noise_agrees(simulated, predicted), \
        f"input noise at 10 kHz: noise bench {simulated:.2f} nV/rtHz, sizing {predicted:.2f} nV/rtHz"


def test_loop_gbw_agrees_with_the_small_step(schematic):
    gbw, tau = schematic["loop"][GBW_AT_MID], schematic["step"]["tau_ns"]
    assert gbw_agrees(gbw, tau), \
        f"loop GBW at VDD/2 {gbw:.3f} MHz, small step tau {tau:.3f} ns or {step_gbw_mhz(tau):.3f} MHz"


def test_planted_loop_fails_the_cross_check(schematic):
    assert not gbw_agrees(schematic["planted_loop"][GBW_AT_MID], schematic["step"]["tau_ns"])


# The comparisons, on made-up figures

@pytest.mark.parametrize("share, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_noise_comparison_just_past_each_side(share, agrees):
    assert noise_agrees(20.0 * share, 20.0) == agrees


@pytest.mark.parametrize("share, agrees", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_gbw_comparison_just_past_each_side(share, agrees):
    tau_ns = 20.0
    assert gbw_agrees(step_gbw_mhz(tau_ns) * share, tau_ns) == agrees


@pytest.mark.parametrize("value", [0.0, -8.0, math.nan, math.inf, None, "8.0", True])
def test_comparisons_refuse_what_is_not_a_figure(value):
    with pytest.raises(CrossCheckError):
        gbw_agrees(value, 20.0)
    with pytest.raises(CrossCheckError):
        gbw_agrees(8.0, value)
    with pytest.raises(CrossCheckError):
        noise_agrees(value, 20.0)


PRINTOUT = "tau_ns = 20.23\nslew_vus = 4.755\n"


def test_figure_reader_reads_the_step_bench():
    assert spice.read_figures(PRINTOUT, ["tau_ns", "slew_vus"]) == {"tau_ns": 20.23, "slew_vus": 4.755}


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(PRINTOUT.replace("tau_ns = 20.23\n", ""), id="missing"),
        pytest.param(PRINTOUT.replace("= 20.23", "= "), id="empty"),
        pytest.param(PRINTOUT.replace("= 20.23", "= nan"), id="nan"),
        pytest.param(PRINTOUT.replace("= 4.755", "= 4.755 V/us"), id="trailing"),
        pytest.param(PRINTOUT + "tau_ns = 20.23\n", id="twice"),
    ],
)
def test_figure_reader_refuses(text):
    with pytest.raises(spice.SpiceError):
        spice.read_figures(text, ["tau_ns", "slew_vus"])


def test_planted_copy_refuses_a_loop_bench_without_the_patched_line(tmp_path):
    moved = tmp_path / "moved.sp"
    moved.write_text(LOOP.read_text().replace("  let gain = db(loop)\n", "  let gain = db(loop) + 0\n"))
    with pytest.raises(FaultPatchError):
        planted_loop(tmp_path / "copy", moved)


# Planted op-amp
#
# A transconductance gm drives a capacitor whose leak sets a DC gain of 1e6, and an
# ideal buffer copies it to `out`. The drive is clipped at +rise and -fall, so each
# edge slews at its own rate, and the small signal settles with tau = C / gm. The
# input's noise is a resistor's, filtered by a pole at 10 kHz, so a reading at
# another frequency shows. The leak is noiseless. The loop bench's current
# injection needs a finite impedance on both sides of its break, so the buffer
# drives through 1 Ohm and inn carries 1 pF.

PLANTED_GAIN = 1e6
PLANTED_CORNER = {"temp": 27, "vdd": 1.8}
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FAST_EDGE_VUS = 8.0


def planted_opamp(tau_ns=20.0, rise_vus=50.0, fall_vus=50.0, noise_nv=10.0, gm_ms=1.0):
    """The op-amp with a time constant of tau_ns, the given slew rates and an input
    noise of noise_nv at 10 kHz."""
    capacitance = gm_ms * 1e-3 * tau_ns * 1e-9
    white = math.sqrt(2) * noise_nv * 1e-9
    resistance = white ** 2 / (4 * BOLTZMANN * (PLANTED_CORNER["temp"] + KELVIN))
    return "\n".join([
        ".subckt opamp vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5",
        f"Rnoise noise vss {resistance:.10g}",
        f"Cnoise noise vss {1 / (2 * math.pi * resistance * 1e4):.10g}",
        f"Bdrive vss held I = min(max({gm_ms * 1e-3:.10g} * (v(inp) + v(noise) - v(inn)),"
        f" {-fall_vus * 1e6 * capacitance:.10g}), {rise_vus * 1e6 * capacitance:.10g})",
        f"Cheld held vss {capacitance:.10g}",
        f"Rleak held vss {PLANTED_GAIN / (gm_ms * 1e-3):.10g} noisy=0",
        "Ebuffer drive vss held vss 1",
        "Rout drive out 1",
        "Cin inn vss 1p",
        ".ends",
    ])


def run_planted(bench_text, cells, folder, figures):
    return spice.read_figures(spice.run(deck(bench_text, cells, PLANTED_CORNER), folder), figures)


@pytest.mark.parametrize("step", [-0.1, 0.1], ids=["inside", "past"])
def test_noise_is_read_at_10k_just_past_the_limit(tmp_path, step):
    bar = limit("noise", "max")
    planted = bar + step
    figures = run_planted(NOISE.read_text(), planted_opamp(noise_nv=planted), tmp_path, ["vn_10k_nv"])
    assert figures["vn_10k_nv"] == pytest.approx(planted, rel=READ_TOLERANCE)
    assert (figures["vn_10k_nv"] > bar) == (step > 0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("step", [-0.05, 0.05], ids=["past", "inside"])
def test_slew_is_the_lesser_edge_just_past_the_limit(tmp_path, edge, step):
    """One edge at the row's bound plus `step`, the other at 8 V/us. A time
    constant of 5 ns keeps the 80 % point in the slewing part of the edge."""
    bar = limit("slew", "min")
    rates = {"rise_vus": FAST_EDGE_VUS, "fall_vus": FAST_EDGE_VUS, f"{edge}_vus": bar + step}
    figures = run_planted(STEP.read_text(), planted_opamp(tau_ns=5.0, **rates), tmp_path, ["slew_vus"])
    assert figures["slew_vus"] == pytest.approx(bar + step, rel=READ_TOLERANCE)
    assert (figures["slew_vus"] < bar) == (step < 0)


@pytest.mark.parametrize("tau_ns", [10.0, 30.0])
def test_tau_is_the_planted_time_constant(tmp_path, tau_ns):
    figures = run_planted(STEP.read_text(), planted_opamp(tau_ns=tau_ns), tmp_path, ["tau_ns"])
    closed_loop = tau_ns * PLANTED_GAIN / (1 + PLANTED_GAIN)
    assert figures["tau_ns"] == pytest.approx(closed_loop, rel=5e-3)


def test_loop_agrees_with_the_step_on_a_planted_pole(tmp_path):
    cells = planted_opamp(tau_ns=20.0)
    loop = run_planted(LOOP.read_text(), cells, tmp_path / "loop", [GBW_AT_MID])
    step = run_planted(STEP.read_text(), cells, tmp_path / "step", ["tau_ns"])
    assert loop[GBW_AT_MID] == pytest.approx(step_gbw_mhz(20.0), rel=5e-3)
    assert abs(deviation(loop[GBW_AT_MID], step_gbw_mhz(step["tau_ns"]))) < 0.01


def test_planted_loop_reads_half_the_gbw_on_a_planted_pole(tmp_path):
    planted = planted_loop(tmp_path / "copy")
    loop = run_planted(planted, planted_opamp(tau_ns=20.0), tmp_path / "run", [GBW_AT_MID])
    assert loop[GBW_AT_MID] == pytest.approx(step_gbw_mhz(20.0) / 2, rel=0.01)


def test_step_bench_fails_when_the_output_never_crosses(tmp_path):
    """Slewing at 0.1 V/us, the output cannot reach 80 % of the swing in 1 us."""
    with pytest.raises(spice.SpiceError):
        run_planted(STEP.read_text(), planted_opamp(rise_vus=0.1, fall_vus=0.1), tmp_path, ["slew_vus"])


def test_loop_deck_fails_when_the_gain_never_reaches_one(tmp_path):
    """A 1 ps time constant puts the unity-gain frequency far above the sweep."""
    with pytest.raises(spice.SpiceError):
        run_planted(LOOP.read_text(), planted_opamp(tau_ns=1e-3), tmp_path, [GBW_AT_MID])
