* quad_plvt_w51p68_l1_nf32: written by design/primitives/write_netlists.py, do not edit
.subckt quad_plvt_w51p68_l1_nf32 da db ga gb s b
XA da ga s b sky130_fd_pr__pfet_01v8_lvt W=51.68 L=1 nf=32
XB db gb s b sky130_fd_pr__pfet_01v8_lvt W=51.68 L=1 nf=32
.ends
