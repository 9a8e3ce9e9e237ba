* quad_nlvt_w4_l0p5_nf8: written by design/primitives/write_netlists.py, do not edit
.subckt quad_nlvt_w4_l0p5_nf8 da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=8
XB db gb s b sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=8
.ends
