"""The bench deck as signoff runs it, built by tilemint.spice.bench_deck."""

import pytest

from tilemint import spice

BENCH = """* tiny: prints a parameter that has a default
.param ramp_us = 10
.csparam ramp = {ramp_us}
Vsource a 0 1
Rload a 0 1k
.control
op
echo "ramp_us = $&ramp"
.endc
.END
"""

CELLS = "* no cells"


def test_keeps_the_title_and_drops_the_end():
    lines = spice.bench_deck(BENCH, CELLS, 1.8, 27).splitlines()
    assert lines[0] == "* tiny: prints a parameter that has a default"
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert [line for line in lines if line.lower() == ".end"] == [".end"]
    assert lines[-1] == ".end"


def test_takes_a_title_of_its_own():
    assert spice.bench_deck(BENCH, CELLS, 1.8, 27, title="* planted").splitlines()[0] == "* planted"


@pytest.mark.parametrize("given, read", [(None, 10.0), (10000, 10000.0)], ids=["default", "given"])
def test_a_parameter_overrides_the_bench_default(tmp_path, given, read):
    params = [] if given is None else [("ramp_us", given)]
    output = spice.run(spice.bench_deck(BENCH, CELLS, 1.8, 27, params=params), tmp_path)
    assert spice.read_figures(output, ["ramp_us"])["ramp_us"] == read


@pytest.mark.parametrize("text", ["", ".param a = 1\n.end\n", "* title only\n", "* title\n\n  \n"])
def test_refuses_a_bench_without_title_or_body(text):
    with pytest.raises(spice.SpiceError):
        spice.bench_deck(text, CELLS, 1.8, 27)
