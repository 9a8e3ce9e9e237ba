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
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vbp_ab}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vbn_ab}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vbn_src}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vbp_src}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 30 0 0 {name=mp_stack_out W=1.995 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l1 lab=stack_p}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=stack_p}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 30 0 0 {name=mp_stack_ab W=63.52 L=0.5 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 60 0 1 {name=l5 lab=vbp_ab}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=vbp_ab}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 lab=stack_p}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=stack_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 30 0 0 {name=mn_stack_source W=7.92 L=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l9 lab=vbp_ab}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vbn_src}
C {devices/lab_pin.sym} 880 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 30 0 0 {name=mn_stack_out W=1.955 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l13 lab=stack_n}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l14 lab=stack_n}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 30 0 0 {name=mn_stack_ab W=16.64 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l17 lab=vbn_ab}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=vbn_ab}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l19 lab=stack_n}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 30 0 0 {name=mp_stack_source W=69.475 L=8 nf=35 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l21 lab=vbn_ab}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=vbp_src}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l24 lab=vdd}
