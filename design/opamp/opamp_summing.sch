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
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=fold_na}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=fold_nb}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=fold_pa}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=fold_pb}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=gate_p}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=gate_n}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vbp_fold}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vbp_fold_cas}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vbn_fold_cas}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vbp_ab}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vbn_ab}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 30 0 0 {name=mp_fold_a W=161.19 L=4 nf=81 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l1 lab=fold_na}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=vbp_fold}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 30 0 0 {name=mp_fold_b W=161.19 L=4 nf=81 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 60 0 1 {name=l5 lab=fold_nb}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=vbp_fold}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 30 0 0 {name=mp_fold_cascode_a W=156.025 L=0.5 nf=79 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 1 {name=l9 lab=gate_p}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 880 0 0 1 {name=l11 lab=fold_na}
C {devices/lab_pin.sym} 880 30 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 30 0 0 {name=mp_fold_cascode_b W=156.025 L=0.5 nf=79 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l14 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l15 lab=fold_nb}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 30 0 0 {name=mp_ab W=257.355 L=0.5 nf=129 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l17 lab=gate_n}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=vbp_ab}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l19 lab=gate_p}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l20 lab=gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 30 0 0 {name=mn_ab W=59.4 L=0.5 nf=30 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l21 lab=gate_p}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=vbn_ab}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l23 lab=gate_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 210 0 0 {name=mn_fold_cascode_a W=13.86 L=0.5 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 lab=gate_n}
C {devices/lab_pin.sym} 280 210 0 0 {name=l26 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 320 240 0 1 {name=l27 lab=fold_pa}
C {devices/lab_pin.sym} 320 210 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 210 0 0 {name=mn_fold_cascode_b W=13.86 L=0.5 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 180 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 560 210 0 0 {name=l30 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 600 240 0 1 {name=l31 lab=fold_pb}
C {devices/lab_pin.sym} 600 210 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 210 0 0 {name=mn_fold_a W=90 L=8 nf=45 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 1 {name=l33 lab=fold_pa}
C {devices/lab_pin.sym} 840 210 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 880 240 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 210 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 210 0 0 {name=mn_fold_b W=90 L=8 nf=45 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l37 lab=fold_pb}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l40 lab=vss}
