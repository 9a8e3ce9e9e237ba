* DELIBERATE TEST CASE, not a design: the pair schematics with -50 uV in series with the gate of device A only.
* Used by tests/test_pair_bench.py to check benches/primitives/pair.sp against a known planted offset.
* Copied from design/primitives/pair_*.spice; the only change is VAPLANT and the internal gate node ga_plant.
* VAPLANT ga_plant ga -50u puts device A's own gate -50u above the subckt port ga.

.subckt pair_nlvt_w4_l0p5_nf4 da db ga gb s b
VAPLANT ga_plant ga -50u
XA da ga_plant s b sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=4
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=4
.ends

.subckt pair_nlvt_w8_l1_nf8 da db ga gb s b
VAPLANT ga_plant ga -50u
XA da ga_plant s b sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8
.ends

.subckt pair_plvt_w4_l0p5_nf4 da db ga gb s b
VAPLANT ga_plant ga -50u
XA da ga_plant s b sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=4
XB db gb s b sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=4
.ends

.subckt pair_plvt_w8_l1_nf8 da db ga gb s b
VAPLANT ga_plant ga -50u
XA da ga_plant s b sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=8
XB db gb s b sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=8
.ends
