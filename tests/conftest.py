"""Listed misses: failing cases kept in the suite, reported without failing the run; the study subset that several test files read; the stand-in for signoff that the scripts' tests put on PATH; copies of benches with a fault patch applied; and the loader of the bench scripts."""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from tilemint import study

MISSES = Path(__file__).resolve().parent / "misses.txt"
SUBSET = Path(__file__).resolve().parents[1] / "build" / "study" / "subset"


def read_misses(path=MISSES):
    """Test id -> reason, from lines `ID  REASON`. A line without a reason raises."""
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(maxsplit=1)
        if len(fields) != 2 or "::" not in fields[0]:
            raise ValueError(f"{path}:{number}: expected `TEST_ID  REASON`, got {line!r}")
        listed[fields[0]] = fields[1].strip()
    return listed


LISTED = read_misses()


def pytest_configure(config):
    config.listed_misses = []


def pytest_collection_modifyitems(session, config, items):
    """A listed id in a collected file that no longer names a test is stale."""
    collected = {item.nodeid for item in items}
    files = {item.nodeid.split("::")[0] for item in items}
    stale = [name for name in LISTED if name.split("::")[0] in files and name not in collected]
    if stale:
        raise pytest.UsageError(f"tests/misses.txt names tests that do not exist: {', '.join(stale)}")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if item.nodeid not in LISTED or report.when != "call":
        return
    if report.failed:
        item.config.listed_misses.append((item.nodeid, LISTED[item.nodeid], str(report.longrepr).splitlines()[-1:]))
        report.outcome = "passed"
    elif report.passed:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} is listed in tests/misses.txt but now passes; take it off the list"


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if config.listed_misses:
        terminalreporter.section("listed misses (tests/misses.txt)")
        for name, reason, last in config.listed_misses:
            terminalreporter.write_line(f"MISS {name}: {reason}")
            for line in last:
                terminalreporter.write_line(f"     {line}")


@pytest.fixture(scope="session")
def subset():
    """The tt, 27 C study tables that `make test` builds first; built here when absent."""
    if not any(SUBSET.glob("*.csv")):
        study.run_study(SUBSET, subset=True, jobs=2)
    return study.load(SUBSET)


def install_signoff_stand_in(tmp_path, monkeypatch, script):
    """Puts an executable `signoff` made from `script` (formatted with this Python as
    {python}) first on PATH, so that a script's `signoff sim` runs it instead."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(script.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def load_script(path):
    """The Python script at `path` as a module named after its file, the one already
    imported where another script imported it first."""
    name = Path(path).stem
    loaded = sys.modules.get(name)
    if loaded is not None and Path(getattr(loaded, "__file__", "")).resolve() == Path(path).resolve():
        return loaded
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


class FaultPatchError(ValueError):
    """A fault patch that does not say it is a deliberate test bug, or does not apply."""


def patched_copy(patch, text, place, folder):
    """`text` written at the relative path `place` under `folder`, with the fault
    `patch` applied to it. Returns the patched text."""
    if not patch.read_text().startswith("Deliberate test bug"):
        raise FaultPatchError(f"{patch.name} does not start by saying it is a deliberate test bug")
    copy = folder / place
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(folder),
                           "-i", str(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultPatchError(f"{patch.name} does not apply to {place}:\n{done.stdout}{done.stderr}")
    return copy.read_text()
