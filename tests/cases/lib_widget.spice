* A cell kind with no generator, copied to widget_nlvt.spice by the test
.subckt widget_nlvt a b
XM1 a a b b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=2
.ends
