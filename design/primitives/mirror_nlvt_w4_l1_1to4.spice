* mirror_nlvt_w4_l1_1to4: written by design/primitives/write_netlists.py, do not edit
.subckt mirror_nlvt_w4_l1_1to4 dref dout s b
XA1 dref dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB1 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB2 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB3 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XB4 dout dref s b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
.ends
