* pair_nlvt_w8_l1_nf8: written by design/primitives/write_netlists.py, do not edit
.subckt pair_nlvt_w8_l1_nf8 da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=8
.ends
