* Not a netlist
.subckt lib_garbled a b
this line is no element
.ends
