* W / nf = 502.5 nm, off the 5 nm grid; copied to unit_nlvt_w2p01_l0p5_nf4.spice by the test
.subckt unit_nlvt_w2p01_l0p5_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2.01 L=0.5 nf=4
.ends
