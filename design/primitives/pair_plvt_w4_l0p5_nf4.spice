* pair_plvt_w4_l0p5_nf4: written by design/primitives/write_netlists.py, do not edit
.subckt pair_plvt_w4_l0p5_nf4 da db ga gb s b
XA da ga s b sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=4
XB db gb s b sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=4
.ends
