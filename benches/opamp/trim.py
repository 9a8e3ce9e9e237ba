"""Post script of the trim bench: the trim-code search on the table that trim.sp wrote,
and the DAC's reach and steps, printed as figures."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tilemint.calibrate import CalibrationError, search_table  # noqa: E402

TABLE = "trim_table.txt"
CODES = 64
MIDDLE = 32


def read_table(path):
    """The 64 offsets of the table, by code. A missing, short, long, garbled or
    misordered table raises CalibrationError."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CalibrationError(f"no table: {error}") from error
    if len(lines) != CODES:
        raise CalibrationError(f"{path} holds {len(lines)} lines, not {CODES}")
    offsets = []
    for expected, fields in enumerate(lines):
        try:
            code, offset = (float(field) for field in fields)
        except ValueError:
            raise CalibrationError(f"unreadable line of {path}: {' '.join(fields)!r}") from None
        if abs(code - expected) > 1e-6 or not math.isfinite(offset):
            raise CalibrationError(f"line {expected + 1} of {path} gives code {code:g} and offset {offset!r}")
        offsets.append(offset)
    return offsets


def figures(offsets):
    """{name: value} of the search and the DAC, every offset in uV."""
    result = search_table(offsets)
    steps = [abs(high - low) for low, high in zip(offsets, offsets[1:])]
    return {
        "offset_uv": abs(result.offset),
        "code": result.code,
        "measurements": result.measurements,
        "in_range": int(result.in_range),
        "offset_untrimmed_uv": offsets[MIDDLE],
        "reach_low_uv": abs(offsets[MIDDLE] - offsets[0]),
        "reach_high_uv": abs(offsets[-1] - offsets[MIDDLE]),
        "lsb_uv": abs(offsets[-1] - offsets[0]) / (CODES - 1),
        "step_largest_uv": max(steps),
    }, result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found, result = figures(read_table(folder / TABLE))
    except CalibrationError as error:
        print(f"Error: trim search: {error}")
        return 1
    if result.note:
        print(f"trim: {result.note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
