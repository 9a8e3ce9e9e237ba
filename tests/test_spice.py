"""The bench deck as signoff runs it, built by tilemint.spice.bench_deck, and the count limits of every run."""

import inspect
import re
import subprocess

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


# Count limits in place of a time-out

OPTION_LINE = "option itl1=100 itl2=50 itl4=10 gminsteps=1 itl6=1"

# What ngspice's `option` command prints for each limit
PRINTED = {"itl1": r"itl1 \(DC iterations\)", "itl2": r"itl2 \(DC transfer curve iterations\)",
           "itl4": r"itl4 \(transient iterations\)", "gminsteps": "gminsteps", "itl6": "srcsteps"}

SHOW_OPTIONS = """* prints the options that the run took
Vsource a 0 1
Rload a 0 1k
.control
op
option
.endc
.end
"""

# B1 forces v(a) to 1 below 0.5 V and to 0 above it, so no operating point exists.
NO_SOLUTION = """* no operating point
B1 a 0 V = v(a) > 0.5 ? 0 : 1
Rload a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_spiceinit_carries_the_count_limits_and_one_thread():
    lines = spice.spiceinit_text().splitlines()
    assert lines[-2:] == ["set num_threads=1", OPTION_LINE]
    assert "set ngbehavior=hsa" in lines


def test_the_limits_are_options_that_ngspice_uses():
    # itl3, itl5 and limpts are accepted by ngspice and then ignored
    names = [name for name, _ in spice.RUN_LIMITS]
    assert set(names) == set(PRINTED)
    assert all(isinstance(value, int) and value >= 1 for _, value in spice.RUN_LIMITS)


def test_ngspice_runs_with_the_written_limits(tmp_path):
    """ngspice drops an option name it does not know without a word, so the limits
    are read back from its own list of the options in force."""
    output = spice.run(SHOW_OPTIONS, tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == spice.spiceinit_text()
    for name, value in spice.RUN_LIMITS:
        found = re.findall(rf"^\s*{PRINTED[name]}\s*=\s*(\S+)\s*$", output, flags=re.M)
        assert found == [str(value)], f"{name}: ngspice printed {found}"


def test_a_run_that_ends_on_its_limits_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(NO_SOLUTION, tmp_path)


def test_no_time_out_remains(tmp_path, monkeypatch):
    calls = []

    def made_up_run(command, **options):
        calls.append(options)
        return subprocess.CompletedProcess(command, 0, "done\n", "")

    monkeypatch.setattr(spice, "ngspice_path", lambda: "ngspice")
    monkeypatch.setattr(spice.subprocess, "run", made_up_run)
    assert spice.run("* nothing\n.end\n", tmp_path) == "done\n"
    assert len(calls) == 1 and "timeout" not in calls[0]
    assert calls[0]["env"]["OMP_NUM_THREADS"] == "1"
    assert not hasattr(spice, "RUN_TIMEOUT_S")
    assert "timeout" not in inspect.getsource(spice).lower()


# Statements of a SPICE text

def test_statements_join_continuations_and_drop_comments():
    text = "* title\nX1 a b\n+ c d\n\n* note\n.end\n"
    assert spice.statements(text) == [(2, "X1 a b c d"), (6, ".end")]


def test_statements_refuse_a_continuation_with_nothing_before_it():
    with pytest.raises(spice.SpiceError, match="line 2: a continuation line"):
        spice.statements("* title\n+ c d\n")
