"""The op-amp's loop-gain and gm benches on a planted op-amp whose loop gain is known
by hand: the figures against the hand values, readings just past each row, the least
and largest picks in both orders, and the runs that the benches must refuse."""

import cmath
import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "opamp" / "loop.sp"
GM = ROOT / "benches" / "opamp" / "gm.sp"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

PORTS = "vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5"
VDD = 1.8
STEPS = 37
MID_STEP = 18
LOWEST_HZ = 1e-3

SUMMARY = ["gbw_min_mhz", "gbw_spread_pct", "pm_min_deg", "dc_gain_db"]
ROWS = {"gbw_min_mhz": "gbw_min", "gbw_spread_pct": "gbw_spread", "pm_min_deg": "phase_margin", "dc_gain_db": "dc_gain"}

# Reading tolerances, against the hand values. Each is well under the margin by which
# the cases below step past a limit, and far under a factor of 2 or a swapped sign.
GBW_TOLERANCE = 2e-3
PM_TOLERANCE_DEG = 0.1
DC_TOLERANCE_DB = 0.01
SPREAD_TOLERANCE_PCT = 0.1
GM_TOLERANCE = 1e-4

# Margins past each limit
GBW_MARGIN = 0.01
SPREAD_MARGIN_PCT = 0.5
PM_MARGIN_DEG = 0.5
DC_MARGIN_DB = 0.1
OFFSET_MARGIN_V = 0.002
START_MARGIN_DEG = 0.5

# Refusal bounds of both decks, from their header comments
OFF_MID_V = 0.05
START_DEG = 10.0


class PlantedError(ValueError):
    """A planted op-amp, deck or row that these tests cannot use."""


# Decks and rows

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def load_value(name):
    """The value of the loop deck's load element `name` (Cload, Rload), in SI units."""
    found = re.findall(rf"(?im)^{name}\s+out\s+mid\s+([\d.]+)(meg|[fpnumk])?\s*$", LOOP.read_text())
    if len(found) != 1:
        raise PlantedError(f"expected one {name} from out to mid in {LOOP.name}, found {len(found)}")
    number, suffix = found[0]
    return float(number) * _SUFFIX.get(suffix.lower(), 1.0)


def limit(row, bound):
    rows = [spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise PlantedError(f"expected one row {row} with a {bound} in {LIMITS.name}")
    return rows[0][bound]


def meets(figure, value):
    """Whether `value` of the loop figure meets its row."""
    row = ROWS[figure]
    spec = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == row][0]
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


CLOAD = load_value("Cload")
RLOAD = load_value("Rload")


# Planted op-amp
#
# A transconductance Gm drives node x, which holds Cc and R1 to half the supply, and a
# buffer copies x to the output through Rout. Gm is a quadratic in the input common
# mode through the chosen values at 0 V, VDD/2 and VDD. Cin at inn loads the output
# too, through the probe and Eshift, which are AC shorts. The loop gain is then
#
#     T(s) = A0 / ((1 + s / w1) (1 + s / w2)),   A0 = Gm R1 Rload / (Rload + Rout),
#     w1 = 1 / (R1 Cc),   w2 = 1 / ((Cload + Cin) (Rout || Rload)).
#
# Through Cin, the voltage probe alone would read the unity-gain frequency about 3 %
# low and the margin about 3 deg high in the first case below, so a match also checks
# how the deck joins its two probes. An offset in series with the input moves the
# output off VDD/2 by as much. An inductor in series with Rout makes a resonance that
# can lift T back through unity, which the closed-form hand calculation does not
# cover. For those cases we evaluate the planted circuit's transfer point by point,
#
#     T(s) = Gm Z1 Zload / (Rout + s L + Zload),
#     Z1 = R1 || 1 / (s Cc),   Zload = Rload || 1 / (s (Cload + Cin)),
#
# and count the crossings on the deck's own sweep.

CC = 5e-12
CIN = 1e-12


@dataclass(frozen=True)
class Planted:
    gm_us: tuple
    rout: float = 1e3
    r1: float = 1e8
    offset: str = "0"
    inductance: float = 0.0

    def gm(self, step):
        """Gm in S at common-mode step `step`, the quadratic through the chosen three."""
        low, mid, high = (value * 1e-6 for value in self.gm_us)
        share = step / (STEPS - 1)
        return low + (4 * mid - high - 3 * low) * share + (2 * high + 2 * low - 4 * mid) * share ** 2

    def cells(self):
        low, mid, high = (value * 1e-6 for value in self.gm_us)
        share = "(v(inp, vss) / v(vdd, vss))"
        gm = f"({low:.12g} + {4 * mid - high - 3 * low:.12g} * {share} + {2 * high + 2 * low - 4 * mid:.12g} * {share} ** 2)"
        output = [f"Rout drive out {self.rout:.12g}"]
        if self.inductance:
            output = [f"Rout drive series {self.rout:.12g}", f"Lout series out {self.inductance:.12g}"]
        return "\n".join([
            f".subckt opamp {PORTS}",
            "Ehalf half vss vdd vss 0.5",
            f"Cin inn vss {CIN:.12g}",
            f"Bgm half x I = {gm} * (v(inp) - v(inn) + {self.offset})",
            f"Cc x half {CC:.12g}",
            f"R1 x half {self.r1:.12g}",
            "Ebuffer drive vss x vss 1",
            *output,
            ".ends",
        ])


def offset_at(end, volts):
    """An input offset of `volts` at one end of the input range, falling off steeply
    towards the other, so that one step alone comes near it."""
    share = "(v(inp, vss) / v(vdd, vss))" if end == "vdd" else "(1 - v(inp, vss) / v(vdd, vss))"
    return f"{volts:.12g} * {share} ** 8"


# Hand calculation

def poles(planted):
    """w1 and w2 in rad/s, and the output divider."""
    if planted.inductance:
        raise PlantedError("the hand calculation does not cover the output inductor")
    divider = RLOAD / (RLOAD + planted.rout)
    parallel = planted.rout * RLOAD / (planted.rout + RLOAD)
    return 1 / (planted.r1 * CC), 1 / ((CLOAD + CIN) * parallel), divider


def hand_step(planted, step):
    """(GBW in MHz, phase margin in deg, gain at 1 mHz in dB, Gm / (2 pi Cc) figure in MHz)."""
    w1, w2, divider = poles(planted)
    a0 = planted.gm(step) * planted.r1 * divider
    if a0 <= 1:
        raise PlantedError(f"step {step} has no unity crossing")

    # a0^2 = (1 + x / w1^2) (1 + x / w2^2) with x = w^2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / w1) + math.atan(unity / w2))

    lowest = 2 * math.pi * LOWEST_HZ
    dc_db = 20 * math.log10(a0) - 10 * math.log10((1 + (lowest / w1) ** 2) * (1 + (lowest / w2) ** 2))

    # Im(1 / T) = w (1 / w1 + 1 / w2) / a0 at any frequency
    gm_cc = a0 / (2 * math.pi * (1 / w1 + 1 / w2))
    return unity / (2 * math.pi) / 1e6, margin, dc_db, gm_cc / 1e6


def loop_gain(planted, step, hz):
    """T at `hz` from the planted circuit's transfer, output inductor included."""
    s = 2j * math.pi * hz
    drive = planted.gm(step) * planted.r1 / (1 + s * planted.r1 * CC)
    load = RLOAD / (1 + s * RLOAD * (CLOAD + CIN))
    return drive * load / (planted.rout + s * planted.inductance + load)


# the deck's sweep, ac dec 20 1m 1g
SWEEP_HZ = [LOWEST_HZ * 10 ** (point / 20) for point in range(12 * 20 + 1)]


def crossings(planted, step):
    """(falls, rises) of |T| through unity between neighbouring points of the sweep."""
    above = [abs(loop_gain(planted, step, hz)) >= 1 for hz in SWEEP_HZ]
    pairs = list(zip(above, above[1:]))
    return pairs.count((True, False)), pairs.count((False, True))


def hand_figures(planted):
    steps = [hand_step(planted, step) for step in range(STEPS)]
    gbw, pm, dc, gm_cc = (list(column) for column in zip(*steps))
    return {
        "steps": {"gbw_mhz": gbw, "pm_deg": pm, "dc_gain_db": dc, "gm_cc_mhz": gm_cc},
        "gbw_min_mhz": min(gbw),
        "gbw_spread_pct": 100 * max(abs(value / gbw[MID_STEP] - 1) for value in gbw),
        "pm_min_deg": min(pm),
        "dc_gain_db": min(dc),
        "gm_spread_pct": 100 * max(abs(value / gm_cc[MID_STEP] - 1) for value in gm_cc),
    }


def gm_for_gbw(gbw_mhz, rout=1e3, r1=1e8):
    """Gm in uS that puts the unity-gain frequency at gbw_mhz."""
    w1, w2, divider = poles(Planted((1, 1, 1), rout=rout, r1=r1))
    unity = 2 * math.pi * gbw_mhz * 1e6
    a0 = math.sqrt((1 + (unity / w1) ** 2) * (1 + (unity / w2) ** 2))
    return a0 / (r1 * divider) * 1e6


def rout_for_margin(margin_deg, gbw_mhz, r1=1e8):
    """Rout that puts the phase margin at margin_deg where the loop crosses unity at gbw_mhz."""
    unity = 2 * math.pi * gbw_mhz * 1e6
    w2 = unity / math.tan(math.radians(180 - margin_deg) - math.atan(unity * r1 * CC))
    parallel = 1 / (w2 * (CLOAD + CIN))
    if not 0 < parallel < RLOAD:
        raise PlantedError(f"no Rout gives {margin_deg} deg at {gbw_mhz} MHz")
    return parallel * RLOAD / (RLOAD - parallel)


def planted_by_gbw(low_mhz, mid_mhz, high_mhz, rout=1e3, r1=1e8, offset="0"):
    gm_us = tuple(gm_for_gbw(value, rout, r1) for value in (low_mhz, mid_mhz, high_mhz))
    return Planted(gm_us, rout=rout, r1=r1, offset=offset)


# Runs

def run_planted(bench, planted, folder):
    """The bench, less its title, on the planted op-amp at 1.8 V and 27 C. Returns
    ngspice's output; an Error line raises."""
    deck = spice.bench_deck(bench.read_text(), planted.cells(), VDD, 27, title=f"* {bench.name} on a planted op-amp")
    return spice.run(deck, folder)


def refused(bench, planted, folder):
    """The bench's Error lines and output, from a run that must raise."""
    with pytest.raises(spice.SpiceError):
        run_planted(bench, planted, folder)
    output = (Path(folder) / "ngspice.log").read_text()
    return [line for line in output.splitlines() if re.match(r"\s*Error\b", line)], output


def per_step(output, name):
    figures = spice.read_figures(output, [f"{name}_{step}" for step in range(STEPS)])
    return [figures[f"{name}_{step}"] for step in range(STEPS)]


def loop_figures(output):
    figures = spice.read_figures(output, SUMMARY)
    figures["steps"] = {name: per_step(output, name) for name in ("gbw_mhz", "pm_deg", "dc_gain_db")}
    return figures


def assert_loop_matches(output, planted):
    """Every figure the loop bench prints, step by step and overall, against the hand values."""
    read, hand = loop_figures(output), hand_figures(planted)
    assert read["steps"]["gbw_mhz"] == pytest.approx(hand["steps"]["gbw_mhz"], rel=GBW_TOLERANCE)
    assert read["steps"]["pm_deg"] == pytest.approx(hand["steps"]["pm_deg"], abs=PM_TOLERANCE_DEG)
    assert read["steps"]["dc_gain_db"] == pytest.approx(hand["steps"]["dc_gain_db"], abs=DC_TOLERANCE_DB)
    assert read["gbw_min_mhz"] == pytest.approx(hand["gbw_min_mhz"], rel=GBW_TOLERANCE)
    assert read["gbw_spread_pct"] == pytest.approx(hand["gbw_spread_pct"], abs=SPREAD_TOLERANCE_PCT)
    assert read["pm_min_deg"] == pytest.approx(hand["pm_min_deg"], abs=PM_TOLERANCE_DEG)
    assert read["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=DC_TOLERANCE_DB)
    return read


def assert_gm_matches(output, planted):
    read, hand = per_step(output, "gm_cc_mhz"), hand_figures(planted)
    assert read == pytest.approx(hand["steps"]["gm_cc_mhz"], rel=GM_TOLERANCE)
    (spread,) = spice.read_figures(output, ["gm_spread_pct"]).values()
    assert spread == pytest.approx(hand["gm_spread_pct"], abs=SPREAD_TOLERANCE_PCT)
    return read, spread


ENDS = {"low": 0, "high": STEPS - 1}


def at_end(end, value, other, middle):
    """(low, mid, high) with `value` at `end`, `other` at the other end."""
    return (value, middle, other) if end == "low" else (other, middle, value)


# Loop gain against the hand calculation

GENERIC = Planted((240.0, 300.0, 330.0))


def test_loop_figures_match_the_hand_calculation(tmp_path):
    read = assert_loop_matches(run_planted(LOOP, GENERIC, tmp_path), GENERIC)
    # the planted Gm rises with common mode, so the least GBW is at 0 V and the least margin at VDD
    assert read["steps"]["gbw_mhz"].index(read["gbw_min_mhz"]) == 0
    assert read["steps"]["pm_deg"].index(read["pm_min_deg"]) == STEPS - 1


def test_hand_calculation_meets_its_own_inverse():
    rout = rout_for_margin(55.0, 7.0)
    gbw, margin, _, _ = hand_step(Planted((gm_for_gbw(7.0, rout),) * 3, rout=rout), 0)
    assert gbw == pytest.approx(7.0, rel=1e-9)
    assert margin == pytest.approx(55.0, abs=1e-9)


# Just past each row, with the worst step at either end

@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_gbw_min_is_the_least_step_just_past_the_row(tmp_path, end, past):
    bar = limit("gbw_min", "min")
    least = bar * (1 - GBW_MARGIN if past else 1 + GBW_MARGIN)
    planted = planted_by_gbw(*at_end(end, least, 1.2 * bar, 1.1 * bar))
    read = assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)
    assert read["gbw_min_mhz"] == pytest.approx(least, rel=GBW_TOLERANCE)
    assert read["steps"]["gbw_mhz"].index(read["gbw_min_mhz"]) == ENDS[end]
    assert meets("gbw_min_mhz", read["gbw_min_mhz"]) != past


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_gbw_spread_is_the_largest_deviation_just_past_the_row(tmp_path, direction, past):
    """The largest deviation is above the mid value at VDD, or below it at 0 V, with
    a smaller one of the other sign at the other end."""
    bar = limit("gbw_spread", "max")
    spread = bar + (SPREAD_MARGIN_PCT if past else -SPREAD_MARGIN_PCT)
    mid = 8.0
    large, small = mid * (1 + direction * spread / 100), mid * (1 - direction * 0.15)
    planted = planted_by_gbw(*((small, mid, large) if direction > 0 else (large, mid, small)))
    assert hand_figures(planted)["gbw_spread_pct"] == pytest.approx(spread, abs=1e-6)
    read = assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)
    assert read["gbw_spread_pct"] == pytest.approx(spread, abs=SPREAD_TOLERANCE_PCT)
    assert meets("gbw_spread_pct", read["gbw_spread_pct"]) != past


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_phase_margin_is_the_least_step_just_past_the_row(tmp_path, end, past):
    """The fastest end has the least margin, because the second pole is fixed."""
    bar = limit("phase_margin", "min")
    margin = bar + (-PM_MARGIN_DEG if past else PM_MARGIN_DEG)
    fastest = 10.0
    rout = rout_for_margin(margin, fastest)
    planted = planted_by_gbw(*at_end(end, fastest, 8.0, 9.0), rout=rout)
    read = assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)
    assert read["pm_min_deg"] == pytest.approx(margin, abs=PM_TOLERANCE_DEG)
    assert read["steps"]["pm_deg"].index(read["pm_min_deg"]) == ENDS[end]
    assert meets("pm_min_deg", read["pm_min_deg"]) != past


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_dc_gain_is_the_least_step_just_past_the_row(tmp_path, end, past):
    bar = limit("dc_gain", "min")
    least_db = bar + (-DC_MARGIN_DB if past else DC_MARGIN_DB)
    gm_us = at_end(end, 200.0, 300.0, 250.0)
    divider = RLOAD / (RLOAD + 1e3)
    planted = Planted(gm_us, r1=10 ** (least_db / 20) / (200e-6 * divider))
    read = assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)
    assert read["dc_gain_db"] == pytest.approx(least_db, abs=DC_TOLERANCE_DB)
    assert meets("dc_gain_db", read["dc_gain_db"]) != past


# Runs the loop bench must refuse
#
# Each missing crossing must fail its rows by its figures alone, and not by the Error
# line only: a step without a single, falling crossing reads 0 MHz and 0 deg.

LOOP_FIGURES_FAIL = "the loop gain does not cross unity exactly once, falling"
NO_CROSSING = {
    # Gm at 0 V leaves the loop gain below unity at every frequency
    "below_unity_at_0V": Planted((0.003, 300.0, 330.0)),
    # the same at VDD/2, the reference of the spread
    "below_unity_at_mid": Planted((300.0, 0.003, 330.0)),
    # the same at VDD alone
    "below_unity_at_vdd": Planted((300.0, 300.0, 0.003)),
    # 50 mS into 5 pF crosses near 1.6 GHz, above the sweep
    "above_the_sweep_at_vdd": Planted((300.0, 20e3, 50e3), rout=1.0),
    # a resonance near 30 MHz with a Q of about 14 lifts T above unity a second time
    "falls_twice": Planted((170.0, 170.0, 170.0), rout=10.0, inductance=4.69e-6),
    # T falls through unity near 230 MHz, and a resonance near 1.05 GHz with a Q of
    # about 47 lifts it back above from about 910 MHz to the top of the sweep. One
    # fall and one rise, which a count of falls alone passes.
    "falls_then_rises": Planted((7000.0, 7000.0, 7000.0), rout=0.5, inductance=3.83e-9),
    # with R1 at 100 Ohm T is 0.7 at DC, and the same resonance lifts it above unity
    # near 920 MHz. One rise and no fall.
    "rises_once": Planted((7000.0, 7000.0, 7000.0), rout=0.5, r1=100.0, inductance=3.83e-9),
}

# (falls, rises) at every step, by the transfer above
CROSSINGS = {"falls_twice": (2, 1), "falls_then_rises": (1, 1), "rises_once": (0, 1)}


@pytest.mark.parametrize("planted", NO_CROSSING.values(), ids=NO_CROSSING.keys())
def test_missing_crossing_fails_by_its_figures(tmp_path, planted):
    # Gm stays positive, so that the missing crossing is the only refusal
    assert all(planted.gm(step) > 0 for step in range(STEPS))
    errors, output = refused(LOOP, planted, tmp_path)
    assert len(errors) == 1 and LOOP_FIGURES_FAIL in errors[0]
    figures = spice.read_figures(output, SUMMARY)
    assert not meets("gbw_min_mhz", figures["gbw_min_mhz"])
    assert not meets("gbw_spread_pct", figures["gbw_spread_pct"])
    assert not meets("pm_min_deg", figures["pm_min_deg"])


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_output_off_mid_is_refused_just_past_50_mV(tmp_path, end, past):
    volts = OFF_MID_V + (OFFSET_MARGIN_V if past else -OFFSET_MARGIN_V)
    planted = replace(GENERIC, offset=offset_at("vdd" if end == "high" else "0", volts))
    if past:
        errors, _ = refused(LOOP, planted, tmp_path)
        assert [line for line in errors if "from VDD/2" in line]
    else:
        assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)


def test_swapped_inputs_are_refused(tmp_path):
    """Positive feedback: T is negative at 1 mHz, and still falls through unity once."""
    planted = Planted((-240.0, -300.0, -330.0))
    errors, _ = refused(LOOP, planted, tmp_path)
    assert [line for line in errors if "180 degrees from positive" in line]


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_start_phase_is_refused_just_past_10_deg(tmp_path, past):
    """A dominant pole low enough that T lags by just over or under 10 deg at 1 mHz."""
    lag = START_DEG + (START_MARGIN_DEG if past else -START_MARGIN_DEG)
    pole_hz = LOWEST_HZ / math.tan(math.radians(lag))
    planted = replace(GENERIC, r1=1 / (2 * math.pi * pole_hz * CC))
    if past:
        errors, _ = refused(LOOP, planted, tmp_path)
        assert [line for line in errors if "degrees from positive" in line]
    else:
        assert_loop_matches(run_planted(LOOP, planted, tmp_path), planted)


# Gm bench

def test_gm_figures_match_the_hand_calculation(tmp_path):
    """With Rout at 10 Ohm the figure is Gm / (2 pi Cc) to within 0.1 %."""
    planted = replace(GENERIC, rout=10.0)
    read, _ = assert_gm_matches(run_planted(GM, planted, tmp_path), planted)
    assert read[0] == pytest.approx(240e-6 / (2 * math.pi * CC) / 1e6, rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_gm_spread_is_the_largest_deviation(tmp_path, direction):
    """30 % off the mid value at one end and 20 % the other way at the other end."""
    large, small = 300.0 * (1 + direction * 0.3), 300.0 * (1 - direction * 0.2)
    planted = Planted((small, 300.0, large) if direction > 0 else (large, 300.0, small), rout=10.0)
    _, spread = assert_gm_matches(run_planted(GM, planted, tmp_path), planted)
    assert spread == pytest.approx(30.0, abs=0.1)


def test_gm_bench_refuses_swapped_inputs(tmp_path):
    errors, _ = refused(GM, Planted((-240.0, -300.0, -330.0), rout=10.0), tmp_path)
    assert [line for line in errors if "Im(1/T) is not positive" in line]


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_gm_bench_refuses_an_output_off_mid_just_past_50_mV(tmp_path, end, past):
    volts = OFF_MID_V + (OFFSET_MARGIN_V if past else -OFFSET_MARGIN_V)
    planted = replace(GENERIC, rout=10.0, offset=offset_at("vdd" if end == "high" else "0", volts))
    if past:
        errors, _ = refused(GM, planted, tmp_path)
        assert [line for line in errors if "from VDD/2" in line]
    else:
        assert_gm_matches(run_planted(GM, planted, tmp_path), planted)


# Hand calculation and planting, without ngspice

def test_hand_calculation_refuses_a_loop_without_a_crossing():
    with pytest.raises(PlantedError):
        hand_step(NO_CROSSING["below_unity_at_0V"], 0)


def test_transfer_meets_the_hand_calculation():
    """Without the inductor, |T| is 1 at the hand unity-gain frequency, with the hand margin."""
    for step in (0, MID_STEP, STEPS - 1):
        gbw, margin, _, _ = hand_step(GENERIC, step)
        unity = loop_gain(GENERIC, step, gbw * 1e6)
        assert abs(unity) == pytest.approx(1.0, rel=1e-9)
        assert 180 + math.degrees(cmath.phase(unity)) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("name", CROSSINGS)
def test_resonances_cross_unity_as_planted(name):
    """falls_then_rises has exactly one fall at every step, so a deck that counted falls
    alone would take its figures."""
    assert {crossings(NO_CROSSING[name], step) for step in range(STEPS)} == {CROSSINGS[name]}


def test_hand_calculation_refuses_the_inductor():
    with pytest.raises(PlantedError):
        hand_figures(NO_CROSSING["falls_twice"])


def test_no_rout_reaches_an_impossible_margin():
    with pytest.raises(PlantedError):
        rout_for_margin(95.0, 10.0)


def test_load_reader_refuses_a_missing_element():
    with pytest.raises(PlantedError):
        load_value("Cmissing")
