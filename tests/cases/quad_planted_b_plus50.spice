* DELIBERATE TEST CASE, not a design: quad_nlvt_w73p8_l2_nf40 with +50 uV in series with the gate of device B only.
* Used by tests/test_quad_mirror_bench.py to check benches/primitives/quad.sp against a known planted offset.
* It is design/primitives/quad_nlvt_w73p8_l2_nf40.spice with VBPLANT and the internal gate node gb_plant added.
* VBPLANT gb_plant gb 50u puts device B's own gate 50u above the subckt port gb.

.subckt quad_nlvt_w73p8_l2_nf40 da db ga gb s b
VBPLANT gb_plant gb 50u
XA da ga s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
XB db gb_plant s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
.ends
