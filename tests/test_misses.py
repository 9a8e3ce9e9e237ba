"""The list of misses that tests/conftest.py reads."""

import pytest

from conftest import read_misses


def test_misses_are_read(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# header\n\ntests/test_a.py::test_b[x]  reason with  spaces\n")
    assert read_misses(listed) == {"tests/test_a.py::test_b[x]": "reason with  spaces"}


@pytest.mark.parametrize("line", ["tests/test_a.py::test_b\n", "not_a_test_id  reason\n"])
def test_a_garbled_line_fails(tmp_path, line):
    listed = tmp_path / "misses.txt"
    listed.write_text(line)
    with pytest.raises(ValueError):
        read_misses(listed)
