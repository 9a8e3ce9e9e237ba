* mirror_plvt_w2p68_l2_2to30: written by design/primitives/write_netlists.py, do not edit
.subckt mirror_plvt_w2p68_l2_2to30 dref dout s b
XA1 dref dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XA2 dref dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB1 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB2 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB3 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB4 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB5 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB6 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB7 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB8 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB9 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB10 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB11 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB12 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB13 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB14 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB15 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB16 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB17 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB18 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB19 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB20 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB21 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB22 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB23 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB24 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB25 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB26 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB27 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB28 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB29 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
XB30 dout dref s b sky130_fd_pr__pfet_01v8_lvt W=2.68 L=2 nf=2
.ends
