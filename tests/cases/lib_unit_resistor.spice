* Garbled input for tests/test_netlist.py: a plain resistor beside the MOS device
.subckt lib_unit_resistor a b
R1 a b 1k
XM1 a a b b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=2
.ends
