* quad_nlvt_w73p8_l2_nf40: written by design/primitives/write_netlists.py, do not edit
.subckt quad_nlvt_w73p8_l2_nf40 da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
.ends
