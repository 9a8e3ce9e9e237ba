v {xschem version=3.4.7 file_version=1.2
* Written by design/opamp/write_schematics.py from opamp.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -5 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 15 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp_ab dir=inout}
T {vbp_ab} -75 35 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn_ab dir=inout}
T {vbn_ab} 75 -5 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vbn_src dir=inout}
T {vbn_src} 75 15 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vbp_src dir=inout}
T {vbp_src} 75 35 0 1 0.2 0.2 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
