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
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=trim1}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=trim2}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=trim3}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=trim4}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=trim5}
C {opamp_bias.sym} 380 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 20 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 280 40 0 0 {name=l3 lab=vbn_tail}
C {devices/lab_pin.sym} 280 60 0 0 {name=l4 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 280 80 0 0 {name=l5 lab=vbn_src}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=vbn_cas}
C {devices/lab_pin.sym} 280 120 0 0 {name=l7 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vbp_tail}
C {devices/lab_pin.sym} 480 20 0 1 {name=l9 lab=vbp_src}
C {devices/lab_pin.sym} 480 40 0 1 {name=l10 lab=vbp_fold}
C {devices/lab_pin.sym} 480 60 0 1 {name=l11 lab=vbp_cas}
C {devices/lab_pin.sym} 480 80 0 1 {name=l12 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 480 100 0 1 {name=l13 lab=vbp_dac}
C {opamp_input.sym} 820 0 0 0 {name=xinput}
C {devices/lab_pin.sym} 720 0 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 720 20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 40 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 720 60 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 720 80 0 0 {name=l18 lab=fold_na}
C {devices/lab_pin.sym} 720 100 0 0 {name=l19 lab=fold_nb}
C {devices/lab_pin.sym} 720 120 0 0 {name=l20 lab=fold_pa}
C {devices/lab_pin.sym} 720 140 0 0 {name=l21 lab=fold_pb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=vbn_tail}
C {devices/lab_pin.sym} 920 20 0 1 {name=l23 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 920 40 0 1 {name=l24 lab=vbn_src}
C {devices/lab_pin.sym} 920 60 0 1 {name=l25 lab=vbn_cas}
C {devices/lab_pin.sym} 920 80 0 1 {name=l26 lab=vbp_tail}
C {devices/lab_pin.sym} 920 100 0 1 {name=l27 lab=vbp_src}
C {devices/lab_pin.sym} 920 120 0 1 {name=l28 lab=vbp_cas}
C {opamp_summing.sym} 1260 0 0 0 {name=xsum}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l31 lab=fold_na}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l32 lab=fold_nb}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l33 lab=fold_pa}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l34 lab=fold_pb}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l35 lab=gate_p}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l36 lab=gate_n}
C {devices/lab_pin.sym} 1360 20 0 1 {name=l37 lab=vbp_fold}
C {devices/lab_pin.sym} 1360 40 0 1 {name=l38 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l39 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 1360 80 0 1 {name=l40 lab=vbp_ab}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l41 lab=vbn_ab}
C {opamp_classab_bias.sym} 1700 0 0 0 {name=xclassab}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l44 lab=vbp_ab}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l45 lab=vbn_ab}
C {devices/lab_pin.sym} 1800 20 0 1 {name=l46 lab=vbn_src}
C {devices/lab_pin.sym} 1800 40 0 1 {name=l47 lab=vbp_src}
C {opamp_output.sym} 2140 0 0 0 {name=xout}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2040 40 0 0 {name=l50 lab=gate_p}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l51 lab=gate_n}
C {devices/lab_pin.sym} 2240 20 0 1 {name=l52 lab=out}
C {opamp_trim_dac.sym} 2580 0 0 0 {name=xdac}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2480 20 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2480 40 0 0 {name=l55 lab=trim0}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l56 lab=trim1}
C {devices/lab_pin.sym} 2480 80 0 0 {name=l57 lab=trim2}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l58 lab=trim3}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l59 lab=trim4}
C {devices/lab_pin.sym} 2680 20 0 1 {name=l60 lab=trim5}
C {devices/lab_pin.sym} 2680 40 0 1 {name=l61 lab=fold_na}
C {devices/lab_pin.sym} 2680 60 0 1 {name=l62 lab=fold_nb}
C {devices/lab_pin.sym} 2680 80 0 1 {name=l63 lab=vbp_dac}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 290 0 0 {name=cc_p W=37.265 L=37.265 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 260 0 1 {name=l64 lab=out}
C {devices/lab_pin.sym} 280 320 0 1 {name=l65 lab=fold_na}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 290 0 0 {name=cc_n W=37.265 L=37.265 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 260 0 1 {name=l66 lab=out}
C {devices/lab_pin.sym} 720 320 0 1 {name=l67 lab=fold_pa}
