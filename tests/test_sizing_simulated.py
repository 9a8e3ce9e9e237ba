"""The sizing's figures at tt against hand calculations from the study, and its noise,
Gm, class-AB stack and output headroom against a second simulation."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilemint import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
TARGETS = ROOT / "design" / "opamp" / "targets.toml"
PENDING = ROOT / "signoff" / "pending"

NOISE_TOLERANCE = 0.12
GM_TOLERANCE = 0.05
STACK_TOLERANCE_V = 0.020
HEADROOM_TOLERANCE_MV = 20.0
# Without the folding sources and the trim DAC the input noise must fall below this
# share of the whole, so that a deck which drops their terms cannot pass.
PAIR_ONLY_MAX_SHARE = 0.9
DAC_GROUP = 32
HELD_GAIN = 1000
HELD_TOLERANCE_MV = 2.0
# The hand figures read the same study as the sizing, so they agree to rounding. The
# offset's tolerance must stay below the change that one device dropped, or one pair's
# factor of 2 lost, would make, and the offset test checks that it does.
OFFSET_TOLERANCE = 0.005
HAND_TOLERANCE = 0.002
POLE_TOLERANCE = 0.05
CC_STEP_PF = 0.1
OFFSET_DEVICES = ("mn_in", "mp_in", "mp_fold", "mn_fold")
UNMET_PREFIX = "tilemint:unmet:sizing_"

CORNERS = {corner.name: corner for corner in sizing.CI_CORNERS + sizing.CROSSINGS}
NFET = "nfet_01v8_lvt"


# Deck parts

def mos(instance, drain, gate, source, body, device):
    return (f"X{instance} {drain} {gate} {source} {body} sky130_fd_pr__{device['model']} "
            f"w={device['w']:.10g} l={device['l']:.10g} nf={device['nf']}")


def op_value(instance, device, name):
    return f"@m.x{instance}.msky130_fd_pr__{device['model']}[{name}]"


def rail_of(device):
    return "0" if device["model"] == NFET else "vdd"


def reference(instance, node, device, current_ua):
    """An ideal current into an NMOS diode or out of a PMOS one."""
    if rail_of(device) == "0":
        return f"I{instance} vdd {node} {current_ua:.10g}u"
    return f"I{instance} {node} 0 {current_ua:.10g}u"


def mirror(instance, drains, device, current_ua, units=1):
    """Outputs of one diode of `units` devices like each output, fed `current_ua` by
    an ideal reference. `drains` maps each output's instance name to its drain node."""
    rail, gate = rail_of(device), f"{instance}_gate"
    lines = [mos(f"{instance}_diode_{unit}", gate, gate, rail, rail, device) for unit in range(units)]
    lines.append(reference(f"{instance}_reference", gate, device, current_ua))
    return lines + [mos(name, drain, gate, rail, rail, device) for name, drain in drains.items()]


def held(instance, drain_v, device, current_ua, guess_v):
    """A device from its rail at `current_ua` with its drain at `drain_v`. An ideal
    source forces the current, and a gain of HELD_GAIN from the drain's error moves
    the gate until the drain sits within a millivolt or so of `drain_v`."""
    rail, drain, gate = rail_of(device), f"{instance}_d", f"{instance}_g"
    return [
        mos(instance, drain, gate, rail, rail, device),
        reference(instance, drain, device, current_ua),
        f"V{instance}_target {instance}_t 0 {drain_v:.10g}",
        f"V{instance}_guess {instance}_x 0 {guess_v:.10g}",
        f"E{instance} {gate} {instance}_x {drain} {instance}_t {HELD_GAIN}",
    ]


def deck(title, corner, body, control):
    return "\n".join([
        f"* {title}, {corner.process} {corner.temp_c} C {corner.vdd_v} V",
        f".lib {spice.model_library(corner.process)} {corner.process}",
        f".temp {corner.temp_c}",
        f"Vdd vdd 0 {corner.vdd_v}",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


# Noise and Gm of the signal path

NOISE_FIGURES = ["gm_us", "noise_all_nv", "noise_pairs_nv"]


def noise_deck(sized, corner):
    """Both input pairs on ideal tails, their gates at VDD/2 moved by half the
    differential input each. The pair drains, the folding drains and the DAC drains
    sit on the ideal folding-node voltages through 0 V sources, and F sources add
    those currents with the sign each takes in the differential output: NMOS pair A
    minus B, PMOS pair B minus A, each folding or DAC device plus on side A and minus
    on side B. Node `total` carries the sum in A as volts, `pairs` the input pairs alone.

    One diode feeds both folding devices of a kind, and one of 32 units both DAC
    groups (the array at code 32 on side A, the fixed source on side B). A diode's
    noise moves both sides alike and cancels in the difference, which leaves each
    output device's own noise, as the sizing counts it."""
    design, device = sized["design"], sized["device"]
    vdd = corner.vdd_v
    dac = device["dac_unit"]
    dac_drains = {f"dac_{side}_{unit}": f"dac_{side}_d" for side in "ab" for unit in range(DAC_GROUP)}
    body = [
        f"Vcm cm 0 {vdd / 2:.10g}",
        "Vdiff diff 0 dc 0 ac 1",
        "Einp inp cm diff 0 0.5",
        "Einn inn cm diff 0 -0.5",
        f"Vtop top 0 {vdd - design['fold_top_v']:.10g}",
        f"Vbottom bottom 0 {design['fold_bottom_v']:.10g}",
        "* NMOS pair, body at vss",
        mos("mn_in_a", "mn_in_a_d", "inp", "csn", "0", device["mn_in"]),
        mos("mn_in_b", "mn_in_b_d", "inn", "csn", "0", device["mn_in"]),
        f"Imn_tail csn 0 {2 * device['mn_in']['id_ua']:.10g}u",
        "* PMOS pair, n-well on its common source",
        mos("mp_in_a", "mp_in_a_d", "inp", "csp", "csp", device["mp_in"]),
        mos("mp_in_b", "mp_in_b_d", "inn", "csp", "csp", device["mp_in"]),
        f"Imp_tail vdd csp {2 * device['mp_in']['id_ua']:.10g}u",
        "* folding sources and the trim DAC",
        *mirror("mp_fold", {"mp_fold_a": "mp_fold_a_d", "mp_fold_b": "mp_fold_b_d"}, device["mp_fold"], device["mp_fold"]["id_ua"]),
        *mirror("mn_fold", {"mn_fold_a": "mn_fold_a_d", "mn_fold_b": "mn_fold_b_d"}, device["mn_fold"], device["mn_fold"]["id_ua"]),
        *mirror("dac", dac_drains, dac, DAC_GROUP * dac["id_ua"], units=DAC_GROUP),
        "* differential output current",
    ]

    # Each sense source is positive for current into an NMOS drain or out of a PMOS one.
    senses = [
        ("mn_in_a", "top", "mn_in_a_d", 1, True), ("mn_in_b", "top", "mn_in_b_d", -1, True),
        ("mp_in_a", "mp_in_a_d", "bottom", -1, True), ("mp_in_b", "mp_in_b_d", "bottom", 1, True),
        ("mp_fold_a", "mp_fold_a_d", "top", 1, False), ("mp_fold_b", "mp_fold_b_d", "top", -1, False),
        ("mn_fold_a", "bottom", "mn_fold_a_d", 1, False), ("mn_fold_b", "bottom", "mn_fold_b_d", -1, False),
        ("dac_a", "dac_a_d", "top", 1, False), ("dac_b", "dac_b_d", "top", -1, False),
    ]
    for name, plus, minus, sign, in_pair in senses:
        body += [f"Vsense_{name} {plus} {minus} 0", f"Fall_{name} 0 sum_all Vsense_{name} {sign}"]
        if in_pair:
            body.append(f"Fpairs_{name} 0 sum_pairs Vsense_{name} {sign}")
    body += ["Vsum_all sum_all 0 0", "Hall total 0 Vsum_all 1", "Vsum_pairs sum_pairs 0 0", "Hpairs pairs 0 Vsum_pairs 1"]

    control = ["ac lin 1 1k 1k", *echo("gm_us", "mag(v(total)) * 1e6"), "destroy all"]
    for output, node in (("all", "total"), ("pairs", "pairs")):
        control += [f"noise v({node}) Vdiff lin 2 10k 20k",
                    *echo(f"noise_{output}_nv", "noise1.inoise_spectrum[0] * 1e9"), "destroy all"]
    return deck("noise and Gm of the signal path", corner, body, control)


# Class-AB stacks and output headroom

HELD = ("mp_out", "mn_out", "mp_fold", "mp_fold_cascode", "mn_fold", "mn_fold_cascode")
OUTPUTS = ("mp_out", "mn_out")
BIAS_FIGURES = ["stack_p_v", "stack_n_v", "stack_source_p_ua", "stack_source_n_ua", "headroom_p_mv", "headroom_n_mv",
                *(f"held_{name}_mv" for name in HELD),
                *(f"{name}_gm_us" for name in OUTPUTS), *(f"{name}_cgg_ff" for name in OUTPUTS)]


def output_current_ua(sized, corner_name):
    """The output stage's quiescent current at a corner as the sizing predicts it from
    its class-AB loop."""
    return sized["predicted"][corner_name]["output_quiescent_ua"]


def bias_deck(sized, corner):
    """PMOS stack: mp_stack_out as a diode from vdd, mp_stack_ab as a diode under it
    with its n-well on its source, and mn_stack_source mirroring the class-AB bias
    under both. The NMOS stack is its mirror image, mn_stack_ab's body at vss.

    Headroom: the output devices at the sizing's quiescent current with their drains at VDD/2,
    the folding sources and their cascodes at their currents 0.3 V from their rails,
    bodies on the sources as in the study."""
    design, device = sized["design"], sized["device"]
    vdd = corner.vdd_v
    # Every current follows the beta multiplier's, which the sizing gives per corner.
    scale = sized["predicted"][corner.name]["bias_ua"] / sized["bias"]["bias_ua_tt"]
    bias_p = design["classab_bias_p_ua"] * scale
    bias_n = design["classab_bias_n_ua"] * scale
    quiescent = output_current_ua(sized, corner.name)
    body = [
        "* PMOS class-AB stack",
        mos("mp_stack_out", "p1", "p1", "vdd", "vdd", device["mp_stack_out"]),
        mos("mp_stack_ab", "p2", "p2", "p1", "p1", device["mp_stack_ab"]),
        *mirror("mn_stack_source", {"mn_stack_source": "p2"}, device["mn_stack_source"], bias_p),
        "* NMOS class-AB stack",
        mos("mn_stack_out", "n1", "n1", "0", "0", device["mn_stack_out"]),
        mos("mn_stack_ab", "n2", "n2", "n1", "0", device["mn_stack_ab"]),
        *mirror("mp_stack_source", {"mp_stack_source": "n2"}, device["mp_stack_source"], bias_n),
        "* output devices and folding devices, each on its own held drain",
        *held("mp_out", vdd / 2, device["mp_out"], quiescent, vdd - 0.7),
        *held("mn_out", vdd / 2, device["mn_out"], quiescent, 0.6),
        *held("mp_fold", vdd - 0.3, device["mp_fold"], device["mp_fold"]["id_ua"] * scale, vdd - 0.7),
        *held("mp_fold_cascode", vdd - 0.3, device["mp_fold_cascode"], device["mp_fold_cascode"]["id_ua"] * scale, vdd - 0.5),
        *held("mn_fold", 0.3, device["mn_fold"], device["mn_fold"]["id_ua"] * scale, 0.7),
        *held("mn_fold_cascode", 0.3, device["mn_fold_cascode"], device["mn_fold_cascode"]["id_ua"] * scale, 0.5),
    ]

    def vdsat(name):
        return f"abs({op_value(name, device[name], 'vdsat')})"

    control = [
        "op",
        *echo("stack_p_v", f"v(vdd) - v(p2) + {vdsat('mn_stack_source')}"),
        *echo("stack_n_v", f"v(n2) + {vdsat('mp_stack_source')}"),
        *echo("stack_source_p_ua", f"abs({op_value('mn_stack_source', device['mn_stack_source'], 'id')}) * 1e6"),
        *echo("stack_source_n_ua", f"abs({op_value('mp_stack_source', device['mp_stack_source'], 'id')}) * 1e6"),
        *echo("headroom_p_mv", f"(v(vdd) - v(mp_out_g) - {vdsat('mp_fold')} - {vdsat('mp_fold_cascode')}) * 1e3"),
        *echo("headroom_n_mv", f"(v(mn_out_g) - {vdsat('mn_fold')} - {vdsat('mn_fold_cascode')}) * 1e3"),
    ]
    for name in HELD:
        control += echo(f"held_{name}_mv", f"(v({name}_d) - v({name}_t)) * 1e3")
    for name in OUTPUTS:
        control += echo(f"{name}_gm_us", f"abs({op_value(name, device[name], 'gm')}) * 1e6")
        control += echo(f"{name}_cgg_ff", f"abs({op_value(name, device[name], 'cgg')}) * 1e15")
    return deck("class-AB stacks and output headroom", corner, body, control)


# Refused budgets against signoff/pending

def unmet_problems(sizing_text, pending_text):
    """Every budget under [refused] needs a pending row `tilemint:unmet:sizing_BUDGET`,
    and every such row must name a budget that is still refused. Returns the problems,
    none when both hold. Text that is not TOML raises tomllib.TOMLDecodeError."""
    refused = tomllib.loads(sizing_text).get("refused", {})
    if not isinstance(refused, dict):
        raise ValueError(f"[refused] must be a table, not {refused!r}")
    rows = set()
    for line in pending_text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(UNMET_PREFIX):
            rows.add(fields[0][len(UNMET_PREFIX):])
    problems = [f"refused budget {budget} has no pending row {UNMET_PREFIX}{budget}" for budget in sorted(set(refused) - rows)]
    problems += [f"pending row {UNMET_PREFIX}{budget} names a budget the sizing no longer refuses" for budget in sorted(rows - set(refused))]
    return problems


# Runs

@pytest.fixture(scope="module")
def sized():
    return tomllib.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def targets():
    return tomllib.loads(TARGETS.read_text())


@pytest.fixture(scope="module")
def runs(sized, tmp_path_factory):
    """The noise deck at tt and the bias deck at tt and at both crossings, three at a time."""
    base = tmp_path_factory.mktemp("sizing_simulated")
    jobs = {("noise", "tt"): (noise_deck, NOISE_FIGURES)}
    jobs.update({("bias", name): (bias_deck, BIAS_FIGURES) for name in ("tt", "ss_cold_low", "ff_hot_low")})

    def run(kind, name):
        make, figures = jobs[kind, name]
        return spice.read_figures(spice.run(make(sized, CORNERS[name]), base / f"{kind}_{name}"), figures)

    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(run, *key) for key in jobs}
        return {key: future.result() for key, future in futures.items()}


# Signal path at tt

def test_noise_matches_the_sizing(runs, sized):
    simulated = runs["noise", "tt"]["noise_all_nv"]
    predicted = sized["predicted"]["tt"]["noise_10k_nv"]
    assert abs(simulated / predicted - 1) <= NOISE_TOLERANCE, \
        f"input noise at 10 kHz: simulated {simulated:.2f} nV/rtHz, sizing {predicted:.2f} nV/rtHz"


def test_folding_and_dac_noise_are_in_the_deck(runs):
    figures = runs["noise", "tt"]
    assert figures["noise_pairs_nv"] < PAIR_ONLY_MAX_SHARE * figures["noise_all_nv"], \
        f"pairs alone {figures['noise_pairs_nv']:.2f} nV/rtHz, every device {figures['noise_all_nv']:.2f} nV/rtHz"


def test_gm_matches_the_sizing(runs, sized):
    simulated = runs["noise", "tt"]["gm_us"]
    predicted = sized["predicted"]["tt"]["gm_us"]
    assert abs(simulated / predicted - 1) <= GM_TOLERANCE, f"Gm: simulated {simulated:.1f} uS, sizing {predicted:.1f} uS"


def test_output_pole_matches_the_sizing(runs, sized, targets):
    """gm and gate capacitance of both output devices as the simulator gives them,
    on the specification's load."""
    figures = runs["bias", "tt"]
    gm = sum(figures[f"{name}_gm_us"] for name in OUTPUTS)
    gate_pf = sum(figures[f"{name}_cgg_ff"] for name in OUTPUTS) / 1e3
    simulated = sizing.output_pole_mhz(gm, targets["budget"]["load_pf"], gate_pf)
    predicted = sized["predicted"]["tt"]["output_pole_mhz"]
    assert abs(simulated / predicted - 1) <= POLE_TOLERANCE, \
        f"output pole at tt: simulated {simulated:.2f} MHz ({gm:.0f} uS on {gate_pf:.3f} pF of gates), sizing {predicted:.2f} MHz"


# Hand figures at tt, from the study subset

def hand_point(table, sized, targets, name, vsb_v=0.0, id_ua=None):
    """The study point of a device at tt, at its own current or at `id_ua`, and at the
    VDS its group names (0.3 V by a rail, VDD/2 otherwise)."""
    corner = CORNERS["tt"]
    device = sized["device"][name]
    current = device["id_ua"] if id_ua is None else id_ua
    vds = 0.3 if targets["group"][name]["vds"] == "rail" else corner.vdd_v / 2
    return table.point(device["model"], corner.process, corner.temp_c, device["l"], current * 1e-6 / device["w"], vds, vsb_v)


def nmos_pair_vsb(table, sized, targets):
    """The NMOS pair's source sits a VGS below VDD/2 and its body is vss, settled to
    a microvolt."""
    mid = CORNERS["tt"].vdd_v / 2
    vsb = 0.0
    for _ in range(50):
        settled = mid - hand_point(table, sized, targets, "mn_in", vsb).vgs_v
        if abs(settled - vsb) < 1e-6:
            return settled
        vsb = settled
    raise AssertionError(f"the NMOS pair's VSB did not settle, last {vsb:.4f} V")


def hand_gm(table, sized, targets):
    """gm (uS) of one device of each offset pair at VDD/2."""
    vsb = nmos_pair_vsb(table, sized, targets)
    return {name: hand_point(table, sized, targets, name, vsb if name == "mn_in" else 0.0).gm_id * sized["device"][name]["id_ua"]
            for name in OFFSET_DEVICES}


def hand_sigma_mv(gm, sigma_vt, factors):
    """sigma(Vos): each pair's two devices add `factors[name]` (2) times one device's
    threshold variance, weighted by its gm over the input pairs' Gm."""
    total = gm["mn_in"] + gm["mp_in"]
    return math.sqrt(sum(factors[name] * (gm[name] / total * sigma_vt[name]) ** 2 for name in gm)) * 1e3


def test_gm_at_tt_by_hand(sized, subset, targets):
    gm = hand_gm(subset, sized, targets)
    hand = gm["mn_in"] + gm["mp_in"]
    predicted = sized["predicted"]["tt"]["gm_us"]
    assert abs(predicted / hand - 1) <= HAND_TOLERANCE, f"Gm at tt: by hand {hand:.2f} uS, sizing {predicted:.2f} uS"


def test_offset_sigma_at_tt_by_hand(sized, subset, targets):
    gm = hand_gm(subset, sized, targets)
    a_vt = sizing.mismatch_coefficients()
    device = sized["device"]
    sigma_vt = {name: a_vt[device[name]["model"]] / math.sqrt(device[name]["w"] * device[name]["l"]) for name in gm}
    pairs = {name: 2 for name in gm}
    hand = hand_sigma_mv(gm, sigma_vt, pairs)
    predicted = sized["predicted"]["tt"]["offset_sigma_mv"]
    assert abs(predicted / hand - 1) <= OFFSET_TOLERANCE, f"sigma(Vos) at tt: by hand {hand:.4f} mV, sizing {predicted:.4f} mV"

    # Each pair with its factor of 2 lost, and each device dropped
    wrong = {f"{name} x {factor}": hand_sigma_mv(gm, sigma_vt, {**pairs, name: factor}) for name in gm for factor in (1, 0)}
    blind = {label: value for label, value in wrong.items() if abs(value / hand - 1) <= 2 * OFFSET_TOLERANCE}
    assert not blind, f"the offset tolerance cannot tell these from {hand:.4f} mV: {blind}"


def test_output_pole_at_tt_by_hand(sized, subset, targets):
    current = output_current_ua(sized, "tt")
    gm = gate_f = 0.0
    for name in OUTPUTS:
        point = hand_point(subset, sized, targets, name, id_ua=current)
        gm += point.gm_id * current
        gate_f += point.cgg_f_per_um * sized["device"][name]["w"]
    load_f = targets["budget"]["load_pf"] * 1e-12
    hand = gm * 1e-6 / (2 * math.pi * (load_f + gate_f)) / 1e6
    predicted = sized["predicted"]["tt"]["output_pole_mhz"]
    assert abs(predicted / hand - 1) <= POLE_TOLERANCE, \
        f"output pole at tt: by hand {hand:.2f} MHz ({gm:.0f} uS on {gate_f * 1e12:.3f} pF of gates), sizing {predicted:.2f} MHz"


def test_miller_capacitance_at_tt_by_hand(sized, subset, targets):
    """Cc = Gm / (2 pi GBW) at tt, rounded to 0.1 pF."""
    gm = hand_gm(subset, sized, targets)
    total = gm["mn_in"] + gm["mp_in"]
    target = targets["budget"]["gbw_mhz"]
    hand = total * 1e-6 / (2 * math.pi * target * 1e6) * 1e12
    cc = sized["design"]["cc_pf"]
    assert abs(cc - hand) <= CC_STEP_PF / 2 + hand * HAND_TOLERANCE, f"Cc: by hand {hand:.3f} pF before rounding, sizing {cc} pF"
    assert round(cc / CC_STEP_PF) == pytest.approx(cc / CC_STEP_PF, abs=1e-9), f"Cc {cc} pF is not on the {CC_STEP_PF} pF step"
    gbw = sized["predicted"]["tt"]["gbw_mhz"]
    assert abs(gbw / (total / (2 * math.pi * cc)) - 1) <= HAND_TOLERANCE, f"GBW at tt: sizing {gbw:.3f} MHz on {cc} pF"


def hand_share(table, sized, diode, output, vds_v):
    """The output's current over the diode's, per unit of width, at the diode's VGS:
    the diode's VGS at VDS = VGS by ten fixed-point steps, then the output's density
    at that VGS and its own VDS, both read from the study at tt, 27 C."""
    device = sized["device"]
    density = device[diode]["id_ua"] * 1e-6 / device[diode]["w"]
    vgs = 0.5
    for _ in range(10):
        vgs = table.point(device[diode]["model"], "tt", 27, device[diode]["l"], density, vgs).vgs_v
    found = table.density_for(device[output]["model"], "tt", 27, device[output]["l"], vds_v, vgs_v=vgs)
    return found / density


def test_trim_reach_at_tt_by_hand(sized, subset, targets):
    """The short side of the DAC reaches 2^(bits - 1) - 1 units into Gm, each unit the
    drawn LSB times the line sink's share at ccda_cascode_vds_v and the unit's share at
    fold_top_v."""
    gm = hand_gm(subset, sized, targets)
    design = sized["design"]
    share = (hand_share(subset, sized, "mn_beta_unit", "mn_line", design["ccda_cascode_vds_v"])
             * hand_share(subset, sized, "dac_unit", "dac_unit", design["fold_top_v"]))
    assert 0.85 < share < 1.0
    hand = (2 ** (design["dac_bits"] - 1) - 1) * design["dac_lsb_ua"] * share / (gm["mn_in"] + gm["mp_in"]) * 1e3
    predicted = sized["predicted"]["tt"]["trim_reach_mv"]
    assert abs(predicted / hand - 1) <= HAND_TOLERANCE, f"trim reach at tt: by hand {hand:.3f} mV, sizing {predicted:.3f} mV"


# Class-AB stacks and output headroom

@pytest.mark.parametrize("corner", ["tt", "ss_cold_low"])
def test_class_ab_stack_matches_the_sizing(runs, sized, corner):
    figures = runs["bias", corner]
    bias = f"{sized['design']['classab_bias_p_ua']:g} and {sized['design']['classab_bias_n_ua']:g}"
    simulated = max(figures["stack_p_v"], figures["stack_n_v"])
    predicted = sized["predicted"][corner]["classab_stack_v"]
    assert abs(simulated - predicted) <= STACK_TOLERANCE_V, (
        f"{corner}: stack simulated {simulated:.3f} V (PMOS {figures['stack_p_v']:.3f} V, NMOS {figures['stack_n_v']:.3f} V, "
        f"sources at {figures['stack_source_p_ua']:.2f} and {figures['stack_source_n_ua']:.2f} uA of {bias}), sizing {predicted:.3f} V")


@pytest.mark.parametrize("corner", ["tt", "ff_hot_low"])
def test_output_headroom_matches_the_sizing(runs, sized, corner):
    figures = runs["bias", corner]
    simulated = min(figures["headroom_p_mv"], figures["headroom_n_mv"])
    predicted = sized["predicted"][corner]["output_headroom_mv"]
    assert abs(simulated - predicted) <= HEADROOM_TOLERANCE_MV, (
        f"{corner}: headroom simulated {simulated:.1f} mV (PMOS side {figures['headroom_p_mv']:.1f} mV, "
        f"NMOS side {figures['headroom_n_mv']:.1f} mV), sizing {predicted:.1f} mV")


@pytest.mark.parametrize("corner", ["tt", "ss_cold_low", "ff_hot_low"])
def test_held_drains_sit_on_their_targets(runs, corner):
    errors = {name: runs["bias", corner][f"held_{name}_mv"] for name in HELD}
    assert max(abs(error) for error in errors.values()) <= HELD_TOLERANCE_MV, f"{corner}: drain errors in mV {errors}"


# The sizing file

def test_sizing_file_names_its_generator():
    assert SIZING.read_text().splitlines()[0].startswith("# Generated by tilemint.sizing")


def test_every_refused_budget_stands_in_pending():
    problems = unmet_problems(SIZING.read_text(), PENDING.read_text())
    assert not problems, "\n".join(problems)


PENDING_TEXT = (
    "tilemint:unbuilt:opamp                   the op-amp netlist is not built\n"
    "tilemint:unmet:sizing_tail_current       the NMOS tail passes (1 + K) I0 at ff_cold\n"
)
REFUSED_TEXT = '[design]\ni0_ua = 20.0\n\n[refused]\ntail_current = ["tail current: 35.50 uA passes 35.41 uA at ff_cold"]\n'


def test_unmet_rows_hold():
    assert unmet_problems(REFUSED_TEXT, PENDING_TEXT) == []
    assert unmet_problems("[design]\ni0_ua = 20.0\n", PENDING_TEXT.splitlines()[0]) == []


def test_refused_budget_without_a_row_fails():
    text = REFUSED_TEXT + 'noise = ["noise: 24.10 nV/rtHz at 10 kHz passes 24.0 at ss_hot"]\n'
    assert unmet_problems(text, PENDING_TEXT) == ["refused budget noise has no pending row tilemint:unmet:sizing_noise"]


def test_stale_row_fails():
    problems = unmet_problems("[design]\ni0_ua = 20.0\n", PENDING_TEXT)
    assert problems == ["pending row tilemint:unmet:sizing_tail_current names a budget the sizing no longer refuses"]


@pytest.mark.parametrize("text", [REFUSED_TEXT.replace("[refused]", "[refused"), "[design]\ni0_ua = \n",
                                  "refused = 3\n"], ids=["header", "value", "not_a_table"])
def test_garbled_sizing_fails(text):
    with pytest.raises(ValueError):
        unmet_problems(text, PENDING_TEXT)
