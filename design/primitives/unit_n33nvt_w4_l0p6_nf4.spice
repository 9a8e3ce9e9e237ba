* unit_n33nvt_w4_l0p6_nf4: written by design/primitives/write_netlists.py, do not edit
.subckt unit_n33nvt_w4_l0p6_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_03v3_nvt W=4 L=0.6 nf=4
.ends
