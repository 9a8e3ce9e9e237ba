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
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=fold_na}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=fold_nb}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=fold_pa}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=fold_pb}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vbn_tail}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vbn_tail_cas}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vbn_src}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vbn_cas}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vbp_tail}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=vbp_src}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=vbp_cas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 30 0 0 {name=mn_in_a W=73.8 L=2 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 lab=fold_na}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 60 0 1 {name=l3 lab=csn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 30 0 0 {name=mn_in_b W=73.8 L=2 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=l5 lab=fold_nb}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 600 60 0 1 {name=l7 lab=csn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 30 0 0 {name=mn_tail W=170.71 L=4 nf=86 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l9 lab=csn_low}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vbn_tail}
C {devices/lab_pin.sym} 880 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 30 0 0 {name=mn_tail_cascode W=12.915 L=0.5 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l13 lab=csn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l14 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l15 lab=csn_low}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 30 0 0 {name=mp_in_a W=51.68 L=1 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l17 lab=fold_pa}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l19 lab=csp}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l20 lab=csp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 30 0 0 {name=mp_in_b W=51.68 L=1 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l21 lab=fold_pb}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=csp}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l24 lab=csp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 210 0 0 {name=mp_tail W=1722 L=8 nf=861 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 240 0 1 {name=l25 lab=csp}
C {devices/lab_pin.sym} 280 210 0 0 {name=l26 lab=vbp_tail}
C {devices/lab_pin.sym} 320 180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 210 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 210 0 0 {name=mn_rep_a W=18.45 L=2 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 180 0 1 {name=l29 lab=sense2}
C {devices/lab_pin.sym} 560 210 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 600 240 0 1 {name=l31 lab=csn_rep}
C {devices/lab_pin.sym} 600 210 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 210 0 0 {name=mn_rep_b W=18.45 L=2 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 1 {name=l33 lab=sense2}
C {devices/lab_pin.sym} 840 210 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 880 240 0 1 {name=l35 lab=csn_rep}
C {devices/lab_pin.sym} 880 210 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 210 0 0 {name=mn_rep_tail W=42.68 L=4 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l37 lab=csn_rep_low}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l38 lab=vbn_tail}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 210 0 0 {name=mn_rep_tail_cascode W=3.23 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l41 lab=csn_rep}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l42 lab=vbn_tail_cas}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l43 lab=csn_rep_low}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 210 0 0 {name=mp_rep_a W=12.92 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l45 lab=sense1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l46 lab=inp}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l47 lab=csp_rep}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l48 lab=csp_rep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 390 0 0 {name=mp_rep_b W=12.92 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l49 lab=sense1}
C {devices/lab_pin.sym} 280 390 0 0 {name=l50 lab=inn}
C {devices/lab_pin.sym} 320 360 0 1 {name=l51 lab=csp_rep}
C {devices/lab_pin.sym} 320 390 0 1 {name=l52 lab=csp_rep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 390 0 0 {name=mp_rep_tail W=430 L=8 nf=215 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 1 {name=l53 lab=csp_rep}
C {devices/lab_pin.sym} 560 390 0 0 {name=l54 lab=vbp_tail}
C {devices/lab_pin.sym} 600 360 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 600 390 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 390 0 0 {name=ccda1_sense W=94.32 L=2 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 360 0 1 {name=l57 lab=sense1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l58 lab=sense1}
C {devices/lab_pin.sym} 880 420 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 880 390 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 390 0 0 {name=ccda1_copy W=94.32 L=2 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l61 lab=x1}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l62 lab=sense1}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 390 0 0 {name=ccda1_ref W=98.5 L=8 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l65 lab=x1_ref}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l66 lab=vbp_src}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 390 0 0 {name=ccda1_ref_cascode W=12.985 L=0.5 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l69 lab=x1}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l70 lab=vbp_cas}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l71 lab=x1_ref}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 570 0 0 {name=ccda1_diode_1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 540 0 1 {name=l73 lab=x1}
C {devices/lab_pin.sym} 280 570 0 0 {name=l74 lab=x1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 570 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 570 0 0 {name=ccda1_diode_2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 540 0 1 {name=l77 lab=x1}
C {devices/lab_pin.sym} 560 570 0 0 {name=l78 lab=x1}
C {devices/lab_pin.sym} 600 600 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 600 570 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 570 0 0 {name=ccda1_diode_3 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 540 0 1 {name=l81 lab=x1}
C {devices/lab_pin.sym} 840 570 0 0 {name=l82 lab=x1}
C {devices/lab_pin.sym} 880 600 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 880 570 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 570 0 0 {name=ccda1_diode_4 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l85 lab=x1}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l86 lab=x1}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 570 0 0 {name=ccda1_diode_5 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l89 lab=x1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l90 lab=x1}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 570 0 0 {name=ccda1_diode_6 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l93 lab=x1}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l94 lab=x1}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=ccda1_diode_7 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l97 lab=x1}
C {devices/lab_pin.sym} 280 750 0 0 {name=l98 lab=x1}
C {devices/lab_pin.sym} 320 780 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 750 0 0 {name=ccda1_diode_8 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 1 {name=l101 lab=x1}
C {devices/lab_pin.sym} 560 750 0 0 {name=l102 lab=x1}
C {devices/lab_pin.sym} 600 780 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 600 750 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 750 0 0 {name=ccda1_out_1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 1 {name=l105 lab=y1}
C {devices/lab_pin.sym} 840 750 0 0 {name=l106 lab=x1}
C {devices/lab_pin.sym} 880 780 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 880 750 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 750 0 0 {name=ccda1_out_2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 720 0 1 {name=l109 lab=y1}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l110 lab=x1}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 750 0 0 {name=ccda1_out_3 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l113 lab=y1}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l114 lab=x1}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 750 0 0 {name=ccda1_out_4 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l117 lab=y1}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l118 lab=x1}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 930 0 0 {name=ccda1_out_5 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 900 0 1 {name=l121 lab=y1}
C {devices/lab_pin.sym} 280 930 0 0 {name=l122 lab=x1}
C {devices/lab_pin.sym} 320 960 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 930 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 930 0 0 {name=ccda1_out_6 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 900 0 1 {name=l125 lab=y1}
C {devices/lab_pin.sym} 560 930 0 0 {name=l126 lab=x1}
C {devices/lab_pin.sym} 600 960 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 600 930 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 930 0 0 {name=ccda1_out_7 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 900 0 1 {name=l129 lab=y1}
C {devices/lab_pin.sym} 840 930 0 0 {name=l130 lab=x1}
C {devices/lab_pin.sym} 880 960 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 880 930 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 930 0 0 {name=ccda1_out_8 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l133 lab=y1}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l134 lab=x1}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 930 0 0 {name=ccda1_out_9 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 900 0 1 {name=l137 lab=y1}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l138 lab=x1}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 930 0 0 {name=ccda1_out_10 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l141 lab=y1}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l142 lab=x1}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1110 0 0 {name=ccda1_out_11 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l145 lab=y1}
C {devices/lab_pin.sym} 280 1110 0 0 {name=l146 lab=x1}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1110 0 0 {name=ccda1_out_12 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1080 0 1 {name=l149 lab=y1}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l150 lab=x1}
C {devices/lab_pin.sym} 600 1140 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 600 1110 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1110 0 0 {name=ccda1_out_13 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1080 0 1 {name=l153 lab=y1}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l154 lab=x1}
C {devices/lab_pin.sym} 880 1140 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 880 1110 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1110 0 0 {name=ccda1_out_14 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1080 0 1 {name=l157 lab=y1}
C {devices/lab_pin.sym} 1120 1110 0 0 {name=l158 lab=x1}
C {devices/lab_pin.sym} 1160 1140 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1160 1110 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1110 0 0 {name=ccda1_out_15 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1080 0 1 {name=l161 lab=y1}
C {devices/lab_pin.sym} 1400 1110 0 0 {name=l162 lab=x1}
C {devices/lab_pin.sym} 1440 1140 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1440 1110 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1110 0 0 {name=ccda1_out_16 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l165 lab=y1}
C {devices/lab_pin.sym} 1680 1110 0 0 {name=l166 lab=x1}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1290 0 0 {name=ccda1_out_17 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l169 lab=y1}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l170 lab=x1}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1290 0 0 {name=ccda1_out_18 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1260 0 1 {name=l173 lab=y1}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l174 lab=x1}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 600 1290 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1290 0 0 {name=ccda1_out_19 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1260 0 1 {name=l177 lab=y1}
C {devices/lab_pin.sym} 840 1290 0 0 {name=l178 lab=x1}
C {devices/lab_pin.sym} 880 1320 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 880 1290 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1290 0 0 {name=ccda1_out_20 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1260 0 1 {name=l181 lab=y1}
C {devices/lab_pin.sym} 1120 1290 0 0 {name=l182 lab=x1}
C {devices/lab_pin.sym} 1160 1320 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1160 1290 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1290 0 0 {name=ccda1_out_21 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1260 0 1 {name=l185 lab=y1}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l186 lab=x1}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1290 0 0 {name=ccda1_out_22 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l189 lab=y1}
C {devices/lab_pin.sym} 1680 1290 0 0 {name=l190 lab=x1}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1470 0 0 {name=ccda1_out_23 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l193 lab=y1}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l194 lab=x1}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1470 0 0 {name=ccda1_out_24 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l197 lab=y1}
C {devices/lab_pin.sym} 560 1470 0 0 {name=l198 lab=x1}
C {devices/lab_pin.sym} 600 1500 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1470 0 0 {name=ccda1_out_25 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1440 0 1 {name=l201 lab=y1}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l202 lab=x1}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1470 0 0 {name=ccda1_out_26 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1440 0 1 {name=l205 lab=y1}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l206 lab=x1}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1470 0 0 {name=ccda1_out_27 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l209 lab=y1}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l210 lab=x1}
C {devices/lab_pin.sym} 1440 1500 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1470 0 0 {name=ccda1_out_28 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l213 lab=y1}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l214 lab=x1}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1650 0 0 {name=ccda1_cascode W=9.625 L=0.5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l217 lab=csn}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l218 lab=vbn_cas}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l219 lab=y1}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1650 0 0 {name=ccda2_sense W=654.36 L=2 nf=328 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l221 lab=sense2}
C {devices/lab_pin.sym} 560 1650 0 0 {name=l222 lab=sense2}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 600 1650 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1650 0 0 {name=ccda2_copy W=654.36 L=2 nf=328 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1680 0 1 {name=l225 lab=x2}
C {devices/lab_pin.sym} 840 1650 0 0 {name=l226 lab=sense2}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 880 1650 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1650 0 0 {name=ccda2_ref W=12.705 L=8 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1620 0 1 {name=l229 lab=x2_ref}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l230 lab=vbn_src}
C {devices/lab_pin.sym} 1160 1680 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1160 1650 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1650 0 0 {name=ccda2_ref_cascode W=2.75 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1620 0 1 {name=l233 lab=x2}
C {devices/lab_pin.sym} 1400 1650 0 0 {name=l234 lab=vbn_cas}
C {devices/lab_pin.sym} 1440 1680 0 1 {name=l235 lab=x2_ref}
C {devices/lab_pin.sym} 1440 1650 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1650 0 0 {name=ccda2_diode_1 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1680 0 1 {name=l237 lab=x2}
C {devices/lab_pin.sym} 1680 1650 0 0 {name=l238 lab=x2}
C {devices/lab_pin.sym} 1720 1620 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1830 0 0 {name=ccda2_diode_2 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l241 lab=x2}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l242 lab=x2}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1830 0 0 {name=ccda2_out_1 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1860 0 1 {name=l245 lab=y2}
C {devices/lab_pin.sym} 560 1830 0 0 {name=l246 lab=x2}
C {devices/lab_pin.sym} 600 1800 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1830 0 0 {name=ccda2_out_2 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1860 0 1 {name=l249 lab=y2}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l250 lab=x2}
C {devices/lab_pin.sym} 880 1800 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 880 1830 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1830 0 0 {name=ccda2_out_3 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1860 0 1 {name=l253 lab=y2}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l254 lab=x2}
C {devices/lab_pin.sym} 1160 1800 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1830 0 0 {name=ccda2_out_4 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1860 0 1 {name=l257 lab=y2}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l258 lab=x2}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1830 0 0 {name=ccda2_out_5 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1860 0 1 {name=l261 lab=y2}
C {devices/lab_pin.sym} 1680 1830 0 0 {name=l262 lab=x2}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2010 0 0 {name=ccda2_out_6 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2040 0 1 {name=l265 lab=y2}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l266 lab=x2}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2010 0 0 {name=ccda2_out_7 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2040 0 1 {name=l269 lab=y2}
C {devices/lab_pin.sym} 560 2010 0 0 {name=l270 lab=x2}
C {devices/lab_pin.sym} 600 1980 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 600 2010 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2010 0 0 {name=ccda2_out_8 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2040 0 1 {name=l273 lab=y2}
C {devices/lab_pin.sym} 840 2010 0 0 {name=l274 lab=x2}
C {devices/lab_pin.sym} 880 1980 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 880 2010 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2010 0 0 {name=ccda2_out_9 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2040 0 1 {name=l277 lab=y2}
C {devices/lab_pin.sym} 1120 2010 0 0 {name=l278 lab=x2}
C {devices/lab_pin.sym} 1160 1980 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1160 2010 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2010 0 0 {name=ccda2_out_10 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2040 0 1 {name=l281 lab=y2}
C {devices/lab_pin.sym} 1400 2010 0 0 {name=l282 lab=x2}
C {devices/lab_pin.sym} 1440 1980 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1440 2010 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2010 0 0 {name=ccda2_out_11 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2040 0 1 {name=l285 lab=y2}
C {devices/lab_pin.sym} 1680 2010 0 0 {name=l286 lab=x2}
C {devices/lab_pin.sym} 1720 1980 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1720 2010 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2190 0 0 {name=ccda2_out_12 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l289 lab=y2}
C {devices/lab_pin.sym} 280 2190 0 0 {name=l290 lab=x2}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2190 0 0 {name=ccda2_out_13 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l293 lab=y2}
C {devices/lab_pin.sym} 560 2190 0 0 {name=l294 lab=x2}
C {devices/lab_pin.sym} 600 2160 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 600 2190 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2190 0 0 {name=ccda2_out_14 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2220 0 1 {name=l297 lab=y2}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l298 lab=x2}
C {devices/lab_pin.sym} 880 2160 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 880 2190 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2190 0 0 {name=ccda2_out_15 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2220 0 1 {name=l301 lab=y2}
C {devices/lab_pin.sym} 1120 2190 0 0 {name=l302 lab=x2}
C {devices/lab_pin.sym} 1160 2160 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1160 2190 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2190 0 0 {name=ccda2_out_16 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2220 0 1 {name=l305 lab=y2}
C {devices/lab_pin.sym} 1400 2190 0 0 {name=l306 lab=x2}
C {devices/lab_pin.sym} 1440 2160 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1440 2190 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2190 0 0 {name=ccda2_out_17 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2220 0 1 {name=l309 lab=y2}
C {devices/lab_pin.sym} 1680 2190 0 0 {name=l310 lab=x2}
C {devices/lab_pin.sym} 1720 2160 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1720 2190 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2370 0 0 {name=ccda2_out_18 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l313 lab=y2}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l314 lab=x2}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2370 0 0 {name=ccda2_out_19 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2400 0 1 {name=l317 lab=y2}
C {devices/lab_pin.sym} 560 2370 0 0 {name=l318 lab=x2}
C {devices/lab_pin.sym} 600 2340 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2370 0 0 {name=ccda2_out_20 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2400 0 1 {name=l321 lab=y2}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l322 lab=x2}
C {devices/lab_pin.sym} 880 2340 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 880 2370 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2370 0 0 {name=ccda2_out_21 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2400 0 1 {name=l325 lab=y2}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l326 lab=x2}
C {devices/lab_pin.sym} 1160 2340 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1160 2370 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2370 0 0 {name=ccda2_out_22 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2400 0 1 {name=l329 lab=y2}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l330 lab=x2}
C {devices/lab_pin.sym} 1440 2340 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2370 0 0 {name=ccda2_out_23 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2400 0 1 {name=l333 lab=y2}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l334 lab=x2}
C {devices/lab_pin.sym} 1720 2340 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2550 0 0 {name=ccda2_out_24 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l337 lab=y2}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l338 lab=x2}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2550 0 0 {name=ccda2_out_25 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2580 0 1 {name=l341 lab=y2}
C {devices/lab_pin.sym} 560 2550 0 0 {name=l342 lab=x2}
C {devices/lab_pin.sym} 600 2520 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 600 2550 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2550 0 0 {name=ccda2_out_26 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2580 0 1 {name=l345 lab=y2}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l346 lab=x2}
C {devices/lab_pin.sym} 880 2520 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 880 2550 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2550 0 0 {name=ccda2_out_27 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2580 0 1 {name=l349 lab=y2}
C {devices/lab_pin.sym} 1120 2550 0 0 {name=l350 lab=x2}
C {devices/lab_pin.sym} 1160 2520 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1160 2550 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2550 0 0 {name=ccda2_out_28 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2580 0 1 {name=l353 lab=y2}
C {devices/lab_pin.sym} 1400 2550 0 0 {name=l354 lab=x2}
C {devices/lab_pin.sym} 1440 2520 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1440 2550 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2550 0 0 {name=ccda2_out_29 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2580 0 1 {name=l357 lab=y2}
C {devices/lab_pin.sym} 1680 2550 0 0 {name=l358 lab=x2}
C {devices/lab_pin.sym} 1720 2520 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 1720 2550 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2730 0 0 {name=ccda2_out_30 W=4.02 L=2 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2760 0 1 {name=l361 lab=y2}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l362 lab=x2}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2730 0 0 {name=ccda2_cascode W=195.02 L=0.5 nf=98 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2760 0 1 {name=l365 lab=csp}
C {devices/lab_pin.sym} 560 2730 0 0 {name=l366 lab=vbp_cas}
C {devices/lab_pin.sym} 600 2700 0 1 {name=l367 lab=y2}
C {devices/lab_pin.sym} 600 2730 0 1 {name=l368 lab=vdd}
