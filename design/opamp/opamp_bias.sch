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
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vbn_tail}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vbn_tail_cas}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vbn_src}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vbn_cas}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vbn_fold_cas}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vbp_tail}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vbp_src}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vbp_fold}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vbp_cas}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vbp_fold_cas}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vbp_dac}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 30 0 0 {name=mp_beta_a W=57.855 L=8 nf=29 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l1 lab=nbeta}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=pbeta}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 30 0 0 {name=mp_beta_b W=57.855 L=8 nf=29 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 60 0 1 {name=l5 lab=pbeta}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=pbeta}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 30 0 0 {name=mn_beta_diode W=26.25 L=8 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l9 lab=nbeta}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=nbeta}
C {devices/lab_pin.sym} 880 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 30 0 0 {name=mn_beta_leg_1 W=26.25 L=8 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l13 lab=pbeta}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l14 lab=nbeta}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l15 lab=beta_r}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 30 0 0 {name=mn_beta_leg_2 W=26.25 L=8 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l17 lab=pbeta}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=nbeta}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l19 lab=beta_r}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 30 0 0 {name=mn_beta_leg_3 W=26.25 L=8 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l21 lab=pbeta}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=nbeta}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l23 lab=beta_r}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 210 0 0 {name=mn_beta_leg_4 W=26.25 L=8 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 lab=pbeta}
C {devices/lab_pin.sym} 280 210 0 0 {name=l26 lab=nbeta}
C {devices/lab_pin.sym} 320 240 0 1 {name=l27 lab=beta_r}
C {devices/lab_pin.sym} 320 210 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 580 210 0 0 {name=r_beta W=2 L=416.02 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 1 {name=l29 lab=beta_r}
C {devices/lab_pin.sym} 580 180 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 560 210 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 210 0 0 {name=mn_startup W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 1 {name=l32 lab=pbeta}
C {devices/lab_pin.sym} 840 210 0 0 {name=l33 lab=startup}
C {devices/lab_pin.sym} 880 240 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 210 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 210 0 0 {name=mn_startup_sense W=8 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l36 lab=startup}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l37 lab=nbeta}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 210 0 0 {name=mp_startup_pull_1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l40 lab=pull_1}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 210 0 0 {name=mp_startup_pull_2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l44 lab=pull_2}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l46 lab=pull_1}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 390 0 0 {name=mp_startup_pull_3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l48 lab=pull_3}
C {devices/lab_pin.sym} 280 390 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 320 360 0 1 {name=l50 lab=pull_2}
C {devices/lab_pin.sym} 320 390 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 390 0 0 {name=mp_startup_pull_4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 1 {name=l52 lab=startup}
C {devices/lab_pin.sym} 560 390 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 600 360 0 1 {name=l54 lab=pull_3}
C {devices/lab_pin.sym} 600 390 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 390 0 0 {name=mp_line_1 W=28.91 L=8 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 420 0 1 {name=l56 lab=vbn_tail}
C {devices/lab_pin.sym} 840 390 0 0 {name=l57 lab=pbeta}
C {devices/lab_pin.sym} 880 360 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 880 390 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 390 0 0 {name=mn_tail_reference_cascode W=0.805 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l60 lab=vbn_tail}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l61 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l62 lab=tail_reference}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 390 0 0 {name=mn_tail_reference W=10.675 L=4 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l64 lab=tail_reference}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l65 lab=vbn_tail}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 390 0 0 {name=mp_line_2 W=28.91 L=8 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l68 lab=vbn_src}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l69 lab=pbeta}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 570 0 0 {name=mn_source_diode W=3.74 L=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 540 0 1 {name=l72 lab=vbn_src}
C {devices/lab_pin.sym} 280 570 0 0 {name=l73 lab=vbn_src}
C {devices/lab_pin.sym} 320 600 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 320 570 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 570 0 0 {name=mp_line_3 W=28.91 L=8 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 600 0 1 {name=l76 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 560 570 0 0 {name=l77 lab=pbeta}
C {devices/lab_pin.sym} 600 540 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 600 570 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 570 0 0 {name=tail_ncascode_diode W=0.805 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 540 0 1 {name=l80 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 840 570 0 0 {name=l81 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 880 600 0 1 {name=l82 lab=tail_ncascode_r}
C {devices/lab_pin.sym} 880 570 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1140 570 0 0 {name=r_tail_ncascode L=30.44 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l84 lab=tail_ncascode_r}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 570 0 0 {name=mp_line_4 W=28.91 L=8 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l87 lab=vbn_cas}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l88 lab=pbeta}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 570 0 0 {name=ccda_ncascode_diode W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l91 lab=vbn_cas}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l92 lab=vbn_cas}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l93 lab=ccda_ncascode_r}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 750 0 0 {name=r_ccda_ncascode L=63.4 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 300 780 0 1 {name=l95 lab=ccda_ncascode_r}
C {devices/lab_pin.sym} 300 720 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 280 750 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 750 0 0 {name=mp_line_5 W=28.91 L=8 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 780 0 1 {name=l98 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 560 750 0 0 {name=l99 lab=pbeta}
C {devices/lab_pin.sym} 600 720 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 600 750 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 750 0 0 {name=fold_ncascode_diode W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 1 {name=l102 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 840 750 0 0 {name=l103 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 880 780 0 1 {name=l104 lab=fold_ncascode_r}
C {devices/lab_pin.sym} 880 750 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1140 750 0 0 {name=r_fold_ncascode L=65.43 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l106 lab=fold_ncascode_r}
C {devices/lab_pin.sym} 1140 720 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 750 0 0 {name=mn_line_cascode_1 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l109 lab=vbp_tail}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l110 lab=vbn_cas}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l111 lab=line_1}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 750 0 0 {name=mn_line_1 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l113 lab=line_1}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l114 lab=nbeta}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 930 0 0 {name=mp_tail_diode W=107.73 L=8 nf=54 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 960 0 1 {name=l117 lab=vbp_tail}
C {devices/lab_pin.sym} 280 930 0 0 {name=l118 lab=vbp_tail}
C {devices/lab_pin.sym} 320 900 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 320 930 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 930 0 0 {name=mn_line_cascode_2 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 900 0 1 {name=l121 lab=vbp_src}
C {devices/lab_pin.sym} 560 930 0 0 {name=l122 lab=vbn_cas}
C {devices/lab_pin.sym} 600 960 0 1 {name=l123 lab=line_2}
C {devices/lab_pin.sym} 600 930 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 930 0 0 {name=mn_line_2 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 900 0 1 {name=l125 lab=line_2}
C {devices/lab_pin.sym} 840 930 0 0 {name=l126 lab=nbeta}
C {devices/lab_pin.sym} 880 960 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 880 930 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 930 0 0 {name=mp_source_diode W=28.95 L=8 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l129 lab=vbp_src}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l130 lab=vbp_src}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 930 0 0 {name=mn_line_cascode_3 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 900 0 1 {name=l133 lab=vbp_fold}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l134 lab=vbn_cas}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l135 lab=line_3}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 930 0 0 {name=mn_line_3 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l137 lab=line_3}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l138 lab=nbeta}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1110 0 0 {name=mp_fold_diode W=6.405 L=4 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l141 lab=vbp_fold}
C {devices/lab_pin.sym} 280 1110 0 0 {name=l142 lab=vbp_fold}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1110 0 0 {name=mn_line_cascode_4 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1080 0 1 {name=l145 lab=vbp_dac}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l146 lab=vbn_cas}
C {devices/lab_pin.sym} 600 1140 0 1 {name=l147 lab=line_4}
C {devices/lab_pin.sym} 600 1110 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1110 0 0 {name=mn_line_4 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1080 0 1 {name=l149 lab=line_4}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l150 lab=nbeta}
C {devices/lab_pin.sym} 880 1140 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 880 1110 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1110 0 0 {name=dac_reference_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1140 0 1 {name=l153 lab=vbp_dac}
C {devices/lab_pin.sym} 1120 1110 0 0 {name=l154 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1080 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1160 1110 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1110 0 0 {name=dac_reference_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1140 0 1 {name=l157 lab=vbp_dac}
C {devices/lab_pin.sym} 1400 1110 0 0 {name=l158 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1080 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1440 1110 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1110 0 0 {name=dac_reference_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l161 lab=vbp_dac}
C {devices/lab_pin.sym} 1680 1110 0 0 {name=l162 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1290 0 0 {name=dac_reference_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l165 lab=vbp_dac}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l166 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1290 0 0 {name=dac_reference_5 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l169 lab=vbp_dac}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l170 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1260 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 600 1290 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1290 0 0 {name=dac_reference_6 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1320 0 1 {name=l173 lab=vbp_dac}
C {devices/lab_pin.sym} 840 1290 0 0 {name=l174 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1260 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 880 1290 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1290 0 0 {name=dac_reference_7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1320 0 1 {name=l177 lab=vbp_dac}
C {devices/lab_pin.sym} 1120 1290 0 0 {name=l178 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1260 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1160 1290 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1290 0 0 {name=dac_reference_8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l181 lab=vbp_dac}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l182 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1260 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1290 0 0 {name=dac_reference_9 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l185 lab=vbp_dac}
C {devices/lab_pin.sym} 1680 1290 0 0 {name=l186 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1470 0 0 {name=dac_reference_10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l189 lab=vbp_dac}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l190 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1470 0 0 {name=dac_reference_11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1500 0 1 {name=l193 lab=vbp_dac}
C {devices/lab_pin.sym} 560 1470 0 0 {name=l194 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1470 0 0 {name=dac_reference_12 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l197 lab=vbp_dac}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l198 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1440 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1470 0 0 {name=dac_reference_13 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l201 lab=vbp_dac}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l202 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1440 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1470 0 0 {name=dac_reference_14 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1500 0 1 {name=l205 lab=vbp_dac}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l206 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1470 0 0 {name=dac_reference_15 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l209 lab=vbp_dac}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l210 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1650 0 0 {name=mn_line_cascode_5 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l213 lab=vbp_cas}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l214 lab=vbn_cas}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l215 lab=line_5}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1650 0 0 {name=mn_line_5 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l217 lab=line_5}
C {devices/lab_pin.sym} 560 1650 0 0 {name=l218 lab=nbeta}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 600 1650 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1650 0 0 {name=ccda_pcascode_diode W=3.82 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1680 0 1 {name=l221 lab=vbp_cas}
C {devices/lab_pin.sym} 840 1650 0 0 {name=l222 lab=vbp_cas}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l223 lab=ccda_pcascode_r}
C {devices/lab_pin.sym} 880 1650 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1140 1650 0 0 {name=r_ccda_pcascode L=63.4 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1680 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1140 1620 0 1 {name=l226 lab=ccda_pcascode_r}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1650 0 0 {name=mn_line_cascode_6 W=0.81 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1620 0 1 {name=l228 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 1400 1650 0 0 {name=l229 lab=vbn_cas}
C {devices/lab_pin.sym} 1440 1680 0 1 {name=l230 lab=line_6}
C {devices/lab_pin.sym} 1440 1650 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1650 0 0 {name=mn_line_6 W=13.125 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1620 0 1 {name=l232 lab=line_6}
C {devices/lab_pin.sym} 1680 1650 0 0 {name=l233 lab=nbeta}
C {devices/lab_pin.sym} 1720 1680 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1830 0 0 {name=fold_pcascode_diode W=9.1 L=0.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l236 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l237 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l238 lab=fold_pcascode_r}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 1830 0 0 {name=r_fold_pcascode L=57.06 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 580 1860 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 580 1800 0 1 {name=l241 lab=fold_pcascode_r}
C {devices/lab_pin.sym} 560 1830 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1830 0 0 {name=cascode_bypass_n_1 W=10 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1800 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l244 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 880 1860 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 880 1830 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1830 0 0 {name=cascode_bypass_n_2 W=10 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1800 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l248 lab=vbn_cas}
C {devices/lab_pin.sym} 1160 1860 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1830 0 0 {name=cascode_bypass_n_3 W=10 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l252 lab=vbn_fold_cas}
C {devices/lab_pin.sym} 1440 1860 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1830 0 0 {name=cascode_bypass_p_1 W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1860 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1680 1830 0 0 {name=l256 lab=vbp_cas}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l258 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2010 0 0 {name=cascode_bypass_p_2 W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2040 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l260 lab=vbp_fold_cas}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l262 lab=vdd}
