"""Tests of tilemint.check on planted cases and on the built cells."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import geometry_cases as cases
from tilemint.check import CENTRE_LIMIT_NM, CENTROID_LIMIT_NM, GeometryError, check_gds

REPO = Path(__file__).resolve().parents[1]
BUILT = REPO / "build" / "gds"

PITCH = 1200  # nm, as drawn by the cases
# The gates (poly AND diff) of one UNIT placed at (0, 0), written out: two stripes
# 150 nm wide over a diff 600 nm high.
UNIT_GATES = [(200, 0, 350, 600), (600, 0, 750, 600)]
# The same unit mirrored about the y axis and moved right by its width, 1000 nm,
# so that it covers the same box: x -> 1000 - x.
MIRRORED_GATES = [(650, 0, 800, 600), (250, 0, 400, 600)]
# The WIDE unit: one stripe 200 nm wide.
WIDE_GATES = [(200, 0, 400, 600)]


def moved(rects, dx, dy=0):
    return [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in rects]


def hand_centroid(rects):
    """Area-weighted centroid of non-overlapping rectangles, in nm."""
    areas = [(x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects]
    total = sum(areas)
    x = sum(area * (x1 + x2) / 2 for area, (x1, _, x2, _) in zip(areas, rects)) / total
    y = sum(area * (y1 + y2) / 2 for area, (_, y1, _, y2) in zip(areas, rects)) / total
    return x, y


def run_cli(*paths):
    """python3 -m tilemint.check FILE ..., as the Makefile runs it."""
    return subprocess.run(
        [sys.executable, "-m", "tilemint.check", *map(str, paths)],
        cwd=REPO, capture_output=True, text=True,
    )


def assert_cli_fails(path, expected):
    run = run_cli(path)
    assert run.returncode != 0, run.stdout
    assert "Traceback" not in run.stderr, run.stderr
    assert "crashed" not in run.stdout, run.stdout
    assert any(str(path) in line and expected in line for line in run.stdout.splitlines()), run.stdout
    assert run.stdout.splitlines()[-1].startswith("geometry: FAIL"), run.stdout


# 1. One device offset in an ABBA pair


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("offset, passes", [(6, False), (4, True)])
def test_offset_device_b(tmp_path, offset, passes, axis):
    result = check_gds(cases.abba_offset(tmp_path, offset, axis))
    group = result.groups["pair"]
    assert group.error_nm == pytest.approx(offset, abs=0.1)
    assert result.worst_error_nm == pytest.approx(offset, abs=0.1)
    # moved along y, the B units carry the top of the array's box with them
    assert group.centre_offset_nm == pytest.approx(offset if axis == "x" else offset / 2, abs=0.1)
    assert group.ok is passes
    assert result.passed is passes
    assert result.rings["pair_ring"].closed
    if passes:
        assert result.problems == []
    else:
        # the group is the only problem, and its line gives the error
        assert len(result.problems) == 1
        assert "group pair:" in result.problems[0] and f"{offset}.0 nm" in result.problems[0]


def test_offset_6nm_fails_on_the_command_line(tmp_path):
    path = cases.abba_offset(tmp_path, 6)
    run = run_cli(path)
    assert run.returncode == 1
    assert "group pair: centroid error 6.0 nm, largest offset from the array's centre 6.0 nm (XB on x), limit 5 nm, FAIL" in run.stdout
    assert run.stdout.splitlines()[-1].startswith("geometry: FAIL (1 ")


def test_offset_4nm_passes_on_the_command_line(tmp_path):
    run = run_cli(cases.abba_offset(tmp_path, 4))
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines()[-1] == "geometry: PASS"


# 2. Two groups with unequal errors, in both orders


@pytest.mark.parametrize("first, second", [(8, 3), (3, 8)])
def test_two_groups_worst_error_and_failing_group(tmp_path, first, second):
    result = check_gds(cases.two_groups(tmp_path, first, second))
    names = cases.TWO_GROUP_NAMES
    assert set(result.groups) == set(names)
    assert result.groups[names[0]].error_nm == pytest.approx(first, abs=0.1)
    assert result.groups[names[1]].error_nm == pytest.approx(second, abs=0.1)
    assert result.worst_error_nm == pytest.approx(8, abs=0.1)

    bad, good = (names[0], names[1]) if first > second else (names[1], names[0])
    assert not result.groups[bad].ok
    assert result.groups[good].ok
    assert not result.passed
    assert len(result.problems) == 1, result.problems
    assert f"group {bad}:" in result.problems[0]
    assert f"group {good}:" not in result.problems[0]
    assert "8.0 nm" in result.problems[0]


# 3. Ring closure and enclosure


def test_closed_ring_passes(tmp_path):
    result = check_gds(cases.ring_closed(tmp_path))
    assert result.passed, result.problems
    assert set(result.rings) == {"unit_ring"}
    assert result.rings["unit_ring"].closed
    assert result.groups == {}


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_gap_names_the_layer(tmp_path, layer):
    result = check_gds(cases.ring_gap(tmp_path, layer))
    assert not result.passed
    ring = result.rings["unit_ring"]
    assert not ring.closed
    assert len(ring.failures) == 1, ring.failures
    assert ring.failures[0].startswith(f"{layer} "), ring.failures
    others = [label for label in ("tap", "li1", "met1") if label != layer]
    assert not any(other in ring.failures[0] for other in others)
    assert len(result.problems) == 1
    assert "ring unit_ring: FAIL" in result.problems[0] and layer in result.problems[0]


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_closed_only_at_a_corner_point_fails(tmp_path, layer):
    # two sides of the frame touching at one point do not close the loop
    result = check_gds(cases.ring_corner(tmp_path, layer))
    assert not result.passed
    failures = result.rings["unit_ring"].failures
    assert len(failures) == 1 and failures[0].startswith(f"{layer} "), failures


@pytest.mark.parametrize("where", sorted(cases.OUTSIDE_AT))
def test_unit_outside_the_ring_hole_fails(tmp_path, where):
    result = check_gds(cases.unit_outside_ring(tmp_path, where))
    assert not result.passed
    ring = result.rings["unit_ring"]
    assert len(ring.failures) == 1, ring.failures
    failure = ring.failures[0]
    assert "unit of XU" in failure and "lies outside the hole" in failure
    # the ring itself is closed, so the unit is outside on every layer
    assert "tap, li1, met1" in failure


# 4. A ring named by units but not placed


def test_missing_ring(tmp_path):
    result = check_gds(cases.missing_ring(tmp_path))
    assert not result.passed
    assert any("guard ring ghost_ring is missing" in line for line in result.problems), result.problems
    assert result.rings["ghost_ring"].failures
    # the centroids of the pair are fine, the ring is the only problem
    assert result.groups["pair"].ok
    assert len(result.problems) == 1


def test_missing_ring_fails_on_the_command_line(tmp_path):
    run = run_cli(cases.missing_ring(tmp_path))
    assert run.returncode == 1
    assert "ring ghost_ring: FAIL, guard ring ghost_ring is missing" in run.stdout
    assert run.stdout.splitlines()[-1].startswith("geometry: FAIL (1 ")


# 5. Inputs that cannot be checked


UNREADABLE = {
    "missing_file": (cases.missing_file, "no such GDS file"),
    "garbled_random": (cases.garbled_random, "klayout cannot read it"),
    "garbled_text": (cases.garbled_text, "klayout cannot read it"),
    "truncated_gds": (cases.truncated_gds, "klayout cannot read it"),
}


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable_input_raises(tmp_path, name):
    build, expected = UNREADABLE[name]
    path = build(tmp_path)
    with pytest.raises(GeometryError) as raised:
        check_gds(path)
    message = str(raised.value)
    assert str(path) in message and expected in message


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable_input_fails_on_the_command_line(tmp_path, name):
    build, expected = UNREADABLE[name]
    assert_cli_fails(build(tmp_path), expected)


def test_unit_without_device_property(tmp_path):
    result = check_gds(cases.unit_without_device(tmp_path))
    assert not result.passed
    assert any('has role "unit" but no device property' in line for line in result.problems), result.problems
    # the group cannot be measured without that unit, so it neither passes nor reports an error
    assert result.groups["pair"].error_nm is None
    assert not result.groups["pair"].ok
    assert result.worst_error_nm is None


def test_unit_without_device_property_fails_on_the_command_line(tmp_path):
    assert_cli_fails(cases.unit_without_device(tmp_path), 'has role "unit" but no device property')


# 6. Centroids against a hand calculation


def test_abba_centroids_by_hand(tmp_path):
    # A units at x = 0 and 3 P, B units at x = P and 2 P
    a = UNIT_GATES + moved(UNIT_GATES, 3 * PITCH)
    b = moved(UNIT_GATES, PITCH) + moved(UNIT_GATES, 2 * PITCH)
    # gates centred at x = 275, 675, 3875, 4275 and 1475, 1875, 2675, 3075: both means are 2275
    assert hand_centroid(a) == (2275, 300) and hand_centroid(b) == (2275, 300)

    result = check_gds(cases.hand_row(tmp_path, "ABBA"))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.5)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.5)
    assert group.error_nm == pytest.approx(0, abs=0.5)

    # The centroids coincide, but UNIT's gates sit 25 nm left of the middle of its diff,
    # so both lie 25 nm left of the array's centre, the middle of diff x = 0..4600.
    assert group.centre == pytest.approx((2300, 300), abs=0.5)
    assert group.centre_offset_nm == pytest.approx(25, abs=0.5)
    assert not group.ok and not result.passed


def test_aabb_error_is_two_pitches(tmp_path):
    # A units at x = 0 and P, B units at x = 2 P and 3 P: the centroids lie 2 P apart
    a = UNIT_GATES + moved(UNIT_GATES, PITCH)
    b = moved(UNIT_GATES, 2 * PITCH) + moved(UNIT_GATES, 3 * PITCH)
    assert hand_centroid(a) == (1075, 300) and hand_centroid(b) == (3475, 300)

    result = check_gds(cases.hand_row(tmp_path, "AABB"))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.5)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.5)
    assert group.error_nm == pytest.approx(2 * PITCH, abs=0.5)
    assert result.worst_error_nm == pytest.approx(2 * PITCH, abs=0.5)
    assert not result.passed


@pytest.mark.parametrize("order", ["ABBA", "AABB"])
def test_units_placed_as_arrays(tmp_path, order):
    # each device one array instance: the same centroids as single instances
    expected = {"ABBA": (2275, 2275), "AABB": (1075, 3475)}[order]
    result = check_gds(cases.hand_row(tmp_path, order, array=True))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx((expected[0], 300), abs=0.5)
    assert group.centroids["XB"] == pytest.approx((expected[1], 300), abs=0.5)
    assert group.error_nm == pytest.approx(abs(expected[1] - expected[0]), abs=0.5)


def test_mirrored_units_by_hand(tmp_path):
    # B units mirrored: their gates sit 50 nm right of the A units' within the same box
    a = UNIT_GATES + moved(UNIT_GATES, 3 * PITCH)
    b = moved(MIRRORED_GATES, PITCH) + moved(MIRRORED_GATES, 2 * PITCH)
    assert hand_centroid(a) == (2275, 300) and hand_centroid(b) == (2325, 300)

    result = check_gds(cases.hand_row(tmp_path, "ABBA", mirror_b=True))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.5)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.5)
    assert group.error_nm == pytest.approx(50, abs=0.5)
    assert not group.ok


def test_nested_row_by_hand(tmp_path):
    # the row in a cell without role, placed at (10000, 7000); B mirrored, AABB
    dx, dy = 10000, 7000
    a = moved(UNIT_GATES, dx, dy) + moved(UNIT_GATES, dx + PITCH, dy)
    b = moved(MIRRORED_GATES, dx + 2 * PITCH, dy) + moved(MIRRORED_GATES, dx + 3 * PITCH, dy)
    assert hand_centroid(a) == (11075, 7300) and hand_centroid(b) == (13525, 7300)

    result = check_gds(cases.hand_row(tmp_path, "AABB", mirror_b=True, nest=(dx, dy)))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.5)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.5)
    assert group.error_nm == pytest.approx(2450, abs=0.5)
    assert result.rings["pair_ring"].closed


def test_centroid_is_area_weighted(tmp_path):
    # XA: a UNIT at 0 (two gates of 90 000 nm2 at x = 275, 675) and a WIDE at P (one of 120 000 nm2 at x = 1500)
    a = UNIT_GATES + moved(WIDE_GATES, PITCH)
    b = moved(UNIT_GATES, 2 * PITCH)
    # (275 * 90 000 + 675 * 90 000 + 1500 * 120 000) / 300 000 = 885, where the plain mean of the two
    # unit centroids would be (475 + 1500) / 2 = 987.5 and that of the three gates (275 + 675 + 1500) / 3 = 816.7
    assert hand_centroid(a) == (885, 300) and hand_centroid(b) == (2875, 300)

    result = check_gds(cases.weighted(tmp_path))
    group = result.groups["pair"]
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.5)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.5)
    assert group.error_nm == pytest.approx(math.dist(hand_centroid(a), hand_centroid(b)), abs=0.5)


# 7. The generated cells


def built_pairs():
    assert BUILT.is_dir(), f"{BUILT} is missing; run make in {REPO} first"
    pairs = sorted(BUILT.glob("pair_*.gds"))
    assert pairs, f"no pair_*.gds in {BUILT}; run make in {REPO} first"
    return pairs


def test_generated_pairs_pass():
    for path in built_pairs():
        result = check_gds(path)
        assert result.passed, result.problems
        assert len(result.groups) == 1, f"{path.name}: {list(result.groups)}"
        group = next(iter(result.groups.values()))
        assert len(group.centroids) == 2, f"{path.name}: {group.centroids}"
        assert group.error_nm is not None and group.error_nm < CENTROID_LIMIT_NM, group.line()
        assert result.worst_error_nm < CENTROID_LIMIT_NM
        assert group.centre_offset_nm is not None and group.centre_offset_nm < CENTRE_LIMIT_NM, group.line()
        assert result.rings and all(ring.closed for ring in result.rings.values()), result.lines


@pytest.mark.parametrize("kind", ["nlvt", "plvt", "n18", "p18", "n33nvt"])
def test_generated_units_of_every_kind_pass(kind):
    units = sorted(BUILT.glob(f"unit_{kind}_*.gds"))
    assert units, f"no unit_{kind}_*.gds in {BUILT}; run make in {REPO} first"
    for path in units:
        result = check_gds(path)
        assert result.passed, result.problems
        assert not result.groups, f"{path.name}: {list(result.groups)}"
        assert [ring.closed for ring in result.rings.values()] == [True], result.lines


def test_generated_cells_pass_on_the_command_line():
    paths = built_pairs() + sorted(BUILT.glob("unit_*.gds"))
    run = run_cli(*paths)
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines()[-1] == "geometry: PASS"
