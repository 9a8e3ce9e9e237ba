v {xschem version=3.4.7 file_version=1.2
* Written by design/opamp/write_schematics.py from opamp.spice, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=gate_p}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 30 0 0 {name=mp_out W=33.915 L=0.5 nf=17 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=gate_p}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 30 0 0 {name=mn_out W=29.325 L=0.5 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=gate_n}
C {devices/lab_pin.sym} 600 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vss}
