"""Trim-code search: the DAC code that leaves the least input offset.

The 6-bit trim DAC takes codes 0 to 63 with trim5 the MSB, and code 32 injects
nothing. `search` finds the code on any function that returns the offset at a code,
so the same routine runs on simulated offsets and on silicon. `search_table` runs it
on the 64 offsets that the trim bench's DC sweep writes, one a code. Either returns a
Result.

| Field | Meaning |
|---|---|
| code | the chosen code, 0 to 63 |
| offset | the offset at that code, signed, in the unit it was measured in |
| measurements | how many distinct codes were measured, at most 10 |
| in_range | False when codes 0 and 63 leave offsets of one strict sign |
| note | "" on a normal search, otherwise a short line on what went wrong |

The search assumes nothing about the sense of the offset. It rises with the code on
this design, but a sample whose offset falls with the code is searched the same way.

The search must run at the supply and temperature of use, for example at power-up and
again when the temperature has moved, because the offset at code 32 moves with both.
"""

import math
import numbers
from collections.abc import Iterable, Mapping, Set
from dataclasses import dataclass

CODES = 64
LAST = CODES - 1
MSB = 32
BITS = (32, 16, 8, 4, 2, 1)


class CalibrationError(ValueError):
    """A measurement or an offset table that the search cannot use."""


@dataclass(frozen=True)
class Result:
    code: int
    offset: float
    measurements: int
    in_range: bool
    note: str = ""


def search(offset_at):
    """The trim code of least offset magnitude, from offset_at(code) -> signed offset.

    We measure codes 0 and 63 first. Where both offsets are of one strict sign, the
    sample is out of range and we return the end of smaller magnitude with in_range
    False. An exact zero at code 0 is returned at once.

    Otherwise a successive approximation runs over the six bits from the MSB. A trial
    bit is kept when the offset at the trial code has the sign of the offset at code 0,
    so the search ends on the last code on the code-0 side of the crossing, and the
    code above it, which the search has always measured, is past it. A zero counts as
    past. We then measure the lower neighbour and return the code of least magnitude
    among all the codes measured, the lower code on a tie. Each code is measured once,
    and a search measures at most 10 codes (two ends, six bits, the lower neighbour
    and the MSB check below).

    When the MSB is kept, we also measure code 31. A mismatched MSB can make the offset
    step back across codes 31 to 32, so that the offset crosses zero once in each half
    and the search, following the MSB, only finds the upper crossing. Code 31 tells us
    whether the lower half holds a crossing. If it does, the note says so, and the
    returned code may not be the best.

    The result is guaranteed as follows. The best code is the one of least offset
    magnitude over all 64 codes, the lowest such code on a tie.

    | Offset against code | Result |
    |---|---|
    | strictly monotonic, rising or falling | the best code |
    | monotonic | a code whose offset has the least magnitude |
    | each half (0 to 31, 32 to 63) strictly monotonic, any step between | the best code, or the two-crossings note |

    Note that noise of under half an LSB on a linear sample leaves it strictly
    monotonic, so such a sample lands on the best code. Larger noise, or a step back
    at a bit below the MSB, is not covered, and the search can then end two or more
    codes from the best without a note.

    A garbled measurement raises CalibrationError naming the code: an exception from
    offset_at, a result that is not a real number, a bool, NaN or an infinity.
    """
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = _measured(offset_at, code)
        return measured[code]

    def best():
        code = min(sorted(measured), key=lambda each: abs(measured[each]))
        return code, measured[code]

    # ends
    first, last = measure(0), measure(LAST)
    start = _sign(first)
    if start == _sign(last) != 0:
        sense = "positive" if start > 0 else "negative"
        code, offset = best()
        note = f"out of range, codes 0 and {LAST} both leave a {sense} offset"
        return Result(code, offset, len(measured), False, note)
    if start == 0:
        return Result(0, first, len(measured), True)

    # successive approximation
    code = 0
    for bit in BITS:
        if _sign(measure(code | bit)) == start:
            code |= bit

    # MSB check
    note = ""
    if code >= MSB and _sign(measure(MSB - 1)) != start:
        note = f"two crossings, the offset steps back across code {MSB} and the lower one was not searched"

    # lower neighbour
    if code > 0:
        measure(code - 1)

    code, offset = best()
    return Result(code, offset, len(measured), True, note)


def search_table(table):
    """search() on a sequence of 64 offsets, the index being the code."""
    if isinstance(table, (str, bytes, Mapping, Set)) or not isinstance(table, Iterable):
        raise CalibrationError(f"a trim table is a sequence of {CODES} offsets, not {type(table).__name__}")
    offsets = list(table)
    if len(offsets) != CODES:
        raise CalibrationError(f"a trim table holds {CODES} offsets, one a code, not {len(offsets)}")
    offsets = [_number(value, code) for code, value in enumerate(offsets)]
    return search(offsets.__getitem__)


def _measured(offset_at, code):
    try:
        value = offset_at(code)
    except Exception as error:
        raise CalibrationError(f"code {code}: the measurement failed: {error!r}") from error
    return _number(value, code)


def _number(value, code):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"code {code}: the offset {value!r} is not a number")
    try:
        value = float(value)
    except (OverflowError, ValueError) as error:
        raise CalibrationError(f"code {code}: the offset {value!r} is not a finite number") from error
    if not math.isfinite(value):
        raise CalibrationError(f"code {code}: the offset {value!r} is not finite")
    return value


def _sign(value):
    return (value > 0) - (value < 0)
