* Pair whose device lines have lost their model name
.subckt lib_pair_nomodel da db ga gb s b
XA da ga s b W=4 L=0.5 nf=4
XB db gb s b W=4 L=0.5 nf=4
.ends
