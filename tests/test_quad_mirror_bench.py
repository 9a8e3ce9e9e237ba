"""The quad and mirror benches run on the schematics at tt, plain and with planted faults."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_pair_bench import (CORNER, PLAIN_MAX_UV, PLANT_TOL_UV, PLANT_UV, TEMP, VDD, _NUMBER, _subckts,
                             kit_section, parse_offsets, spiceinit_text)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
QUAD = BENCHES / "quad.sp"
MIRROR = BENCHES / "mirror.sp"
SCHEMATICS = ROOT / "design" / "primitives"
CASES = Path(__file__).resolve().parent / "cases"

N_QUADS = 4
N_MIRRORS = 4

# case -> (file, planted cell, planted side, signed balance point v(ga) - v(gb) in uV).
# Gate A raised by 50 uV balances with ga 50 uV below gb, and gate B raised with ga above.
QUAD_PLANTED = {
    "a_plus50": (CASES / "quad_planted_a_plus50.spice", "quad_nlvt_w73p8_l2_nf40", "A", -PLANT_UV),
    "b_plus50": (CASES / "quad_planted_b_plus50.spice", "quad_nlvt_w73p8_l2_nf40", "B", +PLANT_UV),
}

# case -> (file, planted cell, output units drawn). The cell's schematic has 1:4.
MIRROR_PLANTED = {
    "out5": (CASES / "mirror_planted_out5.spice", "mirror_nlvt_w4_l1_1to4", 5),
    "out3": (CASES / "mirror_planted_out3.spice", "mirror_nlvt_w4_l1_1to4", 3),
}
MIRROR_UNITS = 4
MIRROR_PLANT_PCT = 25.0
MIRROR_PLANT_TOL_PCT = 0.5
MIRROR_PLAIN_MAX_PCT = 0.01


# Bench decks

def bench_body(bench):
    """The bench file as read now, without its title line."""
    lines = bench.read_text().splitlines(keepends=True)
    assert lines, f"{bench} is empty"
    return "".join(lines[1:])


def bench_cells(bench):
    """Subcircuit names the bench instantiates, in bench order."""
    return [line.split()[-1] for line in bench_body(bench).splitlines() if line[:1].upper() == "X"]


def build_deck(bench, includes):
    head = [f"* tests/test_quad_mirror_bench.py: {bench.relative_to(ROOT)}", *kit_section(),
            f".param vdd={VDD}", f".temp {TEMP}"]
    head += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(head) + "\n" + bench_body(bench)


def run_bench(bench, includes, folder):
    """One single-threaded ngspice run of the bench on the given schematics; its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(build_deck(bench, includes))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    assert done.returncode == 0, f"ngspice exited {done.returncode} on {folder.name}:\n{output}"
    errors = [line for line in output.splitlines() if re.match(r"^\s*Error\b", line)]
    assert not errors, f"ngspice reported errors on {folder.name}:\n{output}"
    return output


def run_cases(bench, planted, count, base):
    """The bench once on the plain schematics and once a planted case, in turn.
    case -> ngspice output."""
    cells = bench_cells(bench)
    assert len(cells) == count, f"{bench.name} instantiates {cells}"
    plain = {cell: SCHEMATICS / f"{cell}.spice" for cell in cells}
    outputs = {"plain": run_bench(bench, plain.values(), base / "plain")}
    for case, (path, cell, *_) in planted.items():
        assert cell in plain, f"{bench.name} does not instantiate {cell}"
        outputs[case] = run_bench(bench, {**plain, cell: path}.values(), base / case)
    return outputs


@pytest.fixture(scope="module")
def quad_runs(tmp_path_factory):
    return run_cases(QUAD, QUAD_PLANTED, N_QUADS, tmp_path_factory.mktemp("quad_bench"))


@pytest.fixture(scope="module")
def mirror_runs(tmp_path_factory):
    return run_cases(MIRROR, MIRROR_PLANTED, N_MIRRORS, tmp_path_factory.mktemp("mirror_bench"))


# Printouts

def parse_figures(text, name, expected):
    """The values of every `name = NUMBER` line, finite, exactly `expected` of them.
    A line that starts with the name and reads otherwise raises."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"^\s*{name}\b", line):
            continue
        found = re.match(rf"^\s*{name}\s*=\s*({_NUMBER})\s*$", line)
        assert found, f"unreadable {name} line: {line!r}"
        value = float(found.group(1))
        assert math.isfinite(value), f"{name} is not finite: {line!r}"
        values.append(value)
    assert len(values) == expected, f"expected {expected} {name} lines, found {len(values)}"
    return values


def measure_names(bench):
    return re.findall(r"^\s*meas\s+dc\s+(\w+)\s", bench_body(bench), flags=re.M | re.I)


# Planted cases are the schematics with one change

@pytest.mark.parametrize("case", sorted(QUAD_PLANTED))
def test_quad_plant_is_schematic_plus_one_source(case):
    path, cell, side, _ = QUAD_PLANTED[case]
    text = path.read_text()
    assert text.startswith("* DELIBERATE TEST CASE"), f"{path.name} must say what it is"
    planted = _subckts(text)
    assert list(planted) == [cell]
    gate = "g" + side.lower()
    lines = planted[cell]
    plant = [line for line in lines if line.upper().startswith("V")]
    assert plant == [f"V{side}PLANT {gate}_plant {gate} 50u"]
    restored = [line.replace(f"{gate}_plant", gate) for line in lines if line not in plant]
    assert restored == _subckts((SCHEMATICS / f"{cell}.spice").read_text())[cell]


@pytest.mark.parametrize("case", sorted(MIRROR_PLANTED))
def test_mirror_plant_is_schematic_with_other_output_units(case):
    path, cell, units = MIRROR_PLANTED[case]
    text = path.read_text()
    assert text.startswith("* DELIBERATE TEST CASE"), f"{path.name} must say what it is"
    planted = _subckts(text)
    assert list(planted) == [cell]
    schematic = _subckts((SCHEMATICS / f"{cell}.spice").read_text())[cell]

    def outputs(lines):
        return [line for line in lines if line.startswith("XB")]

    assert [line for line in planted[cell] if line not in outputs(planted[cell])] == \
        [line for line in schematic if line not in outputs(schematic)]
    unit = {line.split(None, 1)[1] for line in outputs(schematic)}
    assert len(outputs(schematic)) == MIRROR_UNITS and len(unit) == 1
    assert [line.split(None, 1)[1] for line in outputs(planted[cell])] == [unit.pop()] * units


# Quad bench

def test_plain_quads_read_near_zero(quad_runs):
    offsets = parse_offsets(quad_runs["plain"], N_QUADS)
    print(f"plain offset_uv: {offsets}")
    assert all(0 <= value < PLAIN_MAX_UV for value in offsets), offsets


@pytest.mark.parametrize("case", sorted(QUAD_PLANTED))
def test_planted_quad_offset_is_read_back(quad_runs, case):
    _, planted, _, _ = QUAD_PLANTED[case]
    offsets = parse_offsets(quad_runs[case], N_QUADS)
    print(f"{case} offset_uv: {offsets}")
    for cell, value in zip(bench_cells(QUAD), offsets):
        if cell == planted:
            assert value == pytest.approx(PLANT_UV, abs=PLANT_TOL_UV), f"{case}: {cell} read {value} uV"
        else:
            assert 0 <= value < PLAIN_MAX_UV, f"{case}: unplanted {cell} read {value} uV"


@pytest.mark.parametrize("case", sorted(QUAD_PLANTED))
def test_planted_quad_offset_has_the_right_sign(quad_runs, case):
    """ngspice also prints each raw `meas` result, the balance point v(ga) - v(gb) in
    volts, so we check that the sweep is ga minus gb and that device A hangs on ga."""
    _, planted, _, expected = QUAD_PLANTED[case]
    names = measure_names(QUAD)
    cells = bench_cells(QUAD)
    assert len(names) == len(cells), names
    name = names[cells.index(planted)]
    found = re.findall(rf"^\s*{name}\s*=\s*({_NUMBER})\s*$", quad_runs[case], flags=re.M)
    assert len(found) == 1, f"{case}: no single meas result for {name}"
    assert float(found[0]) * 1e6 == pytest.approx(expected, abs=PLANT_TOL_UV)


# Mirror bench

def test_plain_mirrors_read_near_zero(mirror_runs):
    errors = parse_figures(mirror_runs["plain"], "ratio_error_pct", N_MIRRORS)
    print(f"plain ratio_error_pct: {errors}")
    assert all(0 <= value < MIRROR_PLAIN_MAX_PCT for value in errors), errors


@pytest.mark.parametrize("case", sorted(MIRROR_PLANTED))
def test_planted_mirror_error_is_read_back(mirror_runs, case):
    _, planted, _ = MIRROR_PLANTED[case]
    errors = parse_figures(mirror_runs[case], "ratio_error_pct", N_MIRRORS)
    print(f"{case} ratio_error_pct: {errors}")
    for cell, value in zip(bench_cells(MIRROR), errors):
        if cell == planted:
            assert value == pytest.approx(MIRROR_PLANT_PCT, abs=MIRROR_PLANT_TOL_PCT), f"{case}: {cell} read {value} %"
        else:
            assert 0 <= value < MIRROR_PLAIN_MAX_PCT, f"{case}: unplanted {cell} read {value} %"


@pytest.mark.parametrize("case", sorted(MIRROR_PLANTED))
def test_planted_mirror_error_has_the_right_sign(mirror_runs, case):
    """ratio_error_pct is a magnitude, so the sense comes from the 1:4 mirror's ratio at equal drains."""
    _, _, units = MIRROR_PLANTED[case]
    [ratio] = parse_figures(mirror_runs[case], "mirror_n14_ratio_equal", 1)
    expected = (units / MIRROR_UNITS - 1) * 100
    assert (ratio / MIRROR_UNITS - 1) * 100 == pytest.approx(expected, abs=MIRROR_PLANT_TOL_PCT)
