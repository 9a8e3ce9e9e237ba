"""The op-amp's netlist against its sizing: bias, trim DAC and operating point at the crossings."""

import importlib.util
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilemint import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "opamp" / "opamp.spice"
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
CROSSINGS = {"ss_cold_low": ("ss", -40, 1.62), "ff_hot_low": ("ff", 85, 1.62)}


def sizing():
    return tomllib.loads(SIZING.read_text())


def writer():
    spec = importlib.util.spec_from_file_location("write_netlist", ROOT / "design" / "opamp" / "write_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The committed netlist

def test_netlist_is_typed_out_from_the_sizing():
    assert NETLIST.read_text() == writer().netlist(sizing())


def test_netlist_has_no_ideal_element_and_no_multiplier():
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        assert fields[0][0] in "Xx", f"not a subcircuit call: {line}"
        assert not re.search(r"\bm\s*=", line, flags=re.I), f"multiplier on an instance: {line}"


# Decks

def run(deck, folder):
    return spice.run(deck, folder)


def operating_point_deck(process, temp, vdd):
    """The follower at VDD/2 into the specification's load, trim code 32."""
    lines = [f"* op-amp operating point, {process} {temp} C {vdd} V", f".lib {spice.model_library(process)} {process}",
             f".temp {temp}", f".include {NETLIST}", f"Vdd vdd 0 {vdd}", f"Vin inp 0 {vdd / 2}",
             "xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp", "Rload out mid 15k", "Cload out 0 5p", f"Vmid mid 0 {vdd / 2}",
             f".nodeset v(xdut.xbias.nbeta)={sizing()['bias']['nbeta_v']} v(xdut.xbias.pbeta)={sizing()['bias']['pbeta_v'] + vdd - 1.8}",
             ".control", "op"]
    probes = {
        "bias": ("xbias.xmn_beta_diode", "nfet"), "tn_a": ("xinput.xmn_in_a", "nfet"), "tn_b": ("xinput.xmn_in_b", "nfet"),
        "tp_a": ("xinput.xmp_in_a", "pfet"), "tp_b": ("xinput.xmp_in_b", "pfet"),
    }
    # start-up device, and its pull-up chain for the share of the bias quoted in doc/opamp.md
    probes |= {"startup": ("xbias.xmn_startup", "nfet"), "startup_pull": ("xbias.xmp_startup_pull_1", "pfet")}
    for name, (path, kind) in probes.items():
        lines += [f"let {name} = abs(@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt[id]) * 1e6", f'echo "{name} = $&{name}"']
    vdsat = {"vdsat_mn_stack_source": ("xclassab.xmn_stack_source", "nfet"), "vdsat_mp_stack_source": ("xclassab.xmp_stack_source", "pfet"),
             "vdsat_mp_fold": ("xsum.xmp_fold_a", "pfet"), "vdsat_mp_fold_cascode": ("xsum.xmp_fold_cascode_a", "pfet"),
             "vdsat_mn_fold": ("xsum.xmn_fold_a", "nfet"), "vdsat_mn_fold_cascode": ("xsum.xmn_fold_cascode_a", "nfet")}
    for name, (path, kind) in vdsat.items():
        lines += [f"let {name} = abs(@m.xdut.{path}.msky130_fd_pr__{kind}_01v8_lvt[vdsat])", f'echo "{name} = $&{name}"']
    for name, node in (("gate_p", "xdut.gate_p"), ("gate_n", "xdut.gate_n"), ("vbp_ab", "xdut.vbp_ab"), ("vbn_ab", "xdut.vbn_ab")):
        lines += [f"let {name} = v({node})", f'echo "{name} = $&{name}"']
    # The bottom folding node is set for the mirror's largest current, which flows at
    # VCM = 0 V, so the NMOS side of the headroom takes the mirror's VDSAT there.
    lines += ["alter Vin dc = 0", "op",
              "let vdsat_mn_fold_largest = abs(@m.xdut.xsum.xmn_fold_b.msky130_fd_pr__nfet_01v8_lvt[vdsat])",
              'echo "vdsat_mn_fold_largest = $&vdsat_mn_fold_largest"']
    lines += [".endc", ".end", ""]
    names = list(probes) + list(vdsat) + ["gate_p", "gate_n", "vbp_ab", "vbn_ab", "vdsat_mn_fold_largest"]
    return "\n".join(lines), names


def dac_deck(code):
    """Bias and trim DAC with both folding nodes held 0.24 V under VDD at tt."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"* trim DAC at code {code}", f".lib {spice.model_library('tt')} tt", ".temp 27", f".include {NETLIST}",
             "Vdd vdd 0 1.8", "Vna vdd_low fold_na 0", "Vnb vdd_low fold_nb 0", "Vlow vdd_low 0 1.56",
             "xbias vdd 0 vbn_tail vbn_tail_cas vbn_src vbn_cas vbn_fold_cas vbp_tail vbp_src vbp_fold vbp_cas vbp_fold_cas vbp_dac opamp_bias",
             "xdac vdd 0 " + " ".join("vdd" if bit else "0" for bit in bits) + " fold_na fold_nb vbp_dac opamp_trim_dac",
             f".nodeset v(xbias.nbeta)={sizing()['bias']['nbeta_v']} v(xbias.pbeta)={sizing()['bias']['pbeta_v']}",
             ".control", "op", "let ia = -i(Vna) * 1e6", "let ib = -i(Vnb) * 1e6",
             'echo "ia_ua = $&ia"', 'echo "ib_ua = $&ib"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("opamp_netlist")
    jobs = {name: operating_point_deck(*corner) for name, corner in CROSSINGS.items()}
    jobs["tt"] = operating_point_deck("tt", 27, 1.8)
    codes = [0, 31, 32, 33, 63] + [32 + (1 << bit) for bit in range(5)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        ops = {name: pool.submit(run, deck, base / name) for name, (deck, _) in jobs.items()}
        dacs = {code: pool.submit(run, dac_deck(code), base / f"dac_{code}") for code in sorted(set(codes))}
        found = {name: spice.read_figures(future.result(), jobs[name][1]) for name, future in ops.items()}
        found.update({("dac", code): spice.read_figures(future.result(), ["ia_ua", "ib_ua"]) for code, future in dacs.items()})
    return found


# Bias current against the beta multiplier's equation

def test_bias_current_against_the_beta_multiplier_equation(runs, subset):
    """I R = VGS(1 unit) - VGS(4 units). Near weak inversion that difference is
    ln(4) / (gm/ID), with gm/ID taken at the geometric mean of the two densities."""
    size = sizing()
    unit = size["device"]["mn_beta_unit"]
    ohms = size["resistor"]["beta"]["ohms"]
    simulated = runs["tt"]["bias"]
    density = simulated * 1e-6 / unit["w"] / 2
    gm_id = subset.point(unit["model"], "tt", 27, unit["l"], density, 0.3).gm_id
    expected = math.log(4) / gm_id / ohms * 1e6
    assert simulated == pytest.approx(expected, rel=0.15), f"{simulated:.3f} uA simulated, {expected:.3f} uA from the equation"
    assert simulated == pytest.approx(size["bias"]["bias_ua_tt"], rel=0.05)


# Start-up at rest

STARTUP_SHARE = 1e-3


@pytest.mark.parametrize("corner", ["tt", *sorted(CROSSINGS)])
def test_startup_device_lets_go_once_the_bias_runs(runs, corner):
    """With the bias running, mn_startup must be off. Its drain is pbeta, so any
    current it carries joins the four legs' current in the PMOS diode. In weak
    inversion the loop then moves the bias current by 1 + 1/ln(4), about 1.7 times
    that current. We allow 0.1 % of the bias current, so the shift stays far under
    the 5 % to which the test above holds the bias to the sizing."""
    found = runs[corner]
    assert found["startup"] < STARTUP_SHARE * found["bias"], (
        f"mn_startup carries {found['startup']:.3g} uA at {corner}, the bias {found['bias']:.4g} uA")


# Trim DAC

def test_dac_code_32_injects_nothing(runs):
    lsb = sizing()["design"]["dac_lsb_ua"]
    code = runs[("dac", 32)]
    assert abs(code["ia_ua"] - code["ib_ua"]) < 0.1 * lsb


@pytest.mark.parametrize("bit", range(6))
def test_dac_step_per_bit(runs, bit):
    """Raising bit k alone adds 2^k LSB into fold_na: above code 32 for bits 0 to 4,
    and for the MSB from code 31 to 63, with the five lower bits held high."""
    lsb = sizing()["design"]["dac_lsb_ua"]
    low, high = (31, 63) if bit == 5 else (32, 32 + (1 << bit))
    step = runs[("dac", high)]["ia_ua"] - runs[("dac", low)]["ia_ua"]
    assert step == pytest.approx((1 << bit) * lsb, rel=0.1)


@pytest.mark.parametrize("code", [0, 31, 33, 63])
def test_dac_trim_current_at_codes(runs, code):
    """fold_na gets code x LSB and fold_nb a fixed 32 LSB, so the net current into
    fold_na is (code - 32) LSB: negative below code 32, positive above. The window is
    a tenth of the value or 0.3 LSB, whichever is wider, because the two 32-unit
    groups differ by a fraction of an LSB at the MSB's carry."""
    lsb = sizing()["design"]["dac_lsb_ua"]
    found = runs[("dac", code)]
    net = found["ia_ua"] - found["ib_ua"]
    expected = (code - 32) * lsb
    assert net == pytest.approx(expected, abs=max(0.1 * abs(expected), 0.3 * lsb))


# The sizing's prediction holds the DAC's unit current, at code 63 less the fixed
# 32 units over 31, to within this share
DAC_UNIT_TOLERANCE = 0.03


def test_dac_unit_current_against_the_sizing_at_tt(runs):
    """The sizing's trim reach at tt is 31 units into Gm, so reach times Gm over 31 is
    its unit current, the drawn LSB times the mirror shares of dac_share."""
    predicted = sizing()["predicted"]["tt"]
    unit = predicted["trim_reach_mv"] * predicted["gm_us"] / 31 / 1e3
    found = runs[("dac", 63)]
    simulated = (found["ia_ua"] - found["ib_ua"]) / 31
    assert simulated == pytest.approx(unit, rel=DAC_UNIT_TOLERANCE)


# Operating point at the crossings against the sizing's tables

@pytest.mark.parametrize("corner", sorted(CROSSINGS))
def test_crossing_against_sizing(runs, corner):
    size = sizing()
    predicted = size["predicted"][corner]
    found = runs[corner]
    vdd = CROSSINGS[corner][2]
    stack_p = vdd - found["vbp_ab"] + found["vdsat_mn_stack_source"]
    stack_n = found["vbn_ab"] + found["vdsat_mp_stack_source"]
    assert max(stack_p, stack_n) == pytest.approx(predicted["classab_stack_v"], rel=0.1)
    head_p = (vdd - found["gate_p"] - found["vdsat_mp_fold"] - found["vdsat_mp_fold_cascode"]) * 1e3
    head_n = (found["gate_n"] - found["vdsat_mn_fold_largest"] - found["vdsat_mn_fold_cascode"]) * 1e3
    assert min(head_p, head_n) == pytest.approx(predicted["output_headroom_mv"], rel=0.1)
    assert found["tn_a"] + found["tn_b"] == pytest.approx(predicted["tail_mid_n_ua"], rel=0.1)
    assert found["tp_a"] + found["tp_b"] == pytest.approx(predicted["tail_mid_p_ua"], rel=0.1)
