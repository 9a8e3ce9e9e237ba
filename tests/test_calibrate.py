"""tilemint.calibrate on made-up offset tables, in mV at 0.19 mV a code unless said."""

import math
import random

import pytest

from tilemint.calibrate import CalibrationError, Result, search, search_table

LSB = 0.19
CODES = range(64)


def linear(crossing, sense=1, lsb=LSB, msb_step=0.0):
    """Offsets crossing zero at code `crossing`, rising for sense 1. msb_step (LSB) adds to codes 32 and up."""
    return [sense * lsb * (code - crossing + (msb_step if code >= 32 else 0)) for code in CODES]


def best(table):
    return min(CODES, key=lambda code: abs(table[code]))


class Bench:
    """offset_at over a table, recording the codes asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, code):
        assert type(code) is int and 0 <= code <= 63
        self.asked.append(code)
        return self.table[code]


def searched(table):
    bench = Bench(table)
    result = search(bench)
    assert len(bench.asked) == len(set(bench.asked)), "a code was measured twice"
    assert result.measurements == len(bench.asked) <= 10
    assert result.offset == table[result.code]
    return result, bench


# Normal search, both senses

def test_rising_and_falling_samples_land_on_the_best_code():
    rising = linear(40.3)
    falling = list(reversed(rising))

    up, _ = searched(rising)
    down, _ = searched(falling)

    assert (up.code, up.in_range, up.note) == (40, True, "")
    assert (down.code, down.in_range, down.note) == (23, True, "")
    assert down.offset == up.offset


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("crossing, expected", [(20.3, 20), (20.7, 21)], ids=["lower_wins", "upper_wins"])
def test_both_codes_around_the_crossing_are_compared(sense, crossing, expected):
    result, bench = searched(linear(crossing, sense))

    assert {20, 21} <= set(bench.asked)
    assert result.code == expected


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_the_code_below_the_search_result_is_compared(sense):
    # a noisy dip leaves code 19 nearer zero than 20, where the search ends
    table = linear(20.4, sense)
    table[19] = -0.1 * sense * LSB

    result, bench = searched(table)

    assert bench.asked[-1] == 19
    assert result.code == best(table) == 19


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_a_tie_takes_the_lower_code(sense):
    table = linear(20.5, sense, lsb=1.0)
    assert abs(table[20]) == abs(table[21]) == 0.5

    assert searched(table)[0].code == 20


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("code", [0, 17, 32, 63])
def test_an_exact_zero_is_the_answer(sense, code):
    result, _ = searched(linear(code, sense))

    assert (result.code, result.offset, result.in_range) == (code, 0.0, True)


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("step", [-1e-3, 1e-3], ids=["inside", "past"])
def test_against_the_brute_force_best_at_half_an_lsb(sense, step):
    table = linear(33.5 + step, sense)

    assert best(table) == (34 if step > 0 else 33)
    assert searched(table)[0].code == best(table)


# Out of range

@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("crossing", [-4.2, 70.6], ids=["below_0", "above_63"])
def test_out_of_range_returns_the_nearer_end(sense, crossing):
    table = linear(crossing, sense)
    sign = "positive" if table[0] > 0 else "negative"

    result, bench = searched(table)

    assert result == Result(best(table), table[best(table)], 2, False, result.note)
    assert result.code == (0 if crossing < 0 else 63)
    assert result.note.startswith("out of range") and sign in result.note
    assert bench.asked == [0, 63]


def test_out_of_range_with_equal_ends_takes_code_0():
    assert searched([0.4] * 64)[0].code == 0


@pytest.mark.parametrize("end", [0, 63])
def test_a_zero_at_one_end_is_in_range(end):
    table = [0.3] * 64
    table[end] = 0.0

    result, _ = searched(table)

    assert (result.code, result.in_range, result.note) == (end, True, "")


# A step at the MSB

@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_a_step_back_at_the_msb_away_from_the_crossing(sense):
    table = linear(47.3, sense, msb_step=-3)

    result, _ = searched(table)

    assert (result.code, result.note) == (best(table), "") == (50, "")


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_a_gap_at_the_msb_takes_the_nearer_side(sense):
    # the offset jumps from -1.8 LSB at code 31 to 1.2 LSB at code 32
    table = linear(32.8, sense, msb_step=2)

    assert searched(table)[0].code == best(table) == 32


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_two_crossings_with_the_lower_one_unsearched_are_noted(sense):
    # the lower crossing sits on code 30 exactly, the upper one between 33 and 34
    table = linear(30.0, sense, msb_step=-3.6)

    result, _ = searched(table)

    assert best(table) == 30
    assert result.code == 34
    assert result.note.startswith("two crossings")


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_two_crossings_with_code_32_the_best_are_found(sense):
    # the MSB trial at code 32 lands just past zero, so the search stays in the lower half
    table = linear(29.4, sense, msb_step=-2.5)

    result, _ = searched(table)

    assert result.code == best(table) == 32
    assert result.note == ""


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_a_step_at_the_msb_lands_on_the_best_code_or_says_so(sense):
    noted = 0
    for step in [quarter / 4 for quarter in range(-32, 33)]:
        for crossing in [tenth / 10 for tenth in range(-20, 660, 3)]:
            table = linear(crossing, sense, msb_step=step)
            result, _ = searched(table)
            if result.note.startswith("two crossings"):
                noted += 1
            else:
                assert result.code == best(table), (step, crossing)
    assert noted > 0


def test_a_step_back_at_trim4_lands_within_one_code():
    table = [LSB * (code - 14.0 - (3.5 if code & 16 else 0)) for code in CODES]
    assert best(table) == 14

    result, _ = searched(table)

    assert abs(result.code - 14) <= 1 or result.note


def test_noise_over_half_an_lsb_lands_within_one_code():
    table = linear(12.0)
    table[11], table[12], table[13] = -0.55 * LSB, 0.6 * LSB, 0.45 * LSB
    assert best(table) == 13

    result, _ = searched(table)

    assert abs(result.code - 13) <= 1 or result.note


# Many tables

@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_ideal_tables_land_on_the_best_code(sense):
    for twentieth in range(-40, 1300):
        table = linear(twentieth / 20, sense)
        result, _ = searched(table)
        assert result.code == best(table), twentieth / 20
        assert result.in_range == (0 <= twentieth / 20 <= 63)


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_noisy_tables_land_on_or_next_to_the_best_code(sense):
    rng = random.Random(1)
    most = 0
    for position in range(65):
        for _ in range(20):
            crossing = position - rng.random()
            table = [sense * LSB * (code - crossing + rng.uniform(-0.3, 0.3)) for code in CODES]
            result, _ = searched(table)
            most = max(most, result.measurements)
            assert abs(result.code - best(table)) <= 1, crossing
    assert most <= 10


# Garbled input

@pytest.mark.parametrize("length", [0, 63, 65])
def test_a_table_of_the_wrong_length_fails(length):
    with pytest.raises(CalibrationError, match=str(length)):
        search_table(linear(30.2)[:length] + [0.1] * max(0, length - 64))


@pytest.mark.parametrize("entry", [math.nan, math.inf, -math.inf, "0.1", None, True, 10**400],
                         ids=["nan", "inf", "minus_inf", "string", "none", "bool", "huge"])
def test_a_garbled_table_entry_fails_naming_the_code(entry):
    table = linear(30.2)
    table[45] = entry

    with pytest.raises(CalibrationError, match="code 45"):
        search_table(table)


@pytest.mark.parametrize("table", [None, "0" * 64, {code: 0.1 for code in CODES}, 3.2],
                         ids=["none", "string", "mapping", "number"])
def test_a_missing_table_fails(table):
    with pytest.raises(CalibrationError):
        search_table(table)


def test_a_table_of_integers_or_a_tuple_is_searched():
    result = search_table(tuple(code - 40 for code in CODES))

    assert (result.code, result.offset, result.in_range) == (40, 0.0, True)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.1", None, False],
                         ids=["nan", "inf", "string", "none", "bool"])
def test_a_garbled_measurement_fails_naming_the_code(garbled):
    def offset_at(code):
        return garbled if code == 32 else LSB * (code - 30.2)

    with pytest.raises(CalibrationError, match="code 32"):
        search(offset_at)


def test_a_failed_measurement_fails_naming_the_code():
    def offset_at(code):
        if code == 63:
            raise RuntimeError("no convergence")
        return LSB * (code - 30.2)

    with pytest.raises(CalibrationError, match="code 63.*no convergence"):
        search(offset_at)


def test_calibration_error_is_a_value_error():
    assert issubclass(CalibrationError, ValueError)


def test_a_result_is_frozen():
    result = search_table(linear(30.2))

    with pytest.raises(AttributeError):
        result.code = 0
