* unit_n18_w2_l0p5_nf4: written by design/primitives/write_netlists.py, do not edit
.subckt unit_n18_w2_l0p5_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4
.ends
