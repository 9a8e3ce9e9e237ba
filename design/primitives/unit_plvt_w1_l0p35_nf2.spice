* unit_plvt_w1_l0p35_nf2: written by design/primitives/write_netlists.py, do not edit
.subckt unit_plvt_w1_l0p35_nf2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=2
.ends
