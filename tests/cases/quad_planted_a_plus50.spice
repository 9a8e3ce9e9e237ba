* DELIBERATE TEST CASE, not a design: quad_nlvt_w73p8_l2_nf40 with +50 uV in series with the gate of device A only.
* Used by tests/test_quad_mirror_bench.py to check benches/primitives/quad.sp against a known planted offset.
* It is design/primitives/quad_nlvt_w73p8_l2_nf40.spice with VAPLANT and the internal gate node ga_plant added.
* VAPLANT ga_plant ga 50u puts device A's own gate 50u above the subckt port ga.

.subckt quad_nlvt_w73p8_l2_nf40 da db ga gb s b
VAPLANT ga_plant ga 50u
XA da ga_plant s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
.ends
