* unit_p18_w1_l0p15_nf2: written by design/primitives/write_netlists.py, do not edit
.subckt unit_p18_w1_l0p15_nf2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=2
.ends
