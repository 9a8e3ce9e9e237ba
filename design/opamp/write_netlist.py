"""Types out design/opamp/opamp.spice, the op-amp's schematic of record, from sizing.toml."""

import sys
import tomllib
from pathlib import Path

from tilemint.sizing import resistor_call

HERE = Path(__file__).resolve().parent
KIT = "sky130_fd_pr__"


class Parts:
    """Device lines of one subcircuit, sized from sizing.toml."""

    def __init__(self, sizing):
        self.devices = sizing["device"]
        self.lines = []

    def mos(self, instance, drain, gate, source, body, device):
        size = self.devices[device]
        self.lines.append(f"X{instance} {drain} {gate} {source} {body} {KIT}{size['model']} "
                          f"W={size['w']:g} L={size['l']:g} nf={size['nf']}")

    def note(self, text):
        self.lines.append(f"* {text}")


def resistor(instance, a, b, table):
    return f"X{instance} {a} {b} vss {resistor_call(table['model'], table['w'], table['l'])}"


def subckt(name, ports, parts):
    return [f".subckt {name} {' '.join(ports)}", *parts.lines, ".ends", ""]


def input_stage(sizing):
    design = sizing["design"]
    p = Parts(sizing)
    p.note("NMOS pair and its cascoded tail")
    p.mos("mn_in_a", "fold_na", "inp", "csn", "vss", "mn_in")
    p.mos("mn_in_b", "fold_nb", "inn", "csn", "vss", "mn_in")
    p.mos("mn_tail", "csn_low", "vbn_tail", "vss", "vss", "mn_tail")
    p.mos("mn_tail_cascode", "csn", "vbn_tail_cas", "csn_low", "vss", "mn_tail_cascode")
    p.note("PMOS pair, n-well on its common source, and its tail")
    p.mos("mp_in_a", "fold_pa", "inp", "csp", "csp", "mp_in")
    p.mos("mp_in_b", "fold_pb", "inn", "csp", "csp", "mp_in")
    p.mos("mp_tail", "csp", "vbp_tail", "vdd", "vdd", "mp_tail")
    p.note("NMOS replica on its own tail, drains into CCDA2")
    p.mos("mn_rep_a", "sense2", "inp", "csn_rep", "vss", "mn_rep")
    p.mos("mn_rep_b", "sense2", "inn", "csn_rep", "vss", "mn_rep")
    p.mos("mn_rep_tail", "csn_rep_low", "vbn_tail", "vss", "vss", "mn_rep_tail")
    p.mos("mn_rep_tail_cascode", "csn_rep", "vbn_tail_cas", "csn_rep_low", "vss", "mn_rep_tail_cascode")
    p.note("PMOS replica on its own tail, drains into CCDA1")
    p.mos("mp_rep_a", "sense1", "inp", "csp_rep", "csp_rep", "mp_rep")
    p.mos("mp_rep_b", "sense1", "inn", "csp_rep", "csp_rep", "mp_rep")
    p.mos("mp_rep_tail", "csp_rep", "vbp_tail", "vdd", "vdd", "mp_rep_tail")

    # CCDA1 adds to the NMOS tail once the PMOS replica is off; CCDA2 mirrors it
    for ccda, sense, rail, other, output, reference_gate, own_cascode, reference_cascode in (
            (1, "sense1", "vss", "vdd", "csn", "vbp_src", "vbn_cas", "vbp_cas"),
            (2, "sense2", "vdd", "vss", "csp", "vbn_src", "vbp_cas", "vbn_cas")):
        node, out, reference = f"x{ccda}", f"y{ccda}", f"x{ccda}_ref"
        diode, outputs = design[f"ccda{ccda}_units"]
        p.note(f"CCDA{ccda}: sense, copy, cascoded reference, {diode}:{outputs} units, output cascode")
        p.mos(f"ccda{ccda}_sense", sense, sense, rail, rail, f"ccda{ccda}_sense")
        p.mos(f"ccda{ccda}_copy", node, sense, rail, rail, f"ccda{ccda}_copy")
        p.mos(f"ccda{ccda}_ref", reference, reference_gate, other, other, f"ccda{ccda}_ref")
        p.mos(f"ccda{ccda}_ref_cascode", node, reference_cascode, reference, other, f"ccda{ccda}_ref_cascode")
        for index in range(diode):
            p.mos(f"ccda{ccda}_diode_{index + 1}", node, node, rail, rail, f"ccda{ccda}_unit")
        for index in range(outputs):
            p.mos(f"ccda{ccda}_out_{index + 1}", out, node, rail, rail, f"ccda{ccda}_unit")
        p.mos(f"ccda{ccda}_cascode", output, own_cascode, out, rail, f"ccda{ccda}_cascode")
    ports = ["vdd", "vss", "inp", "inn", "fold_na", "fold_nb", "fold_pa", "fold_pb",
             "vbn_tail", "vbn_tail_cas", "vbn_src", "vbn_cas", "vbp_tail", "vbp_src", "vbp_cas"]
    return subckt("opamp_input", ports, p)


def summing(sizing):
    p = Parts(sizing)
    p.note("top folding sources and cascodes; side a is the output branch")
    p.mos("mp_fold_a", "fold_na", "vbp_fold", "vdd", "vdd", "mp_fold")
    p.mos("mp_fold_b", "fold_nb", "vbp_fold", "vdd", "vdd", "mp_fold")
    p.mos("mp_fold_cascode_a", "gate_p", "vbp_fold_cas", "fold_na", "vdd", "mp_fold_cascode")
    p.mos("mp_fold_cascode_b", "mirror", "vbp_fold_cas", "fold_nb", "vdd", "mp_fold_cascode")
    p.note("floating class-AB control between the output devices' gates")
    p.mos("mp_ab", "gate_n", "vbp_ab", "gate_p", "gate_p", "mp_ab")
    p.mos("mn_ab", "gate_p", "vbn_ab", "gate_n", "vss", "mn_ab")
    p.note("bottom cascodes and the mirror, whose input is side b")
    p.mos("mn_fold_cascode_a", "gate_n", "vbn_fold_cas", "fold_pa", "vss", "mn_fold_cascode")
    p.mos("mn_fold_cascode_b", "mirror", "vbn_fold_cas", "fold_pb", "vss", "mn_fold_cascode")
    p.mos("mn_fold_a", "fold_pa", "mirror", "vss", "vss", "mn_fold")
    p.mos("mn_fold_b", "fold_pb", "mirror", "vss", "vss", "mn_fold")
    ports = ["vdd", "vss", "fold_na", "fold_nb", "fold_pa", "fold_pb", "gate_p", "gate_n",
             "vbp_fold", "vbp_fold_cas", "vbn_fold_cas", "vbp_ab", "vbn_ab"]
    return subckt("opamp_summing", ports, p)


def classab_bias(sizing):
    p = Parts(sizing)
    p.note("PMOS stack: diodes matching mp_out and mp_ab over an NMOS source")
    p.mos("mp_stack_out", "stack_p", "stack_p", "vdd", "vdd", "mp_stack_out")
    p.mos("mp_stack_ab", "vbp_ab", "vbp_ab", "stack_p", "stack_p", "mp_stack_ab")
    p.mos("mn_stack_source", "vbp_ab", "vbn_src", "vss", "vss", "mn_stack_source")
    p.note("NMOS stack: diodes matching mn_out and mn_ab under a PMOS source")
    p.mos("mn_stack_out", "stack_n", "stack_n", "vss", "vss", "mn_stack_out")
    p.mos("mn_stack_ab", "vbn_ab", "vbn_ab", "stack_n", "vss", "mn_stack_ab")
    p.mos("mp_stack_source", "vbn_ab", "vbp_src", "vdd", "vdd", "mp_stack_source")
    return subckt("opamp_classab_bias", ["vdd", "vss", "vbp_ab", "vbn_ab", "vbn_src", "vbp_src"], p)


def output(sizing):
    p = Parts(sizing)
    p.mos("mp_out", "out", "gate_p", "vdd", "vdd", "mp_out")
    p.mos("mn_out", "out", "gate_n", "vss", "vss", "mn_out")
    return subckt("opamp_output", ["vdd", "vss", "gate_p", "gate_n", "out"], p)


def bias(sizing):
    design = sizing["design"]
    resistors = sizing["resistor"]
    p = Parts(sizing)
    p.note("beta multiplier: one unit as the diode, four over the resistor")
    p.mos("mp_beta_a", "nbeta", "pbeta", "vdd", "vdd", "mp_beta")
    p.mos("mp_beta_b", "pbeta", "pbeta", "vdd", "vdd", "mp_beta")
    p.mos("mn_beta_diode", "nbeta", "nbeta", "vss", "vss", "mn_beta_unit")
    for index in range(4):
        p.mos(f"mn_beta_leg_{index + 1}", "pbeta", "nbeta", "beta_r", "vss", "mn_beta_unit")
    p.lines.append(resistor("r_beta", "beta_r", "vss", resistors["beta"]))
    p.note("start-up: while nbeta is low the weak inverter's output turns mn_startup on")
    p.mos("mn_startup", "pbeta", "startup", "vss", "vss", "mn_startup")
    p.mos("mn_startup_sense", "startup", "nbeta", "vss", "vss", "mn_startup_sense")
    chain = ["vdd", "pull_1", "pull_2", "pull_3", "startup"]
    for index in range(4):
        p.mos(f"mp_startup_pull_{index + 1}", chain[index + 1], "vss", chain[index], "vdd", "mp_startup_pull")

    p.note("NMOS lines fed from pbeta")
    p.mos("mp_line_1", "vbn_tail", "pbeta", "vdd", "vdd", "mp_line")
    p.mos("mn_tail_reference_cascode", "vbn_tail", "vbn_tail_cas", "tail_reference", "vss", "mn_tail_reference_cascode")
    p.mos("mn_tail_reference", "tail_reference", "vbn_tail", "vss", "vss", "mn_tail_reference")
    p.mos("mp_line_2", "vbn_src", "pbeta", "vdd", "vdd", "mp_line")
    p.mos("mn_source_diode", "vbn_src", "vbn_src", "vss", "vss", "mn_source_diode")
    for index, (gate, name) in enumerate((("vbn_tail_cas", "tail_ncascode"), ("vbn_cas", "ccda_ncascode"),
                                          ("vbn_fold_cas", "fold_ncascode")), start=3):
        p.mos(f"mp_line_{index}", gate, "pbeta", "vdd", "vdd", "mp_cascode_line")
        p.mos(f"{name}_diode", gate, gate, f"{name}_r", "vss", f"{name}_diode")
        p.lines.append(resistor(f"r_{name}", f"{name}_r", "vss", resistors[name]))

    p.note("PMOS lines fed from nbeta, each sink under a cascode")

    def sink(index, gate, kind="line"):
        p.mos(f"mn_line_cascode_{index}", gate, "vbn_cas", f"line_{index}", "vss", f"mn_{kind}_cascode")
        p.mos(f"mn_line_{index}", f"line_{index}", "nbeta", "vss", "vss", f"mn_{kind}")

    for index, (gate, device) in enumerate((("vbp_tail", "mp_tail_diode"), ("vbp_src", "mp_source_diode"),
                                            ("vbp_fold", "mp_fold_diode")), start=1):
        sink(index, gate)
        p.mos(device, gate, gate, "vdd", "vdd", device)
    sink(4, "vbp_dac")
    for index in range(design["dac_reference_units"]):
        p.mos(f"dac_reference_{index + 1}", "vbp_dac", "vbp_dac", "vdd", "vdd", "dac_unit")
    for index, (gate, name) in enumerate((("vbp_cas", "ccda_pcascode"), ("vbp_fold_cas", "fold_pcascode")), start=5):
        sink(index, gate, "cascode_line")
        p.mos(f"{name}_diode", gate, gate, f"{name}_r", "vdd", f"{name}_diode")
        p.lines.append(resistor(f"r_{name}", "vdd", f"{name}_r", resistors[name]))
    p.note("bypass capacitors on the cascode gate lines")
    for index, gate in enumerate(("vbn_tail_cas", "vbn_cas", "vbn_fold_cas"), start=1):
        p.mos(f"cascode_bypass_n_{index}", "vss", gate, "vss", "vss", "cascode_bypass_n")
    for index, gate in enumerate(("vbp_cas", "vbp_fold_cas"), start=1):
        p.mos(f"cascode_bypass_p_{index}", "vdd", gate, "vdd", "vdd", "cascode_bypass_p")
    ports = ["vdd", "vss", "vbn_tail", "vbn_tail_cas", "vbn_src", "vbn_cas", "vbn_fold_cas",
             "vbp_tail", "vbp_src", "vbp_fold", "vbp_cas", "vbp_fold_cas", "vbp_dac"]
    return subckt("opamp_bias", ports, p)


def trim_dac(sizing):
    bits = sizing["design"]["dac_bits"]
    p = Parts(sizing)
    for bit in range(bits):
        p.note(f"bit {bit}: {2 ** bit} units, steered into fold_na when trim{bit} is high, else to vss")
        for index in range(2 ** bit):
            p.mos(f"dac_{bit}_unit_{index + 1}", f"dac_{bit}", "vbp_dac", "vdd", "vdd", "dac_unit")
        p.mos(f"dac_{bit}_inverter_p", f"trim{bit}_b", f"trim{bit}", "vdd", "vdd", "dac_inverter_p")
        p.mos(f"dac_{bit}_inverter_n", f"trim{bit}_b", f"trim{bit}", "vss", "vss", "dac_inverter_n")
        p.mos(f"dac_{bit}_on", "fold_na", f"trim{bit}_b", f"dac_{bit}", "vdd", "dac_switch")
        p.mos(f"dac_{bit}_off", "vss", f"trim{bit}", f"dac_{bit}", "vdd", "dac_switch")
    fixed = 2 ** (bits - 1)
    p.note(f"fixed source of {fixed} units into fold_nb, through a switch that is always on")
    for index in range(fixed):
        p.mos(f"dac_fixed_unit_{index + 1}", "dac_fixed", "vbp_dac", "vdd", "vdd", "dac_unit")
    p.mos("dac_fixed_on", "fold_nb", "vss", "dac_fixed", "vdd", "dac_switch")
    ports = ["vdd", "vss", *(f"trim{bit}" for bit in range(bits)), "fold_na", "fold_nb", "vbp_dac"]
    return subckt("opamp_trim_dac", ports, p)


def top(sizing):
    cc = sizing["capacitor"]["cc"]
    trims = " ".join(f"trim{bit}" for bit in range(sizing["design"]["dac_bits"]))
    return [
        f".subckt opamp vdd vss inp inn out {trims}",
        "xbias vdd vss vbn_tail vbn_tail_cas vbn_src vbn_cas vbn_fold_cas vbp_tail vbp_src vbp_fold vbp_cas vbp_fold_cas vbp_dac opamp_bias",
        "xinput vdd vss inp inn fold_na fold_nb fold_pa fold_pb vbn_tail vbn_tail_cas vbn_src vbn_cas vbp_tail vbp_src vbp_cas opamp_input",
        "xsum vdd vss fold_na fold_nb fold_pa fold_pb gate_p gate_n vbp_fold vbp_fold_cas vbn_fold_cas vbp_ab vbn_ab opamp_summing",
        "xclassab vdd vss vbp_ab vbn_ab vbn_src vbp_src opamp_classab_bias",
        "xout vdd vss gate_p gate_n out opamp_output",
        f"xdac vdd vss {trims} fold_na fold_nb vbp_dac opamp_trim_dac",
        "* Miller capacitors from the output to the output branch's cascode nodes",
        f"xcc_p out fold_na {KIT}cap_mim_m3_1 W={cc['w']:g} L={cc['l']:g}",
        f"xcc_n out fold_pa {KIT}cap_mim_m3_1 W={cc['w']:g} L={cc['l']:g}",
        ".ends",
        "",
    ]


def netlist(sizing):
    header = ["* opamp: written by design/opamp/write_netlist.py from design/opamp/sizing.toml, do not edit", ""]
    parts = [bias, input_stage, summing, classab_bias, output, trim_dac, top]
    return "\n".join(header + [line for part in parts for line in part(sizing)])


def main(argv):
    sizing_path = Path(argv[1]) if len(argv) > 1 else HERE / "sizing.toml"
    out_path = Path(argv[2]) if len(argv) > 2 else HERE / "opamp.spice"
    sizing = tomllib.loads(sizing_path.read_text())
    out_path.write_text(netlist(sizing))
    print(f"wrote {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
