* unit_n33nvt_w1p4_l0p5_nf2: written by design/primitives/write_netlists.py, do not edit
.subckt unit_n33nvt_w1p4_l0p5_nf2 d g s b
XM1 d g s b sky130_fd_pr__nfet_03v3_nvt W=1.4 L=0.5 nf=2
.ends
