* row_nlvt_w8_l8_nf4_x3: written by design/primitives/write_netlists.py, do not edit
.subckt row_nlvt_w8_l8_nf4_x3 da db dc g s b
XA da g s b sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=4
XB db g s b sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=4
XC dc g s b sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=4
.ends
