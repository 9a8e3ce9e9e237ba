* unit_plvt_w4_l1_nf8: written by design/primitives/write_netlists.py, do not edit
.subckt unit_plvt_w4_l1_nf8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=8
.ends
