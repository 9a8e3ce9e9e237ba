* Pair that calls a model from no kit on this machine
.subckt lib_pair_nokit da db ga gb s b
XA da ga s b nokit_nfet W=4 L=0.5 nf=4
XB db gb s b nokit_nfet W=4 L=0.5 nf=4
.ends
