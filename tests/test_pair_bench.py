"""The pair bench run on the schematics at tt, plain and with planted gate offsets."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "primitives" / "pair.sp"
SCHEMATICS = ROOT / "design" / "primitives"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
TEMP = 27
CORNER = "tt"
N_PAIRS = 4

PLANT_UV = 50.0
PLANT_TOL_UV = 3.0
PLAIN_MAX_UV = 5.0

# case name -> (subcircuit file, expected |offset| in uV, expected signed balance
# point v(ga) - v(gb) in uV). A gate of A raised by +50 uV balances when ga sits
# 50 uV below gb; B's gate raised by +50 uV balances when ga sits 50 uV above gb.
PLANTED = {
    "a_plus50": (CASES / "pair_planted_a_plus50.spice", PLANT_UV, -PLANT_UV),
    "a_minus50": (CASES / "pair_planted_a_minus50.spice", PLANT_UV, +PLANT_UV),
    "b_plus50": (CASES / "pair_planted_b_plus50.spice", PLANT_UV, +PLANT_UV),
}
PLANTED_SOURCE = {"a_plus50": ("A", "50u"), "a_minus50": ("A", "-50u"), "b_plus50": ("B", "50u")}


class BenchOutputError(ValueError):
    """The bench's printout is not four finite offset_uv figures."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_OFFSET_LINE = re.compile(r"^\s*offset_uv\b")
_OFFSET_VALUE = re.compile(rf"^\s*offset_uv\s*=\s*({_NUMBER})\s*$")


def parse_offsets(text, expected=N_PAIRS):
    """Every line starting with offset_uv must be `offset_uv = NUMBER`, finite,
    and there must be exactly `expected` of them. Anything else raises."""
    values = []
    for line in text.splitlines():
        if not _OFFSET_LINE.match(line):
            continue
        found = _OFFSET_VALUE.match(line)
        if not found:
            raise BenchOutputError(f"unreadable offset line: {line!r}")
        value = float(found.group(1))
        if not math.isfinite(value):
            raise BenchOutputError(f"offset is not finite: {line!r}")
        values.append(value)
    if len(values) != expected:
        raise BenchOutputError(f"expected {expected} offset_uv lines, found {len(values)}")
    return values


def bench_body():
    """The bench file as read now, without its title line."""
    lines = BENCH.read_text().splitlines(keepends=True)
    assert lines, f"{BENCH} is empty"
    return "".join(lines[1:])


def bench_cells():
    """Subcircuit names the bench instantiates, in bench order."""
    cells = []
    for line in bench_body().splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X":
            cells.append(fields[-1])
    return cells


def bench_measures():
    """Names of the bench's `meas dc NAME ...` results, in bench order."""
    return re.findall(r"^\s*meas\s+dc\s+(\w+)\s", bench_body(), flags=re.M | re.I)


def model_lib():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the pair bench needs the sky130A models")
    tech = Path(pdk_root) / "sky130A" / "libs.tech"
    for lib in (tech / "combined" / "sky130.lib.spice", tech / "ngspice" / "sky130.lib.spice"):
        if lib.is_file() and re.search(rf"^\.lib\s+{CORNER}\s*$", lib.read_text(), flags=re.M | re.I):
            return lib
    pytest.fail(f"no sky130.lib.spice with a `.lib {CORNER}` section under {tech}")


def spiceinit_text():
    """The kit's ngspice spinit (ngbehavior=hsa etc.) plus a single thread."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    spinit = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        pytest.fail(f"the kit's ngspice spinit is missing: {spinit}")
    text = spinit.read_text()
    return text.rstrip("\n") + "\nset num_threads=1\n"


def kit_section():
    """The `.lib tt` section of the kit's library, as lines with absolute include paths.
    We include the files ourselves, as signoff does, because ngspice takes about 3.5 s
    over a `.lib FILE tt` call and 0.2 s over the same files included."""
    library = model_lib()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if not inside:
            inside = keyword == ".lib" and len(fields) == 2 and fields[1].lower() == CORNER
            continue
        if keyword == ".endl":
            return lines
        if keyword == ".lib":
            pytest.fail(f"{library}: the {CORNER} section calls another section, which this deck cannot include")
        if keyword == ".include":
            fields[1] = str(library.parent / fields[1].strip("\"'"))
        lines.append(" ".join(fields))
    pytest.fail(f"{library}: no complete `.lib {CORNER}` section")


def build_deck(includes):
    head = [
        "* tests/test_pair_bench.py: benches/primitives/pair.sp",
        *kit_section(),
        f".param vdd={VDD}",
        f".temp {TEMP}",
    ]
    head += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(head) + "\n" + bench_body()


def run_bench(includes, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(build_deck(includes))
    done = subprocess.run(
        [ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    return done.returncode, output


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Runs the bench once on the plain schematics and once per planted case,
    side by side (each ngspice is single threaded). case -> ngspice output."""
    cells = bench_cells()
    assert len(cells) == N_PAIRS, f"bench instantiates {cells}"
    model_lib()  # fail here, once, if the kit is missing
    jobs = {"plain": [SCHEMATICS / f"{cell}.spice" for cell in cells]}
    jobs.update({case: [path] for case, (path, _, _) in PLANTED.items()})
    base = tmp_path_factory.mktemp("pair_bench")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {case: pool.submit(run_bench, includes, base / case) for case, includes in jobs.items()}
        results = {case: future.result() for case, future in futures.items()}
    for case, (code, output) in results.items():
        assert code == 0, f"ngspice exited {code} on {case}:\n{output}"
        errors = [line for line in output.splitlines() if re.match(r"^\s*Error\b", line)]
        assert not errors, f"ngspice reported errors on {case}:\n{output}"
    return {case: output for case, (_, output) in results.items()}


# Parser, on written-out text

GOOD = """\
Note: Simulation executed from .control section
offset_uv = 2.2404E-11
offset_uv = 50
offset_uv = 49.9999
offset_uv = 2.13198E-08
"""


def test_parser_reads_ngspice_numbers():
    assert parse_offsets(GOOD) == [2.2404e-11, 50.0, 49.9999, 2.13198e-08]


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(GOOD.replace("offset_uv = 50\n", "offset_uv = nan\n"), id="nan"),
        pytest.param(GOOD.replace("offset_uv = 50\n", "offset_uv = inf\n"), id="inf"),
        # what ngspice prints when a meas finds no crossing: the echo has no value
        pytest.param(GOOD.replace("offset_uv = 50\n", "offset_uv = \n"), id="empty"),
        pytest.param(GOOD.replace("offset_uv = 50\n", ""), id="missing"),
        pytest.param(GOOD + "offset_uv = 1\n", id="fifth"),
        pytest.param(GOOD.replace("offset_uv = 50\n", "offset_uv = 50 uV\n"), id="trailing"),
        pytest.param(GOOD.replace("offset_uv = 50\n", "offset_uv = $&n8_uv\n"), id="unexpanded"),
        pytest.param("", id="nothing"),
    ],
)
def test_parser_rejects_garbled_output(text):
    with pytest.raises(BenchOutputError):
        parse_offsets(text)


# Planted cases are the schematics plus one source

def _subckts(text):
    """name -> list of element lines (comments and blanks dropped)."""
    found, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = [" ".join(fields)]
        elif fields[0].lower() == ".ends":
            found[name].append(".ends")
            name = None
        elif name is not None:
            found[name].append(" ".join(fields))
    return found


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_case_is_schematic_plus_one_source(case):
    path = PLANTED[case][0]
    side, value = PLANTED_SOURCE[case]
    text = path.read_text()
    assert text.startswith("* DELIBERATE TEST CASE"), f"{path.name} must say what it is"
    planted = _subckts(text)
    assert sorted(planted) == sorted(bench_cells())
    gate = "g" + side.lower()
    for cell, lines in planted.items():
        plant = [line for line in lines if line.upper().startswith("V")]
        assert plant == [f"V{side}PLANT {gate}_plant {gate} {value}"], cell
        restored = [line.replace(f"{gate}_plant", gate) for line in lines if line not in plant]
        schematic = _subckts((SCHEMATICS / f"{cell}.spice").read_text())[cell]
        assert restored == schematic, f"{path.name}: {cell} differs from its schematic"


# Bench runs

def test_plain_schematics_read_near_zero(runs):
    offsets = parse_offsets(runs["plain"])
    print(f"plain offset_uv: {offsets}")
    assert all(0 <= value < PLAIN_MAX_UV for value in offsets), offsets


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_offset_is_read_back(runs, case):
    expected = PLANTED[case][1]
    offsets = parse_offsets(runs[case])
    print(f"{case} offset_uv: {offsets}")
    for cell, value in zip(bench_cells(), offsets):
        assert value == pytest.approx(expected, abs=PLANT_TOL_UV), f"{case}: {cell} read {value} uV"


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_offset_has_the_right_sign(runs, case):
    """The bench prints magnitudes; ngspice also prints each raw `meas` result,
    the balance point v(ga) - v(gb) in volts. Check its sign follows the plant,
    i.e. the sweep really is ga minus gb and device A hangs on ga."""
    expected = PLANTED[case][2]
    names = bench_measures()
    assert len(names) == N_PAIRS, names
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*({_NUMBER})\s*$", runs[case], flags=re.M)
        assert len(found) == 1, f"{case}: no single meas result for {name}"
        assert float(found[0]) * 1e6 == pytest.approx(expected, abs=PLANT_TOL_UV), f"{case}: {name}"
