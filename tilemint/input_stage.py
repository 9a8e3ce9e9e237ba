"""Study benches of the op-amp's input stage: Gm against common mode, and supply ramps."""

import argparse
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from tilemint import spice

VARIANTS = ("plain", "flat", "ratio1")
CORNERS = {"tt": ("tt", 27.0, 1.8), "ss_hot": ("ss", 85.0, 1.62), "ff_cold": ("ff", -40.0, 1.98)}
WORKERS = 3

VCM_STEPS = 36
MID = VCM_STEPS // 2
RAMP_START_V = 0.8
RAMP_STEP_V = 0.01
RAMP_TIMES_US = (10.0, 10000.0)
RAMP_REPORT_V = (0.8, 1.0, 1.2, 1.4)
HOLD_MIN_US = 5.0
STEPS_PER_RAMP = 1000

# An ideal reference needs this much headroom before it gives its full current,
# so that it collapses with the supply on a ramp as a real bias would.
COMPLIANCE_V = 0.1

DESIGN_KEYS = {
    "vdd_v": float, "i0_ua": float, "replica_fraction": float, "k1": float, "k2": float,
    "ccda1_units": list, "ccda2_units": list, "fold_top_v": float, "fold_bottom_v": float,
    "ccda_cascode_vds_v": float, "tail_vds_v": float,
}
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
PFET_MIN_L_UM = 0.35

# device -> (model, devices drawn); None for the CCDA units, whose count is M + N
DEVICES = {
    "mn_in": (NFET, 2), "mp_in": (PFET, 2),
    "mn_tail": (NFET, 1), "mn_tail_cascode": (NFET, 1), "mp_tail": (PFET, 1),
    "mn_rep": (NFET, 2), "mp_rep": (PFET, 2),
    "mn_rep_tail": (NFET, 1), "mn_rep_tail_cascode": (NFET, 1), "mp_rep_tail": (PFET, 1),
    "ccda1_sense": (NFET, 1), "ccda1_copy": (NFET, 1), "ccda1_ref": (PFET, 1),
    "ccda1_unit": (NFET, None), "ccda1_cascode": (NFET, 1), "ccda1_ref_cascode": (PFET, 1),
    "ccda2_sense": (PFET, 1), "ccda2_copy": (PFET, 1), "ccda2_ref": (NFET, 1),
    "ccda2_unit": (PFET, None), "ccda2_cascode": (PFET, 1), "ccda2_ref_cascode": (NFET, 1),
}
DEVICE_FIELDS = {"model": str, "w": float, "l": float, "nf": int, "count": int, "id_ua": float}


class InputStageError(RuntimeError):
    """A sizing file or a simulation result the input-stage benches cannot use."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    count: int
    id_ua: float


@dataclass(frozen=True)
class Sizes:
    vdd_v: float
    i0_ua: float
    replica_fraction: float
    k1: float
    k2: float
    ccda1_units: tuple
    ccda2_units: tuple
    fold_top_v: float
    fold_bottom_v: float
    ccda_cascode_vds_v: float
    tail_vds_v: float
    devices: dict

    def units(self, ccda):
        return self.ccda1_units if ccda == 1 else self.ccda2_units

    def drawn_gain(self, ccda, variant="flat"):
        """The CCDA gain as drawn, N / M times the reference over I0, or the
        reference alone with the output cut to M units."""
        diode, output = self.units(ccda)
        if variant == "ratio1":
            output = diode
        return self.devices[f"ccda{ccda}_ref"].id_ua / self.i0_ua * output / diode


@dataclass(frozen=True)
class Sweep:
    process: str
    temp_c: float
    vdd_v: float
    variant: str
    vcm_v: np.ndarray
    gm_us: np.ndarray
    tail_n_ua: np.ndarray
    tail_p_ua: np.ndarray
    replica_n_ua: np.ndarray
    replica_p_ua: np.ndarray

    def gm_ratio(self):
        return self.gm_us / self.gm_us[MID]


@dataclass(frozen=True)
class Ramp:
    process: str
    temp_c: float
    vdd_v: np.ndarray
    tail_n_ua: np.ndarray
    tail_p_ua: np.ndarray


@dataclass(frozen=True)
class Peak:
    """A tail's largest current over a supply-ramp run, against its ceiling."""

    tail: str
    peak_ua: float
    time_us: float
    vdd_v: float
    ceiling_ua: float


@dataclass(frozen=True)
class RampRun:
    process: str
    temp_c: float
    ramp_us: float
    time_us: np.ndarray
    vdd_v: np.ndarray
    tail_n_ua: np.ndarray
    tail_p_ua: np.ndarray
    end_tail_n_ua: float
    end_tail_p_ua: float
    op_tail_n_ua: float
    op_tail_p_ua: float


# Sizing file

def _number(value, kind):
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_sizes(path):
    """The [design] keys and device tables the input stage needs, checked for
    presence, type, model and device count."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise InputStageError(f"cannot read the sizing file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputStageError(f"{path} is not valid TOML: {error}") from error

    design = data.get("design")
    if not isinstance(design, dict):
        raise InputStageError(f"{path}: no [design] table")
    values = {}
    for key, kind in DESIGN_KEYS.items():
        if key not in design:
            raise InputStageError(f"{path}: [design] has no key {key}")
        value = design[key]
        if kind is list:
            if not (isinstance(value, list) and len(value) == 2 and all(_number(unit, int) and unit > 0 for unit in value)):
                raise InputStageError(f"{path}: [design] {key} must be [M, N], two positive integers")
            value = tuple(value)
        elif not _number(value, float):
            raise InputStageError(f"{path}: [design] {key} must be a finite number, not {value!r}")
        values[key] = value
    for key in ("vdd_v", "i0_ua", "replica_fraction"):
        if values[key] <= 0:
            raise InputStageError(f"{path}: [design] {key} must be positive")

    tables = data.get("device", {})
    devices = {}
    for name, (model, count) in DEVICES.items():
        table = tables.get(name)
        if not isinstance(table, dict):
            raise InputStageError(f"{path}: no [device.{name}] table")
        fields = {}
        for field, kind in DEVICE_FIELDS.items():
            if field not in table:
                raise InputStageError(f"{path}: [device.{name}] has no field {field}")
            value = table[field]
            if kind is str:
                if not isinstance(value, str):
                    raise InputStageError(f"{path}: [device.{name}] {field} must be a string")
            elif not _number(value, kind) or value <= 0:
                raise InputStageError(f"{path}: [device.{name}] {field} must be a positive number, not {value!r}")
            fields[field] = value
        device = Device(name=name, **fields)
        if device.model != model:
            raise InputStageError(f"{path}: [device.{name}] must be {model}, not {device.model}")
        if model == PFET and device.l < PFET_MIN_L_UM:
            raise InputStageError(f"{path}: [device.{name}] L = {device.l} um, the {PFET} model needs at least {PFET_MIN_L_UM} um")
        if count is None:
            count = sum(values[f"{name.split('_')[0]}_units"])
        if device.count != count:
            raise InputStageError(f"{path}: [device.{name}] count is {device.count}, the input stage draws {count}")
        devices[name] = device
    return Sizes(devices=devices, **values)


# Netlist

def _amps(microamps):
    return f"{microamps * 1e-6:.10e}"


def _mos(instance, drain, gate, source, body, device):
    return (f"X{instance} {drain} {gate} {source} {body} sky130_fd_pr__{device.model} "
            f"w={device.w:.10g} l={device.l:.10g} nf={device.nf}")


def _source(instance, drain, device):
    """A current source mirrored 1:1 from a diode of its own size. The diode's
    ideal reference needs COMPLIANCE_V across it for its full current."""
    bias = f"{instance}_bias"
    current = _amps(device.id_ua)
    if device.model == NFET:
        rail = "0"
        reference = f"B{instance}_reference vdd {bias} I = {current} * min(1, max(0, v(vdd, {bias})) / {COMPLIANCE_V})"
    else:
        rail = "vdd"
        reference = f"B{instance}_reference {bias} 0 I = {current} * min(1, max(0, v({bias})) / {COMPLIANCE_V})"
    return [
        _mos(instance, drain, bias, rail, rail, device),
        _mos(f"{instance}_diode", bias, bias, rail, rail, device),
        reference,
    ]


def _cascoded_source(instance, drain, device, cascode, vds):
    """A cascoded current source: `device` under `cascode`, mirrored from a
    wide-swing reference branch of the same two devices, whose lower device takes
    its gate from the top of the branch. Both lower devices sit at `vds`."""
    top, middle, gate = f"{instance}_top", f"{instance}_mid", f"{instance}_cas"
    current = _amps(device.id_ua)
    if device.model == NFET:
        rail = "0"
        reference = f"B{instance}_reference vdd {top} I = {current} * min(1, max(0, v(vdd, {top})) / {COMPLIANCE_V})"
    else:
        rail = "vdd"
        reference = f"B{instance}_reference {top} 0 I = {current} * min(1, max(0, v({top})) / {COMPLIANCE_V})"
    return [
        _mos(instance, f"{instance}_drain", top, rail, rail, device),
        _mos(f"{instance}_cascode", drain, gate, f"{instance}_drain", rail, cascode),
        _mos(f"{instance}_reference_lower", middle, top, rail, rail, device),
        _mos(f"{instance}_reference_cascode", top, gate, middle, rail, cascode),
        reference,
        *_cascode_gate(gate, cascode, vds),
    ]


def _cascode_gate(gate, device, vds):
    """Gate of a cascode whose lower device should see `vds`: a diode of the
    cascode's own size standing on an ideal `vds` from its rail, as a cascode bias
    generator would give at every corner."""
    rail = "0" if device.model == NFET else "vdd"
    if device.model == NFET:
        step = f"B{gate}_step {gate}_step 0 V = min({vds}, v(vdd))"
        reference = f"B{gate}_ref vdd {gate} I = {_amps(device.id_ua)} * min(1, max(0, v(vdd, {gate})) / {COMPLIANCE_V})"
    else:
        step = f"B{gate}_step {gate}_step 0 V = max(0, v(vdd) - {vds})"
        reference = f"B{gate}_ref {gate} 0 I = {_amps(device.id_ua)} * min(1, max(0, v({gate})) / {COMPLIANCE_V})"
    return [step, _mos(f"{gate}_bias", gate, gate, f"{gate}_step", rail, device), reference]


def _ccda(sizes, ccda, variant):
    """Current subtractor: the sensed replica current against f I0, the rest
    mirrored M:N through a cascode into the other pair's common source."""
    devices = sizes.devices
    k = str(ccda)
    diode_units, output_units = sizes.units(ccda)
    if variant == "ratio1":
        output_units = diode_units
    if ccda == 1:
        rail, output, cascode_gate = "0", "csn", "ncas"
        lines = ["* CCDA1, NMOS based, adds to the NMOS tail when the PMOS pair is off"]
    else:
        rail, output, cascode_gate = "vdd", "csp", "pcas"
        lines = ["* CCDA2, PMOS based, adds to the PMOS tail when the NMOS pair is off"]
    sense, node, out = f"sense{k}", f"x{k}", f"y{k}"
    vds = sizes.ccda_cascode_vds_v
    reference_cascode = devices[f"ccda{k}_ref_cascode"]
    other_rail = "vdd" if ccda == 1 else "0"
    lines += [
        _mos(f"ccda{k}_sense", sense, sense, rail, rail, devices[f"ccda{k}_sense"]),
        _mos(f"ccda{k}_copy", node, sense, rail, rail, devices[f"ccda{k}_copy"]),
        *_source(f"ccda{k}_ref", f"{node}_ref", devices[f"ccda{k}_ref"]),
        _mos(f"ccda{k}_ref_cascode", node, f"rcas{k}", f"{node}_ref", other_rail, reference_cascode),
        *_cascode_gate(f"rcas{k}", reference_cascode, vds),
    ]
    unit = devices[f"ccda{k}_unit"]
    for index in range(diode_units):
        lines.append(_mos(f"ccda{k}_unit_{index + 1}", node, node, rail, rail, unit))
    for index in range(diode_units, diode_units + output_units):
        lines.append(_mos(f"ccda{k}_unit_{index + 1}", out, node, rail, rail, unit))

    # The cascodes' bodies are on their rails, a PMOS n-well on vdd.
    cascode = devices[f"ccda{k}_cascode"]
    lines.append(_mos(f"ccda{k}_cascode", output, cascode_gate, out, rail, cascode))
    lines += _cascode_gate(cascode_gate, cascode, vds)
    return lines


def netlist(sizes, variant):
    """The input stage between vdd, vss (node 0), inp and inn. The pair drains
    sit at ideal folding-node voltages through 0 V sources that measure them."""
    if variant not in VARIANTS:
        raise InputStageError(f"unknown variant {variant!r}; expected one of {VARIANTS}")
    devices = sizes.devices
    lines = [
        "* ideal folding nodes, clipped to the supply",
        f"Bfold_n fold_n 0 V = max(0, v(vdd) - {sizes.fold_top_v})",
        f"Bfold_p fold_p 0 V = min({sizes.fold_bottom_v}, v(vdd))",
        "* NMOS pair",
        "Vn_a fold_n dn_a 0",
        "Vn_b fold_n dn_b 0",
        _mos("mn_in_a", "dn_a", "inp", "csn", "0", devices["mn_in"]),
        _mos("mn_in_b", "dn_b", "inn", "csn", "0", devices["mn_in"]),
        *_cascoded_source("mn_tail", "csn", devices["mn_tail"], devices["mn_tail_cascode"], sizes.tail_vds_v),
        "* PMOS pair, n-well on its common source",
        "Vp_a dp_a fold_p 0",
        "Vp_b dp_b fold_p 0",
        _mos("mp_in_a", "dp_a", "inp", "csp", "csp", devices["mp_in"]),
        _mos("mp_in_b", "dp_b", "inn", "csp", "csp", devices["mp_in"]),
        *_source("mp_tail", "csp", devices["mp_tail"]),
    ]
    if variant == "plain":
        return lines

    lines += [
        "* NMOS replica, drains joined into CCDA2's sense diode",
        "Vrep_n sense2 rep_n 0",
        _mos("mn_rep_a", "rep_n", "inp", "csn_rep", "0", devices["mn_rep"]),
        _mos("mn_rep_b", "rep_n", "inn", "csn_rep", "0", devices["mn_rep"]),
        *_cascoded_source("mn_rep_tail", "csn_rep", devices["mn_rep_tail"], devices["mn_rep_tail_cascode"], sizes.tail_vds_v),
        "* PMOS replica, drains joined into CCDA1's sense diode",
        "Vrep_p rep_p sense1 0",
        _mos("mp_rep_a", "rep_p", "inp", "csp_rep", "csp_rep", devices["mp_rep"]),
        _mos("mp_rep_b", "rep_p", "inn", "csp_rep", "csp_rep", devices["mp_rep"]),
        *_source("mp_rep_tail", "csp_rep", devices["mp_rep_tail"]),
        *_ccda(sizes, 1, variant),
        *_ccda(sizes, 2, variant),
    ]
    return lines


# Decks

def _deck(title, sizes, variant, process, temp_c, stimulus, control):
    library = spice.model_library(process)
    return "\n".join([
        f"* input stage study, {title}, {variant}, {process} {temp_c:g} C",
        f".lib {library} {process}",
        f".temp {temp_c:.10g}",
        *stimulus,
        *netlist(sizes, variant),
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def _tail_vectors():
    return [
        "let tail_n = (vn_a#branch + vn_b#branch) * 1e6",
        "let tail_p = (vp_a#branch + vp_b#branch) * 1e6",
    ]


def _echo_series(series):
    """Prints `name_K = value` for each point K of each (name, vector) pair."""
    lines = [f"let points = length({series[0][1]})", 'echo "points = $&points"', "let k = 0", "while k < points"]
    for name, vector in series:
        lines += [f"  let value = {vector}[k]", f'  echo "{name}_$&k = $&value"']
    return lines + ["  let k = k + 1", "end"]


def sweep_deck(sizes, process, temp_c, vdd_v, variant):
    """DC sweep of the input common mode in VCM_STEPS steps, then an AC run at
    1 kHz at each point for the differential transconductance."""
    stimulus = [
        f"VDD vdd 0 {vdd_v:.10g}",
        "Vindex index 0 0",
        f"Bcm cm 0 V = {vdd_v:.10g} * v(index) / {VCM_STEPS}",
        "Vinp inp cm dc 0 ac 0.5",
        "Vinn inn cm dc 0 ac 0.5 180",
    ]
    series = [("vcm_v", "v(cm)"), ("tail_n_ua", "tail_n"), ("tail_p_ua", "tail_p")]
    control = [f"dc Vindex 0 {VCM_STEPS} 1", *_tail_vectors()]
    if variant != "plain":
        control += ["let replica_n = vrep_n#branch * 1e6", "let replica_p = vrep_p#branch * 1e6"]
        series += [("replica_n_ua", "replica_n"), ("replica_p_ua", "replica_p")]
    control += _echo_series(series)

    # A control variable, not a vector, counts the AC runs, because each run
    # makes a new current plot where vectors of the last one are not found.
    control += [
        f"foreach point {' '.join(str(point) for point in range(VCM_STEPS + 1))}",
        "  alter Vindex dc = $point",
        "  ac lin 1 1k 1k",
        "  let gm = (mag(vn_a#branch - vn_b#branch) + mag(vp_a#branch - vp_b#branch)) * 1e6",
        '  echo "gm_us_$point = $&gm"',
        "end",
    ]
    return _deck("common-mode sweep", sizes, variant, process, temp_c, stimulus, control)


def ramp_points(vdd_v):
    """Steps of RAMP_STEP_V from RAMP_START_V, the last one clipped to vdd_v."""
    if vdd_v < RAMP_START_V:
        raise InputStageError(f"the ramp starts at {RAMP_START_V} V, above the supply {vdd_v} V")
    return math.ceil((vdd_v - RAMP_START_V) / RAMP_STEP_V - 1e-6) + 1


def ramp_dc_deck(sizes, process, temp_c, vdd_v):
    stimulus = [
        "Vindex index 0 0",
        f"Bvdd vdd 0 V = min({vdd_v:.10g}, {RAMP_START_V} + {RAMP_STEP_V} * v(index))",
        "Bcm cm 0 V = v(vdd) / 2",
        "Vinp inp cm 0",
        "Vinn inn cm 0",
    ]
    control = [
        f"dc Vindex 0 {ramp_points(vdd_v) - 1} 1",
        *_tail_vectors(),
        *_echo_series([("vdd_v", "v(vdd)"), ("tail_n_ua", "tail_n"), ("tail_p_ua", "tail_p")]),
    ]
    return _deck("quasi-static supply ramp", sizes, "flat", process, temp_c, stimulus, control)


def transient_times(ramp_us):
    """Print step, stop time and the point count after ngspice's linearize."""
    if not ramp_us > 0:
        raise InputStageError(f"the ramp time must be positive, not {ramp_us}")
    step_us = ramp_us / STEPS_PER_RAMP
    stop_us = ramp_us + max(ramp_us / 2, HOLD_MIN_US)
    return step_us, stop_us, int(stop_us / step_us + 1.5)


def ramp_transient_deck(sizes, process, temp_c, vdd_v, ramp_us):
    step_us, stop_us, _ = transient_times(ramp_us)
    stimulus = [
        f"VDD vdd 0 DC {vdd_v:.10g} PWL(0 0 {ramp_us:.10g}u {vdd_v:.10g} {stop_us:.10g}u {vdd_v:.10g})",
        "Bcm cm 0 V = v(vdd) / 2",
        "Vinp inp cm 0",
        "Vinn inn cm 0",
    ]
    control = [
        f"tran {step_us:.10g}u {stop_us:.10g}u 0 {step_us:.10g}u uic",
        "linearize v(vdd) vn_a#branch vn_b#branch vp_a#branch vp_b#branch",
        *_tail_vectors(),
        "let time_us = time * 1e6",
        *_echo_series([("time_us", "time_us"), ("vdd_v", "v(vdd)"), ("tail_n_ua", "tail_n"), ("tail_p_ua", "tail_p")]),
        "op",
        *_tail_vectors(),
        'echo "op_tail_n_ua = $&tail_n"',
        'echo "op_tail_p_ua = $&tail_p"',
    ]
    return _deck(f"supply ramp in {ramp_us:g} us", sizes, "flat", process, temp_c, stimulus, control)


# Output

def read_series(text, names, count):
    """Arrays of `name_K = value` lines for K below count, after a `points`
    line that must say count. A missing, garbled, repeated or non-finite line raises."""
    try:
        points = spice.read_figures(text, ["points"])["points"]
        if points != count:
            raise InputStageError(f"ngspice printed {points:g} points, expected {count}")
        keys = [f"{name}_{index}" for name in names for index in range(count)]
        figures = spice.read_figures(text, keys)
    except spice.SpiceError as error:
        raise InputStageError(str(error)) from error
    return {name: np.array([figures[f"{name}_{index}"] for index in range(count)]) for name in names}


def read_gm(text):
    try:
        figures = spice.read_figures(text, [f"gm_us_{index}" for index in range(VCM_STEPS + 1)])
    except spice.SpiceError as error:
        raise InputStageError(str(error)) from error
    return np.array([figures[f"gm_us_{index}"] for index in range(VCM_STEPS + 1)])


def parse_sweep(text, process, temp_c, vdd_v, variant):
    names = ["vcm_v", "tail_n_ua", "tail_p_ua"]
    if variant != "plain":
        names += ["replica_n_ua", "replica_p_ua"]
    series = read_series(text, names, VCM_STEPS + 1)
    expected = vdd_v * np.arange(VCM_STEPS + 1) / VCM_STEPS
    if not np.allclose(series["vcm_v"], expected, rtol=0, atol=1e-5 * vdd_v):
        raise InputStageError("the printed common-mode points are not 0 V to VDD in steps of VDD/36")
    gm = read_gm(text)
    if gm[MID] <= 0:
        raise InputStageError(f"Gm at VDD/2 is {gm[MID]:g} uS, not positive")
    none = np.zeros(VCM_STEPS + 1)
    return Sweep(process=process, temp_c=temp_c, vdd_v=vdd_v, variant=variant, vcm_v=series["vcm_v"],
                 gm_us=gm, tail_n_ua=series["tail_n_ua"], tail_p_ua=series["tail_p_ua"],
                 replica_n_ua=series.get("replica_n_ua", none), replica_p_ua=series.get("replica_p_ua", none))


def parse_ramp_transient(text, process, temp_c, ramp_us):
    _, _, count = transient_times(ramp_us)
    series = read_series(text, ["time_us", "vdd_v", "tail_n_ua", "tail_p_ua"], count)
    try:
        op = spice.read_figures(text, ["op_tail_n_ua", "op_tail_p_ua"])
    except spice.SpiceError as error:
        raise InputStageError(str(error)) from error
    return RampRun(process=process, temp_c=temp_c, ramp_us=ramp_us, **series,
                   end_tail_n_ua=float(series["tail_n_ua"][-1]), end_tail_p_ua=float(series["tail_p_ua"][-1]),
                   op_tail_n_ua=op["op_tail_n_ua"], op_tail_p_ua=op["op_tail_p_ua"])


# Runs

def sweep(sizes, process, temp_c, vdd_v, variant, folder):
    """Gm, tails and replica currents against input common mode, one ngspice run."""
    text = spice.run(sweep_deck(sizes, process, temp_c, vdd_v, variant), folder)
    return parse_sweep(text, process, temp_c, vdd_v, variant)


def ramp_dc(sizes, process, temp_c, vdd_v, folder):
    """Both tails against a quasi-static supply from RAMP_START_V to vdd_v."""
    text = spice.run(ramp_dc_deck(sizes, process, temp_c, vdd_v), folder)
    series = read_series(text, ["vdd_v", "tail_n_ua", "tail_p_ua"], ramp_points(vdd_v))
    if abs(series["vdd_v"][-1] - vdd_v) > 1e-5:
        raise InputStageError(f"the ramp ends at {series['vdd_v'][-1]:g} V, not {vdd_v:g} V")
    return Ramp(process=process, temp_c=temp_c, **series)


def ramp_transient(sizes, process, temp_c, vdd_v, ramp_us, folder):
    """Both tails while VDD rises from 0 V in ramp_us with every node at 0 V,
    and both tails in the operating point at vdd_v."""
    text = spice.run(ramp_transient_deck(sizes, process, temp_c, vdd_v, ramp_us), folder)
    return parse_ramp_transient(text, process, temp_c, ramp_us)


# Figures

def spread_pct(gm_us):
    """Largest |Gm / Gm(VDD/2) - 1| over the sweep, in percent."""
    gm_us = np.asarray(gm_us, dtype=float)
    if gm_us.shape != (VCM_STEPS + 1,) or not np.all(np.isfinite(gm_us)) or gm_us[MID] <= 0:
        raise InputStageError(f"a spread needs {VCM_STEPS + 1} finite Gm values, positive at VDD/2")
    return float(np.max(np.abs(gm_us / gm_us[MID] - 1)) * 100)


def swing(gm_us):
    """Largest over smallest Gm of the sweep."""
    gm_us = np.asarray(gm_us, dtype=float)
    if gm_us.size == 0 or not np.all(np.isfinite(gm_us)) or np.min(gm_us) <= 0:
        raise InputStageError("a Gm swing needs finite, positive Gm values")
    return float(np.max(gm_us) / np.min(gm_us))


def rising_value(run, values, vdd_v):
    """A value where VDD first reaches vdd_v on the ramp, or None where it never does."""
    reached = np.nonzero(run.vdd_v >= vdd_v)[0]
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        return float(values[0])
    low, high = run.vdd_v[index - 1], run.vdd_v[index]
    share = (vdd_v - low) / (high - low)
    return float(values[index - 1] + share * (values[index] - values[index - 1]))


# Tail ceilings on a supply ramp

# tail, RampRun field, the CCDA that adds to it
TAILS = (("NMOS", "tail_n_ua", 1), ("PMOS", "tail_p_ua", 2))


def tail_ceiling_ua(sizes, ccda):
    """(1 + K) I0 with the sizing file's K1 or K2, the ceiling that the sizing's
    check_tails holds each tail to."""
    k = sizes.k1 if ccda == 1 else sizes.k2
    return (1 + k) * sizes.i0_ua


def ramp_peaks(run, sizes):
    """Each tail's largest current over the whole run, the ramp and the hold after
    it. A missing, empty, short or non-finite series raises."""
    def series(name):
        values = getattr(run, name, None)
        if values is None:
            raise InputStageError(f"the ramp run has no {name} series")
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise InputStageError(f"the ramp run's {name} series is empty or not finite")
        return values

    time_us, vdd_v = series("time_us"), series("vdd_v")
    peaks = []
    for tail, name, ccda in TAILS:
        values = series(name)
        if not values.size == time_us.size == vdd_v.size:
            raise InputStageError(f"the ramp run's {name} has {values.size} points, its time {time_us.size} and VDD {vdd_v.size}")
        index = int(np.argmax(values))
        peaks.append(Peak(tail, float(values[index]), float(time_us[index]), float(vdd_v[index]), tail_ceiling_ua(sizes, ccda)))
    return peaks


def check_peaks(peaks, corner, ramp_us):
    """A tail above its ceiling raises, naming the tail, the corner and the ramp."""
    over = [f"{peak.tail} tail at {corner} on the {_ramp_name(ramp_us)} ramp reaches {peak.peak_ua:.2f} uA "
            f"at {peak.time_us:.4g} us, above (1 + K) I0 = {peak.ceiling_ua:.2f} uA" for peak in peaks
            if peak.peak_ua > peak.ceiling_ua]
    if over:
        raise InputStageError("; ".join(over))


# Command line

def _plot_gm(sweeps, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for variant, style in (("plain", "-"), ("flat", "-"), ("ratio1", "--")):
            result = sweeps[corner, variant]
            axis.plot(result.vcm_v, result.gm_ratio(), style, label=variant)
        process, temp_c, vdd_v = CORNERS[corner]
        axis.set_title(f"{corner}: {process}, {temp_c:g} °C, {vdd_v:g} V", fontsize=9)
        axis.set_xlabel("input common mode (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Gm / Gm(VDD/2)")
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.01, f"made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _plot_ramps(ramps, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for ramp_us, style in zip(RAMP_TIMES_US, ("-", "--")):
            run = ramps[corner, ramp_us]
            axis.plot(run.vdd_v, run.tail_n_ua, style, color="C0", label=f"NMOS tail, {_ramp_name(ramp_us)}")
            axis.plot(run.vdd_v, run.tail_p_ua, style, color="C3", label=f"PMOS tail, {_ramp_name(ramp_us)}")
        process, temp_c, vdd_v = CORNERS[corner]
        axis.set_title(f"{corner}: {process}, {temp_c:g} °C, {vdd_v:g} V", fontsize=9)
        axis.set_xlabel("VDD (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("tail current (uA)")
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, f"made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _ramp_name(ramp_us):
    return f"{ramp_us / 1000:g} ms" if ramp_us >= 1000 else f"{ramp_us:g} us"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _timed(function, *arguments):
    start = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - start


def corner_sizes(sizes, path):
    """The sizes with each CI corner's folding-node voltages, from the sizing's
    [predicted.CORNER] tables where they give them."""
    predicted = tomllib.loads(Path(path).read_text()).get("predicted", {})
    found = {}
    for name in CORNERS:
        table = predicted.get(name, {})
        if "fold_top_v" in table and "fold_bottom_v" in table:
            found[name] = replace(sizes, fold_top_v=table["fold_top_v"], fold_bottom_v=table["fold_bottom_v"])
        else:
            found[name] = sizes
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tilemint.input_stage", description=__doc__)
    parser.add_argument("sizing", help="sizing file, design/opamp/sizing.toml")
    parser.add_argument("--out", default="doc/sizing", help="folder for gm_vcm.png and ramp.png")
    parser.add_argument("--build", default="build/input_stage", help="folder for the run folders")
    options = parser.parse_args(argv)
    command = "python -m tilemint.input_stage " + " ".join(argv if argv is not None else sys.argv[1:])

    sizes = load_sizes(options.sizing)
    per_corner = corner_sizes(sizes, options.sizing)
    out, build = Path(options.out), Path(options.build)
    out.mkdir(parents=True, exist_ok=True)
    print(f"I0 {sizes.i0_ua:g} uA, f {sizes.replica_fraction:g}, "
          f"drawn K1 {sizes.drawn_gain(1):.3g} (file {sizes.k1:g}), drawn K2 {sizes.drawn_gain(2):.3g} (file {sizes.k2:g})")

    # Gm against common mode
    jobs = [(corner, variant) for corner in CORNERS for variant in VARIANTS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(_timed, sweep, per_corner[job[0]], *CORNERS[job[0]], job[1], build / f"{job[0]}_{job[1]}")
                   for job in jobs}
        done = {job: future.result() for job, future in futures.items()}
    sweeps = {job: result for job, (result, _) in done.items()}
    print(f"\n{len(jobs)} sweeps in {time.monotonic() - start:.1f} s, "
          f"{min(seconds for _, seconds in done.values()):.1f} to {max(seconds for _, seconds in done.values()):.1f} s a run")
    _plot_gm(sweeps, out / "gm_vcm.png", command)

    rows = []
    for corner, variant in jobs:
        result = sweeps[corner, variant]
        rows.append([corner, variant, f"{result.gm_us[MID]:.1f}", f"{spread_pct(result.gm_us):.1f}",
                     f"{swing(result.gm_us):.2f}" if variant == "plain" else "",
                     f"{result.tail_n_ua[MID]:.2f}", f"{result.tail_p_ua[MID]:.2f}",
                     f"{result.tail_n_ua[-1]:.2f}", f"{result.tail_p_ua[0]:.2f}"])
    print("\nGm against input common mode, 0 V to VDD in steps of VDD/36\n")
    print(_table(["corner", "variant", "Gm(VDD/2) uS", "spread %", "max/min",
                  "NMOS tail at VDD/2 uA", "PMOS tail at VDD/2 uA", "NMOS tail at VDD uA", "PMOS tail at 0 V uA"], rows))

    # Supply ramps
    jobs = [(corner, ramp_us) for corner in CORNERS for ramp_us in RAMP_TIMES_US]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(_timed, ramp_transient, per_corner[job[0]], *CORNERS[job[0]], job[1],
                                    build / f"ramp_{job[0]}_{job[1]:g}us") for job in jobs}
        done = {job: future.result() for job, future in futures.items()}
    ramps = {job: result for job, (result, _) in done.items()}
    print(f"\n{len(jobs)} ramps in {time.monotonic() - start:.1f} s, "
          + ", ".join(f"{corner} {_ramp_name(ramp_us)} {seconds:.1f} s" for (corner, ramp_us), (_, seconds) in done.items()))
    _plot_ramps(ramps, out / "ramp.png", command)

    rows = []
    for corner, ramp_us in jobs:
        run = ramps[corner, ramp_us]
        for tail, values, end, op in (("NMOS", run.tail_n_ua, run.end_tail_n_ua, run.op_tail_n_ua),
                                      ("PMOS", run.tail_p_ua, run.end_tail_p_ua, run.op_tail_p_ua)):
            at = [rising_value(run, values, vdd_v) for vdd_v in RAMP_REPORT_V]
            rows.append([corner, _ramp_name(ramp_us), tail, *("" if value is None else f"{value:.2f}" for value in at),
                         f"{end:.2f}", f"{op:.2f}", f"{100 * end / op:.1f}" if op else "no op current"])
    print("\nTail currents on a supply ramp from 0 V, inputs at VDD/2 (uA)\n")
    print(_table(["corner", "ramp", "tail", *(f"at {vdd_v:g} V" for vdd_v in RAMP_REPORT_V), "end", "op", "end/op %"], rows))

    rows, over = [], []
    for corner, ramp_us in jobs:
        peaks = ramp_peaks(ramps[corner, ramp_us], sizes)
        rows += [[corner, _ramp_name(ramp_us), peak.tail, f"{peak.peak_ua:.2f}", f"{peak.time_us:.4g}", f"{peak.vdd_v:.3f}",
                  f"{peak.ceiling_ua:.2f}", f"{100 * peak.peak_ua / peak.ceiling_ua:.1f}"] for peak in peaks]
        try:
            check_peaks(peaks, corner, ramp_us)
        except InputStageError as error:
            over.append(str(error))
    print("\nLargest tail current over each ramp run, ramp and hold, against (1 + K) I0\n")
    print(_table(["corner", "ramp", "tail", "peak uA", "at us", "VDD there V", "(1 + K) I0 uA", "peak/ceiling %"], rows))
    print(f"\nwrote {out / 'gm_vcm.png'} and {out / 'ramp.png'}")
    if over:
        print("input stage: " + "\n".join(over), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
