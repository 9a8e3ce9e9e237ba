"""ngspice runs on the kit's models, one thread a run and one folder a run."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from tilemint.tech import kit_root

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Count limits of every run, as ngspice's own options. ngspice raises a Newton limit
# below 100 to 100, so each solve of an op, a dc point or a transient point gives up
# after 100 iterations. itl2 also paces the gmin and source stepping, so it keeps its
# default of 50. gminsteps and itl6 (srcsteps) at 1 keep ngspice's adaptive stepping,
# which gives up once its step shrinks below a fixed floor; after that ngspice 45 tries
# a transient op, which ends at "timestep too small". itl3, itl5 and limpts are read
# but not used by ngspice, so none is given. A run that still hangs is left to CI's
# own time limit.
RUN_LIMITS = (("itl1", 100), ("itl2", 50), ("itl4", 10), ("gminsteps", 1), ("itl6", 1))

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """ngspice is missing, failed, or printed something we cannot read."""


def ngspice_path():
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH")
    return found


def model_library(process):
    """The kit's combined model library, checked to hold a `.lib PROCESS` section."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}; expected one of {PROCESSES}")
    try:
        tech = kit_root() / "libs.tech"
    except RuntimeError as error:
        raise SpiceError(str(error)) from error
    for library in (tech / "combined" / "sky130.lib.spice", tech / "ngspice" / "sky130.lib.spice"):
        if library.is_file() and re.search(rf"^\.lib\s+{process}\s*$", library.read_text(), flags=re.M | re.I):
            return library
    raise SpiceError(f"no sky130.lib.spice with a `.lib {process}` section under {tech}")


PASSIVES = {"typical": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def model_lines(process, res="typical", cap="typical"):
    """The kit's model set for a process and a resistor and capacitor corner, as the
    `.lib PROCESS` section of the combined library loads it but with the passives'
    parameter and legacy files of the corner given. The combined library has no
    section that moves the passives apart from the transistors."""
    library = model_library(process)
    if res not in PASSIVES or cap not in PASSIVES:
        raise SpiceError(f"unknown passive corner res={res!r} cap={cap!r}; expected one of {tuple(PASSIVES)}")
    folder = library.parent
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PASSIVES[res][0]}.spice",
             f"continuous/parameters_cap_{PASSIVES[cap][0]}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{PASSIVES[res][1]}__cap_{PASSIVES[cap][1]}.spice",
             f"rescap/res_{PASSIVES[res][1]}__cap_{PASSIVES[cap][1]}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"the kit's model files are missing under {folder}: {', '.join(missing)}")
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
                ".param mismatch_factor=1"]
    return switches + [f".include {folder / name}" for name in files]


def spiceinit_text():
    """The kit's spinit (ngbehavior=hsa and the rest) with one thread and RUN_LIMITS.
    An `option` line in .spiceinit applies to the circuit that the run loads."""
    try:
        spinit = kit_root() / "libs.tech" / "ngspice" / "spinit"
    except RuntimeError as error:
        raise SpiceError(str(error)) from error
    if not spinit.is_file():
        raise SpiceError(f"the kit's ngspice spinit is missing: {spinit}")
    limits = " ".join(f"{name}={value}" for name, value in RUN_LIMITS)
    return spinit.read_text().rstrip("\n") + f"\nset num_threads=1\noption {limits}\n"


def run(deck, folder, name="deck.sp"):
    """Writes the deck and a .spiceinit into `folder`, runs ngspice in batch mode
    there and returns its output. A non-zero exit or an `Error` line raises. The run
    is bounded by the counts of RUN_LIMITS only."""
    ngspice = ngspice_path()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / name).write_text(deck)
    done = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}:\n{output[-3000:]}")
    errors = [line for line in output.splitlines() if re.match(r"^\s*Error\b", line, flags=re.I)]
    if errors:
        raise SpiceError(f"ngspice reported errors in {folder}:\n" + "\n".join(errors[:10]))
    return output


def bench_deck(bench_text, cells, vdd, temp, title=None, params=()):
    """A bench as signoff runs it: its title line (or `title`), the temperature, the
    supply, the cells, the bench's body less its .end, and any further (name, value)
    parameters. These come after the body, as signoff's do, so that they override the
    bench's own defaults."""
    head, _, body = bench_text.partition("\n")
    if not head.startswith("*") or not body.strip():
        raise SpiceError("a bench starts with a title line and holds a body")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    lines = [title or head, f".temp {temp}", f".param vdd={vdd}", cells, body]
    lines += [f".param {name}={value}" for name, value in params]
    return "\n".join(lines + [".end", ""])


def statements(text):
    """(line number, text) of each SPICE statement, continuation lines joined, comments
    and blank lines dropped. A continuation with nothing before it raises."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SpiceError(f"line {number}: a continuation line with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
            continue
        found.append((number, line))
    return found


def read_figures(text, names):
    """Reads `name = number` lines. Each named figure must appear exactly once
    and be finite; a line that starts with the name but is garbled raises."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=", 1)
        key = fields[0].strip()
        if key not in names:
            continue
        match = re.fullmatch(rf"\s*({_NUMBER})\s*", fields[1]) if len(fields) == 2 else None
        if match is None:
            raise SpiceError(f"unreadable figure line: {line!r}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise SpiceError(f"figure is not finite: {line!r}")
        if key in found:
            raise SpiceError(f"figure {key} is printed twice")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures missing from the output: {', '.join(missing)}")
    return found
