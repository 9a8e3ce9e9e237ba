"""Tests of tilemint.check that hold each matched group to its array's centre."""

import pytest

from cases import geometry_cases as cases
from test_check import PITCH, hand_centroid, moved, run_cli
from tilemint.check import CENTRE_LIMIT_NM, CENTROID_LIMIT_NM, check_gds

# The gates of one CENTRED unit placed at (0, 0), centred on its diff (0, 0)-(1000, 600).
CENTRED_GATES = [(200, 0, 350, 600), (650, 0, 800, 600)]


def row_gates(order, letter):
    """The gates of a device's units in a row of CENTRED units, in order."""
    return [gate for index, found in enumerate(order) if found == letter for gate in moved(CENTRED_GATES, index * PITCH)]


def row_centre(order):
    """The middle of the diff of a row of CENTRED units."""
    return ((len(order) - 1) * PITCH + 1000) / 2, 300


def assert_cli_fails_on_group(path, group):
    run = run_cli(path)
    assert run.returncode == 1, run.stdout
    assert "Traceback" not in run.stderr and "crashed" not in run.stdout, run.stdout + run.stderr
    assert any(f"group {group}:" in line and line.endswith("FAIL") for line in run.stdout.splitlines()), run.stdout
    assert run.stdout.splitlines()[-1].startswith("geometry: FAIL"), run.stdout


# 1. Unequal unit counts, in both orders


@pytest.mark.parametrize("order", ["B" * 16 + "AA" + "B" * 16, "A" * 16 + "BB" + "A" * 16], ids=["2:32", "32:2"])
def test_unequal_counts_by_hand(tmp_path, order):
    # 34 slots with the two units of one device in slots 16 and 17: every device's
    # slots average 16.5, so both centroids lie at x = 16.5 P + 500 = 20 300, the
    # middle of the diff from 0 to 33 P + 1000 = 40 600.
    a, b = row_gates(order, "A"), row_gates(order, "B")
    assert hand_centroid(a) == (20300, 300) and hand_centroid(b) == (20300, 300)
    assert row_centre(order) == (20300, 300)

    result = check_gds(cases.letter_row(tmp_path, order))
    group = result.groups["mirror"]
    assert group.centre == pytest.approx(row_centre(order), abs=0.01)
    assert group.centroids["XA"] == pytest.approx(hand_centroid(a), abs=0.01)
    assert group.centroids["XB"] == pytest.approx(hand_centroid(b), abs=0.01)
    assert group.error_nm == pytest.approx(0, abs=0.01)
    assert group.centre_offset_nm == pytest.approx(0, abs=0.01)
    assert result.worst_centre_offset_nm == pytest.approx(0, abs=0.01)
    assert group.ok and result.passed, result.problems


# 2. One grid step from the centre


# Each case moves the gates of XA and XB within their unit's diff, so the array's
# centre stays at (2300, 300) while the centroids move. The cases marked "pairwise
# alone passes" are those that the coincidence test lets through on its own.
STEPS = {
    # a, b: shifts of XA and XB in nm; pairwise alone passes; passes
    "on centre": (0, 0, True, True),
    "A 4 nm off": (4, 0, True, True),
    "both 4 nm off": (4, 4, True, True),
    # A one grid step off, and 5 nm from B, which the coincidence test allows
    "A one step off": (5, 0, True, False),
    # both moved together by a grid step: the centroids coincide but miss the centre
    "both one step off": (5, 5, True, False),
    "both one step off the other way": (-5, -5, True, False),
    # both within 3 nm of the centre but 6 nm apart: the centre test alone would pass
    "3 nm either side": (3, -3, False, False),
}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("case", sorted(STEPS))
def test_one_grid_step_from_the_centre(tmp_path, case, axis):
    shift_a, shift_b, pairwise_passes, passes = STEPS[case]
    along = (1, 0) if axis == "x" else (0, 1)

    result = check_gds(cases.gates_moved(tmp_path, shift_a, shift_b, axis))
    group = result.groups["pair"]
    assert group.centre == pytest.approx((2300, 300), abs=0.01)
    for device, shift in (("XA", shift_a), ("XB", shift_b)):
        expected = (2300 + shift * along[0], 300 + shift * along[1])
        assert group.centroids[device] == pytest.approx(expected, abs=0.01)
    assert group.error_nm == pytest.approx(abs(shift_a - shift_b), abs=0.01)
    assert group.centre_offset_nm == pytest.approx(max(abs(shift_a), abs(shift_b)), abs=0.01)

    assert (group.error_nm <= CENTROID_LIMIT_NM) is pairwise_passes
    assert group.ok is passes
    assert result.passed is passes
    if not passes:
        assert result.problems == [group.line()]
        if group.centre_offset_nm >= CENTRE_LIMIT_NM:
            assert f"largest offset from the array's centre 5.0 nm (XA on {axis})" in group.line()


def test_one_grid_step_fails_on_the_command_line(tmp_path):
    assert_cli_fails_on_group(cases.gates_moved(tmp_path, 5, 5), "pair")


# 3. Mirrors drawn on and off centre


MIRRORS = {
    "BBABB": True,
    "AABAA": True,
    # XA in the second slot: 1200 nm left of the centre, and XB 300 nm right of it
    "BABBB": False,
    "ABAAA": False,
}


@pytest.mark.parametrize("order", sorted(MIRRORS))
def test_mirror_on_and_off_centre(tmp_path, order):
    result = check_gds(cases.letter_row(tmp_path, order))
    group = result.groups["mirror"]
    centre = row_centre(order)
    assert group.centre == pytest.approx(centre, abs=0.01)
    for device, letter in (("XA", "A"), ("XB", "B")):
        assert group.centroids[device] == pytest.approx(hand_centroid(row_gates(order, letter)), abs=0.01)
    assert group.ok is MIRRORS[order]
    assert result.passed is MIRRORS[order]
    if not MIRRORS[order]:
        assert group.centre_offset_nm == pytest.approx(1200, abs=0.01)
        assert result.problems == [group.line()]
        assert group.line().startswith("letter_row group mirror:") and group.line().endswith("FAIL")


def test_mirror_off_centre_fails_on_the_command_line(tmp_path):
    assert_cli_fails_on_group(cases.letter_row(tmp_path, "BABBB"), "mirror")


# 4. A quad with its second row mirrored


def test_quad_passes(tmp_path):
    # ABBA at y = 0..600 over BAAB mirrored to y = 1600..2200: every device has two
    # units in each row and two in each half of the row, so both centroids lie at
    # the middle of the diff, (2300, 1100).
    result = check_gds(cases.quad(tmp_path))
    group = result.groups["quad"]
    assert group.centre == pytest.approx((2300, 1100), abs=0.01)
    assert group.centroids["XA"] == pytest.approx((2300, 1100), abs=0.01)
    assert group.centroids["XB"] == pytest.approx((2300, 1100), abs=0.01)
    assert group.centre_offset_nm == pytest.approx(0, abs=0.01)
    assert result.passed, result.problems
    assert result.rings["quad_ring"].closed


def test_quad_with_one_unit_moved_fails(tmp_path):
    # The first XA unit moved right by 100 nm moves XA's centroid by 25 nm. The B unit
    # under it still holds the left edge of the diff, so the centre stays put.
    result = check_gds(cases.quad(tmp_path, moved_nm=100))
    group = result.groups["quad"]
    assert group.centre == pytest.approx((2300, 1100), abs=0.01)
    assert group.centroids["XA"] == pytest.approx((2325, 1100), abs=0.01)
    assert group.error_nm == pytest.approx(25, abs=0.01)
    assert group.centre_offset_nm == pytest.approx(25, abs=0.01)
    assert not group.ok and not result.passed
    assert group.line() in result.problems


# 5. A unit without diff


@pytest.mark.parametrize("kind", cases.NO_DIFF_KINDS)
def test_unit_without_diff_is_reported(tmp_path, kind):
    result = check_gds(cases.unit_without_diff(tmp_path, kind))
    group = result.groups["pair"]
    assert group.centre is None
    assert group.centre_offset_nm is None
    assert result.worst_centre_offset_nm is None
    assert not group.ok and not result.passed
    assert "largest offset from the array's centre not measured" in group.line()
    assert any(
        "unit of XA" in line and "has no diff, so the array's centre cannot be found" in line for line in result.problems
    ), result.problems


@pytest.mark.parametrize("kind", cases.NO_DIFF_KINDS)
def test_unit_without_diff_fails_on_the_command_line(tmp_path, kind):
    assert_cli_fails_on_group(cases.unit_without_diff(tmp_path, kind), "pair")


# 6. The worst group


def test_worst_centre_offset_of_two_groups(tmp_path):
    # the B units of each group moved along x inside their row, by 8 and 3 nm
    result = check_gds(cases.two_groups(tmp_path, 8, 3))
    first, second = (result.groups[name] for name in cases.TWO_GROUP_NAMES)
    assert first.centre_offset_nm == pytest.approx(8, abs=0.01)
    assert second.centre_offset_nm == pytest.approx(3, abs=0.01)
    assert result.worst_centre_offset_nm == pytest.approx(8, abs=0.01)
