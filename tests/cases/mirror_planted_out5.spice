* DELIBERATE TEST CASE, not a design: mirror_nlvt_w4_l1_1to4 with five units' worth of output instead of four.
* Used by tests/test_quad_mirror_bench.py to check benches/primitives/mirror.sp against a known ratio error of +25 %.
* It is design/primitives/mirror_nlvt_w4_l1_1to4.spice with 5 output units in place of 4.
.subckt mirror_nlvt_w4_l1_1to4 dref dout s b
XA1 dref dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB1 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB2 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB3 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB4 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB5 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
.ends
