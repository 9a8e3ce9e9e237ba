"""The op-amp's cmrr, psrr and swing benches: their readings on planted op-amps whose
figures are known by hand, the runs they must refuse, and on the schematic at tt
their figures against a transient, the offset bench and a DC sweep."""

import cmath
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
CMRR = ROOT / "benches" / "opamp" / "cmrr.sp"
PSRR = ROOT / "benches" / "opamp" / "psrr.sp"
SWING = ROOT / "benches" / "opamp" / "swing.sp"
OFFSET = ROOT / "benches" / "opamp" / "offset.sp"
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

PORTS = "vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5"
VDD = 1.8
CMRR_HZ = 100.0
PSRR_HZ = 1e3

# Cross-check windows on the schematic
PSRR_WINDOW_DB = 1.0
CMRR_WINDOW_DB = 3.0
GAP_WINDOW_MV = 5.0

# Reading tolerances against the hand values, each well under the margin past a row
DB_TOLERANCE = 0.01
MV_TOLERANCE = 0.01
DB_MARGIN = 0.1
MV_MARGIN = 0.5

# The offset bench's two common-mode levels, either side of VDD/2
COMMON_MODE_STEP_V = 0.05


class CrossCheckError(ValueError):
    """A figure that a comparison needs is missing or not in its form."""


# Comparisons

def figure(number):
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise CrossCheckError(f"expected a finite figure, got {number!r}")
    return number


def psrr_agrees(transient_db, bench_db):
    return abs(figure(transient_db) - figure(bench_db)) <= PSRR_WINDOW_DB


def cmrr_from_errors(low_error_uv, high_error_uv, step_v):
    """The DC rejection from the follower's output error at two common-mode levels
    `step_v` apart. The error moves by the step over the CMRR."""
    change_v = (figure(high_error_uv) - figure(low_error_uv)) * 1e-6
    if change_v == 0 or figure(step_v) <= 0:
        raise CrossCheckError(f"no rejection from a change of {change_v} V over {step_v} V")
    return 20 * math.log10(step_v / abs(change_v))


def cmrr_agrees(dc_db, bench_db):
    return abs(figure(dc_db) - figure(bench_db)) <= CMRR_WINDOW_DB


def gap_agrees(sweep_mv, bench_mv):
    return abs(figure(sweep_mv) - figure(bench_mv)) <= GAP_WINDOW_MV


# Rows and corners

def limits_table():
    return tomllib.loads(LIMITS.read_text())


def limit(row, bound):
    rows = [spec for spec in limits_table().get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise CrossCheckError(f"expected one row {row} with a {bound} in {LIMITS.name}")
    return rows[0][bound]


def tt_corner():
    corners = [corner for corner in limits_table().get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1:
        raise CrossCheckError(f"expected one tt corner in {LIMITS.name}, found {len(corners)}")
    return corners[0]


# Planted op-amp
#
# Bdiff drives A0 (v(inp) - v(inn) + offset) into Rdiff, 1 Ohm, and Cdiff puts a pole
# at pole_hz on v(diff). Bout sets the output to
#
#     v(diff) + VDD/2 + kc (Vcm - VDD/2) + kv (v(vdd) - VDD) + ks v(vss),
#
# with kc, kv and ks the fields common, vdd_gain and vss_gain, clipped to low_gap_mv
# above vss and high_gap_mv below vdd. The output is ideal, so the load takes nothing
# off it. With A = A0 / (1 + j f / pole_hz), the cmrr bench then reads A + kc / 2 with
# AC on inp alone and kc with AC on both inputs. In the psrr bench's follower a
# ripple on vdd reaches the output as kv / (1 + A), and one on vss as ks / (1 + A).
# The swing bench reads the two clips.

@dataclass(frozen=True)
class Planted:
    gain: float = 1e5
    pole_hz: float = 0.0
    common: float = 0.0
    vdd_gain: float = 0.0
    vss_gain: float = 0.0
    low_gap_mv: float = 0.0
    high_gap_mv: float = 0.0
    offset_v: float = 0.0

    def open_loop(self, hz):
        return self.gain / (1 + 1j * hz / self.pole_hz) if self.pole_hz else complex(self.gain)

    def cells(self):
        pole = [f"Cdiff diff 0 {1 / (2 * math.pi * self.pole_hz):.12g}"] if self.pole_hz else []
        level = (f"v(diff) + {VDD / 2:.12g} + {self.common:.12g} * ((v(inp) + v(inn)) / 2 - {VDD / 2:.12g})"
                 f" + {self.vdd_gain:.12g} * (v(vdd) - {VDD:.12g}) + {self.vss_gain:.12g} * v(vss)")
        return "\n".join([
            f".subckt opamp {PORTS}",
            f"Bdiff 0 diff I = {self.gain:.12g} * (v(inp) - v(inn) + {self.offset_v:.12g})",
            "Rdiff diff 0 1",
            *pole,
            f"Bout out 0 V = min(max({level}, v(vss) + {self.low_gap_mv * 1e-3:.12g}),"
            f" v(vdd) - {self.high_gap_mv * 1e-3:.12g})",
            ".ends",
        ])


def hand_cmrr_db(planted):
    gain = planted.open_loop(CMRR_HZ)
    return 20 * math.log10(abs(gain + planted.common / 2) / abs(planted.common))


def common_for(cmrr_db, planted):
    """kc > 0 that makes the cmrr bench read cmrr_db, from |A + kc / 2| = r kc."""
    gain = planted.open_loop(CMRR_HZ)
    size, angle = abs(gain), cmath.phase(gain)
    square = 10 ** (cmrr_db / 10) - 0.25
    return (size * math.cos(angle) + math.sqrt((size * math.cos(angle)) ** 2 + 4 * square * size ** 2)) / (2 * square)


def hand_psrr_db(planted, supply_gain):
    return 20 * math.log10(abs(1 + planted.open_loop(PSRR_HZ)) / abs(supply_gain))


def supply_gain_for(psrr_db, planted):
    return abs(1 + planted.open_loop(PSRR_HZ)) / 10 ** (psrr_db / 20)


# Runs

def run_planted(bench, planted, folder):
    """The bench on the planted op-amp, a Planted or its subcircuit's text, at 1.8 V
    and 27 C. An Error line raises."""
    cells = planted if isinstance(planted, str) else planted.cells()
    deck = spice.bench_deck(bench.read_text(), cells, VDD, 27, title=f"* {bench.name} on a planted op-amp")
    return spice.run(deck, folder)


def refused(bench, planted, folder):
    """The Error lines and output of a run that must raise."""
    with pytest.raises(spice.SpiceError):
        run_planted(bench, planted, folder)
    output = (Path(folder) / "ngspice.log").read_text()
    return [line for line in output.splitlines() if re.match(r"\s*Error\b", line)], output


def printed(output, name):
    return re.search(rf"(?m)^\s*{name}\s*=", output) is not None


def meets(row, value):
    spec = [spec for spec in limits_table()["spec"] if spec["name"] == row][0]
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# CMRR on planted op-amps
#
# The open loop's pole sits at the bench's 100 Hz, so a reading at another frequency
# moves by far more than the tolerance (0.4 dB at 90 Hz).

CMRR_BASE = Planted(gain=1e4, pole_hz=CMRR_HZ)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_cmrr_is_read_just_past_the_row(tmp_path, past):
    bar = limit("cmrr", "min")
    target = bar - DB_MARGIN if past else bar + DB_MARGIN
    planted = replace(CMRR_BASE, common=common_for(target, CMRR_BASE))
    assert hand_cmrr_db(planted) == pytest.approx(target, abs=1e-9)
    read = spice.read_figures(run_planted(CMRR, planted, tmp_path), ["cmrr_db"])["cmrr_db"]
    assert read == pytest.approx(target, abs=DB_TOLERANCE)
    assert meets("cmrr", read) != past


def test_cmrr_refuses_a_common_mode_gain_of_zero(tmp_path):
    """The hold network alone leaves about 236 dB, which the bench must not print."""
    errors, output = refused(CMRR, CMRR_BASE, tmp_path)
    assert any("below the hold network's floor" in line for line in errors)
    assert not printed(output, "cmrr_db")


def test_cmrr_refuses_an_output_off_mid(tmp_path):
    planted = replace(CMRR_BASE, common=1.0, offset_v=0.2)
    errors, _ = refused(CMRR, planted, tmp_path)
    assert any("from VDD/2" in line for line in errors)


# PSRR on planted op-amps
#
# A pole at the bench's 1 kHz moves |1 + A| by 3 dB from its DC value.

PSRR_BASE = Planted(gain=1e5, pole_hz=PSRR_HZ)
PSRR_OTHER_DB = 66.0


@pytest.mark.parametrize("worse", ["vdd", "vss"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_psrr_is_the_lesser_side_just_past_the_row(tmp_path, worse, past):
    bar = limit("psrr", "min")
    target = {"vdd": PSRR_OTHER_DB, "vss": PSRR_OTHER_DB}
    target[worse] = bar - DB_MARGIN if past else bar + DB_MARGIN
    planted = replace(PSRR_BASE, vdd_gain=supply_gain_for(target["vdd"], PSRR_BASE),
                      vss_gain=-supply_gain_for(target["vss"], PSRR_BASE))
    assert hand_psrr_db(planted, planted.vdd_gain) == pytest.approx(target["vdd"], abs=1e-9)
    assert hand_psrr_db(planted, planted.vss_gain) == pytest.approx(target["vss"], abs=1e-9)

    names = ["psrr_vdd_1k_db", "psrr_vss_1k_db", "psrr_1k_db"]
    read = spice.read_figures(run_planted(PSRR, planted, tmp_path), names)
    assert read["psrr_vdd_1k_db"] == pytest.approx(target["vdd"], abs=DB_TOLERANCE)
    assert read["psrr_vss_1k_db"] == pytest.approx(target["vss"], abs=DB_TOLERANCE)
    assert read["psrr_1k_db"] == pytest.approx(target[worse], abs=DB_TOLERANCE)
    assert meets("psrr", read["psrr_1k_db"]) != past


def test_psrr_refuses_an_output_without_ripple(tmp_path):
    errors, output = refused(PSRR, PSRR_BASE, tmp_path)
    assert any("no ripple reaches the output" in line for line in errors)
    assert not printed(output, "psrr_1k_db")


def test_psrr_refuses_an_output_off_mid(tmp_path):
    planted = replace(PSRR_BASE, vdd_gain=50.0, vss_gain=50.0, offset_v=0.2)
    errors, _ = refused(PSRR, planted, tmp_path)
    assert any("from VDD/2" in line for line in errors)


# Swing on planted op-amps

SWING_OTHER_MV = 60.0


@pytest.mark.parametrize("worse", ["low", "high"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_rail_gap_is_the_larger_side_just_past_the_row(tmp_path, worse, past):
    bar = limit("rail_gap", "max")
    gaps = {"low": SWING_OTHER_MV, "high": SWING_OTHER_MV}
    gaps[worse] = bar + MV_MARGIN if past else bar - MV_MARGIN
    planted = Planted(low_gap_mv=gaps["low"], high_gap_mv=gaps["high"])
    read = spice.read_figures(run_planted(SWING, planted, tmp_path), ["rail_gap_mv"])["rail_gap_mv"]
    assert read == pytest.approx(gaps[worse], abs=MV_TOLERANCE)
    assert meets("rail_gap", read) != past


# (low gap, high gap) in mV, and the refusals that each must print
STUCK = {
    "stuck_low": ((50.0, VDD * 1e3 - 50.0), ["driven high"]),
    "stuck_high": ((VDD * 1e3 - 50.0, 50.0), ["driven low"]),
}

# An output that ignores inn and moves against inp, so each drive lands on the wrong side
REVERSED = "\n".join([f".subckt opamp {PORTS}", "Bout out 0 V = v(vdd) - v(inp)", ".ends"])


@pytest.mark.parametrize("case", list(STUCK))
def test_swing_refuses_an_output_that_cannot_leave_a_rail(tmp_path, case):
    (low, high), expected = STUCK[case]
    errors, output = refused(SWING, Planted(low_gap_mv=low, high_gap_mv=high), tmp_path)
    for words in expected:
        assert any(words in line for line in errors), f"no Error line with {words!r} in {errors}"
    assert not printed(output, "rail_gap_mv")


def test_swing_refuses_an_output_on_the_wrong_side(tmp_path):
    errors, output = refused(SWING, REVERSED, tmp_path)
    for words in ("driven low", "driven high"):
        assert any(words in line for line in errors), f"no Error line with {words!r} in {errors}"
    assert not printed(output, "rail_gap_mv")


# Reader

PRINTOUT = "psrr_vdd_1k_db = 60.486\npsrr_vss_1k_db = 61.1913\npsrr_1k_db = 60.486\n"
PSRR_NAMES = ["psrr_vdd_1k_db", "psrr_vss_1k_db", "psrr_1k_db"]


def test_reader_reads_the_psrr_bench():
    assert spice.read_figures(PRINTOUT, PSRR_NAMES) == {
        "psrr_vdd_1k_db": 60.486, "psrr_vss_1k_db": 61.1913, "psrr_1k_db": 60.486}


@pytest.mark.parametrize(
    "text, names",
    [
        pytest.param(PRINTOUT.replace("psrr_1k_db = 60.486\n", ""), PSRR_NAMES, id="missing"),
        pytest.param(PRINTOUT.replace("= 61.1913", "= "), PSRR_NAMES, id="empty"),
        pytest.param(PRINTOUT.replace("= 61.1913", "= inf"), PSRR_NAMES, id="infinite"),
        pytest.param(PRINTOUT.replace("= 61.1913", "= 61.1913 dB"), PSRR_NAMES, id="trailing"),
        pytest.param(PRINTOUT + "psrr_1k_db = 60.486\n", PSRR_NAMES, id="twice"),
        pytest.param("cmrr_db = -nan\n", ["cmrr_db"], id="nan"),
        pytest.param("Error: the output driven high sits at 0.05 V\n", ["rail_gap_mv"], id="refused"),
    ],
)
def test_reader_refuses(text, names):
    with pytest.raises(spice.SpiceError):
        spice.read_figures(text, names)


# Comparisons, on made-up figures

@pytest.mark.parametrize("step, agrees", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_psrr_comparison_just_past_each_side(step, agrees):
    assert psrr_agrees(60.0 + step, 60.0) == agrees


@pytest.mark.parametrize("step, agrees", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_cmrr_comparison_just_past_each_side(step, agrees):
    assert cmrr_agrees(100.0 + step, 100.0) == agrees


@pytest.mark.parametrize("step, agrees", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_gap_comparison_just_past_each_side(step, agrees):
    assert gap_agrees(20.0 + step, 20.0) == agrees


@pytest.mark.parametrize("change_uv", [1.0, -1.0])
def test_cmrr_from_errors_reads_either_sign(change_uv):
    assert cmrr_from_errors(1650.0, 1650.0 + change_uv, 0.1) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "60.0", True])
def test_comparisons_refuse_what_is_not_a_figure(value):
    for compare in (psrr_agrees, cmrr_agrees, gap_agrees):
        with pytest.raises(CrossCheckError):
            compare(value, 60.0)
        with pytest.raises(CrossCheckError):
            compare(60.0, value)
    with pytest.raises(CrossCheckError):
        cmrr_from_errors(value, 1650.0, 0.1)
    with pytest.raises(CrossCheckError):
        cmrr_from_errors(1650.0, value, 0.1)


def test_cmrr_from_errors_refuses_no_change():
    with pytest.raises(CrossCheckError):
        cmrr_from_errors(1650.0, 1650.0, 0.1)


# Schematic at tt
#
# The output's ripple in the transient is about 10 uV on 0.9 V, a part in 1e5, far
# below what ngspice's default reltol of 1e-3 promises, so the deck tightens its
# tolerances. The fixed step of 1 us gives linearize a grid of 1000 points a period,
# and the first period, which holds the start, is left out of the correlation.

RIPPLE_DECK = """* psrr_ripple: a 10 mV, 1 kHz sine on VDD, and the follower's output at 1 kHz
.options reltol=1e-6 vntol=1e-12 abstol=1e-15
.csparam ripple = 0.01

Vsup vdd 0 DC {vdd} SIN({vdd} 10m 1k)
Vinp inp 0 {vdd / 2}
Vmid mid 0 {vdd / 2}
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
tran 1u 3m 0 1u
linearize v(out)
let points = length(time)
if abs(points - 3001) gt 0.5
  echo "Error: linearize gave $&points points, not 3001"
end

* correlation over the last two periods
let t = time[1000, 2999]
let wave = v(out)[1000, 2999]
let wave = wave - mean(wave)
let in_phase = 2 * mean(wave * sin(2 * pi * 1e3 * t))
let quadrature = 2 * mean(wave * cos(2 * pi * 1e3 * t))
let amplitude = sqrt(in_phase ^ 2 + quadrature ^ 2)
let psrr_ripple_db = 20 * log10(ripple / amplitude)
echo "psrr_ripple_db = $&psrr_ripple_db"
.endc
.end
"""

SWEEP_DECK = """* swing_sweep: the follower's output over the input range, 0 V to VDD in 30 steps
.csparam supply = {vdd}
.csparam step = {vdd / 30}

Vsup vdd 0 {vdd}
Vinp inp 0 0
Vmid mid 0 {vdd / 2}
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
dc Vinp 0 $&supply $&step
let points = length(v(inp))
let first = v(inp)[0]
let last = v(inp)[points - 1]
if abs(first) + abs(last - supply) gt 1e-6
  echo "Error: the sweep runs from $&first V to $&last V, not over the whole input range"
end
let low_gap = vecmin(v(out))
let high_gap = supply - vecmax(v(out))
let rail_gap_sweep_mv = (low_gap + high_gap + abs(low_gap - high_gap)) / 2 * 1e3
echo "rail_gap_sweep_mv = $&rail_gap_sweep_mv"
.endc
.end
"""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The three benches, the ripple transient, the offset bench either side of VDD/2
    and the input sweep at tt, two at a time.

    The follower's error moves by about 0.15 uV over the 100 mV between the two offset
    runs, a part in 1e7 of the node voltages. ngspice's default tolerances promise far
    less than that, so both offset runs carry tight options in their cells."""
    base = tmp_path_factory.mktemp("rejection")
    corner = tt_corner()
    cells = f".lib {spice.model_library(corner['process'])} {corner['process']}\n.include {NETLIST}"
    tight = cells + "\n.options reltol=1e-6 vntol=1e-12 abstol=1e-15"
    middle = corner["vdd"] / 2
    offset_figures = ["offset_follower_uv"]
    jobs = {
        "ripple": (RIPPLE_DECK, cells, [], ["psrr_ripple_db"]),
        "offset_low": (OFFSET.read_text(), tight, [("vcm", middle - COMMON_MODE_STEP_V)], offset_figures),
        "offset_high": (OFFSET.read_text(), tight, [("vcm", middle + COMMON_MODE_STEP_V)], offset_figures),
        "sweep": (SWEEP_DECK, cells, [], ["rail_gap_sweep_mv"]),
        "cmrr": (CMRR.read_text(), cells, [], ["cmrr_db"]),
        "psrr": (PSRR.read_text(), cells, [], PSRR_NAMES),
        "swing": (SWING.read_text(), cells, [], ["rail_gap_mv"]),
    }

    def run(name):
        text, header, params, figures = jobs[name]
        deck = spice.bench_deck(text, header, corner["vdd"], corner["temp"], params=params)
        return spice.read_figures(spice.run(deck, base / name), figures)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name) for name in jobs}
        return {name: future.result() for name, future in futures.items()}


def test_psrr_agrees_with_the_ripple_transient(schematic):
    transient, bench = schematic["ripple"]["psrr_ripple_db"], schematic["psrr"]["psrr_vdd_1k_db"]
    assert psrr_agrees(transient, bench), f"VDD rejection at 1 kHz: transient {transient:.2f} dB, psrr bench {bench:.2f} dB"


def test_cmrr_agrees_with_the_offset_bench(schematic):
    dc = cmrr_from_errors(schematic["offset_low"]["offset_follower_uv"], schematic["offset_high"]["offset_follower_uv"],
                          2 * COMMON_MODE_STEP_V)
    bench = schematic["cmrr"]["cmrr_db"]
    assert cmrr_agrees(dc, bench), f"CMRR: offset bench at DC {dc:.2f} dB, cmrr bench at 100 Hz {bench:.2f} dB"


def test_rail_gap_agrees_with_the_input_sweep(schematic):
    sweep, bench = schematic["sweep"]["rail_gap_sweep_mv"], schematic["swing"]["rail_gap_mv"]
    assert gap_agrees(sweep, bench), f"rail gap: input sweep {sweep:.2f} mV, swing bench {bench:.2f} mV"
