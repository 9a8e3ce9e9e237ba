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
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=trim4}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=trim5}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=fold_na}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=fold_nb}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vbp_dac}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 30 0 0 {name=dac_0_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l1 lab=dac_0}
C {devices/lab_pin.sym} 280 30 0 0 {name=l2 lab=vbp_dac}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 30 0 0 {name=dac_0_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 60 0 1 {name=l5 lab=trim0_b}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 lab=trim0}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 30 0 0 {name=dac_0_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l9 lab=trim0_b}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=trim0}
C {devices/lab_pin.sym} 880 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 30 0 0 {name=dac_0_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l13 lab=fold_na}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l14 lab=trim0_b}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l15 lab=dac_0}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 30 0 0 {name=dac_0_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=trim0}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l19 lab=dac_0}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 30 0 0 {name=dac_1_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l21 lab=dac_1}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 210 0 0 {name=dac_1_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 240 0 1 {name=l25 lab=dac_1}
C {devices/lab_pin.sym} 280 210 0 0 {name=l26 lab=vbp_dac}
C {devices/lab_pin.sym} 320 180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 210 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 210 0 0 {name=dac_1_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 240 0 1 {name=l29 lab=trim1_b}
C {devices/lab_pin.sym} 560 210 0 0 {name=l30 lab=trim1}
C {devices/lab_pin.sym} 600 180 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 600 210 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 210 0 0 {name=dac_1_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 1 {name=l33 lab=trim1_b}
C {devices/lab_pin.sym} 840 210 0 0 {name=l34 lab=trim1}
C {devices/lab_pin.sym} 880 240 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 210 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 210 0 0 {name=dac_1_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l37 lab=fold_na}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l38 lab=trim1_b}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l39 lab=dac_1}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 210 0 0 {name=dac_1_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l42 lab=trim1}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l43 lab=dac_1}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 210 0 0 {name=dac_2_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l45 lab=dac_2}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l46 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 390 0 0 {name=dac_2_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l49 lab=dac_2}
C {devices/lab_pin.sym} 280 390 0 0 {name=l50 lab=vbp_dac}
C {devices/lab_pin.sym} 320 360 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 390 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 390 0 0 {name=dac_2_unit_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 1 {name=l53 lab=dac_2}
C {devices/lab_pin.sym} 560 390 0 0 {name=l54 lab=vbp_dac}
C {devices/lab_pin.sym} 600 360 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 600 390 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 390 0 0 {name=dac_2_unit_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 420 0 1 {name=l57 lab=dac_2}
C {devices/lab_pin.sym} 840 390 0 0 {name=l58 lab=vbp_dac}
C {devices/lab_pin.sym} 880 360 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 880 390 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 390 0 0 {name=dac_2_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l61 lab=trim2_b}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l62 lab=trim2}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 390 0 0 {name=dac_2_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l65 lab=trim2_b}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l66 lab=trim2}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 390 0 0 {name=dac_2_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l69 lab=fold_na}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l70 lab=trim2_b}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l71 lab=dac_2}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 570 0 0 {name=dac_2_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 600 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 280 570 0 0 {name=l74 lab=trim2}
C {devices/lab_pin.sym} 320 540 0 1 {name=l75 lab=dac_2}
C {devices/lab_pin.sym} 320 570 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 570 0 0 {name=dac_3_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 600 0 1 {name=l77 lab=dac_3}
C {devices/lab_pin.sym} 560 570 0 0 {name=l78 lab=vbp_dac}
C {devices/lab_pin.sym} 600 540 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 600 570 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 570 0 0 {name=dac_3_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 600 0 1 {name=l81 lab=dac_3}
C {devices/lab_pin.sym} 840 570 0 0 {name=l82 lab=vbp_dac}
C {devices/lab_pin.sym} 880 540 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 880 570 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 570 0 0 {name=dac_3_unit_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l85 lab=dac_3}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l86 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 570 0 0 {name=dac_3_unit_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l89 lab=dac_3}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l90 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 570 0 0 {name=dac_3_unit_5 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l93 lab=dac_3}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l94 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=dac_3_unit_6 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 780 0 1 {name=l97 lab=dac_3}
C {devices/lab_pin.sym} 280 750 0 0 {name=l98 lab=vbp_dac}
C {devices/lab_pin.sym} 320 720 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 750 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 750 0 0 {name=dac_3_unit_7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 780 0 1 {name=l101 lab=dac_3}
C {devices/lab_pin.sym} 560 750 0 0 {name=l102 lab=vbp_dac}
C {devices/lab_pin.sym} 600 720 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 600 750 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 750 0 0 {name=dac_3_unit_8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 780 0 1 {name=l105 lab=dac_3}
C {devices/lab_pin.sym} 840 750 0 0 {name=l106 lab=vbp_dac}
C {devices/lab_pin.sym} 880 720 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 880 750 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 750 0 0 {name=dac_3_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l109 lab=trim3_b}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l110 lab=trim3}
C {devices/lab_pin.sym} 1160 720 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 750 0 0 {name=dac_3_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l113 lab=trim3_b}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l114 lab=trim3}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 750 0 0 {name=dac_3_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l117 lab=fold_na}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l118 lab=trim3_b}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l119 lab=dac_3}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 930 0 0 {name=dac_3_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 960 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 280 930 0 0 {name=l122 lab=trim3}
C {devices/lab_pin.sym} 320 900 0 1 {name=l123 lab=dac_3}
C {devices/lab_pin.sym} 320 930 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 930 0 0 {name=dac_4_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 960 0 1 {name=l125 lab=dac_4}
C {devices/lab_pin.sym} 560 930 0 0 {name=l126 lab=vbp_dac}
C {devices/lab_pin.sym} 600 900 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 600 930 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 930 0 0 {name=dac_4_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 960 0 1 {name=l129 lab=dac_4}
C {devices/lab_pin.sym} 840 930 0 0 {name=l130 lab=vbp_dac}
C {devices/lab_pin.sym} 880 900 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 880 930 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 930 0 0 {name=dac_4_unit_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l133 lab=dac_4}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l134 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 930 0 0 {name=dac_4_unit_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l137 lab=dac_4}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l138 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 900 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 930 0 0 {name=dac_4_unit_5 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l141 lab=dac_4}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l142 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1110 0 0 {name=dac_4_unit_6 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l145 lab=dac_4}
C {devices/lab_pin.sym} 280 1110 0 0 {name=l146 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1110 0 0 {name=dac_4_unit_7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1140 0 1 {name=l149 lab=dac_4}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l150 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1080 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 600 1110 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1110 0 0 {name=dac_4_unit_8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1140 0 1 {name=l153 lab=dac_4}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l154 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1080 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 880 1110 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1110 0 0 {name=dac_4_unit_9 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1140 0 1 {name=l157 lab=dac_4}
C {devices/lab_pin.sym} 1120 1110 0 0 {name=l158 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1080 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1160 1110 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1110 0 0 {name=dac_4_unit_10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1140 0 1 {name=l161 lab=dac_4}
C {devices/lab_pin.sym} 1400 1110 0 0 {name=l162 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1080 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1440 1110 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1110 0 0 {name=dac_4_unit_11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l165 lab=dac_4}
C {devices/lab_pin.sym} 1680 1110 0 0 {name=l166 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1290 0 0 {name=dac_4_unit_12 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l169 lab=dac_4}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l170 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1290 0 0 {name=dac_4_unit_13 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l173 lab=dac_4}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l174 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1260 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 600 1290 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1290 0 0 {name=dac_4_unit_14 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1320 0 1 {name=l177 lab=dac_4}
C {devices/lab_pin.sym} 840 1290 0 0 {name=l178 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1260 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 880 1290 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1290 0 0 {name=dac_4_unit_15 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1320 0 1 {name=l181 lab=dac_4}
C {devices/lab_pin.sym} 1120 1290 0 0 {name=l182 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1260 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1160 1290 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1290 0 0 {name=dac_4_unit_16 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1320 0 1 {name=l185 lab=dac_4}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l186 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1260 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1440 1290 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1290 0 0 {name=dac_4_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l189 lab=trim4_b}
C {devices/lab_pin.sym} 1680 1290 0 0 {name=l190 lab=trim4}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1470 0 0 {name=dac_4_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l193 lab=trim4_b}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l194 lab=trim4}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1470 0 0 {name=dac_4_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1500 0 1 {name=l197 lab=fold_na}
C {devices/lab_pin.sym} 560 1470 0 0 {name=l198 lab=trim4_b}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l199 lab=dac_4}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1470 0 0 {name=dac_4_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l202 lab=trim4}
C {devices/lab_pin.sym} 880 1440 0 1 {name=l203 lab=dac_4}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1470 0 0 {name=dac_5_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l205 lab=dac_5}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l206 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1440 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1470 0 0 {name=dac_5_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1500 0 1 {name=l209 lab=dac_5}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l210 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1470 0 0 {name=dac_5_unit_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l213 lab=dac_5}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l214 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1650 0 0 {name=dac_5_unit_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l217 lab=dac_5}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l218 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1650 0 0 {name=dac_5_unit_5 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l221 lab=dac_5}
C {devices/lab_pin.sym} 560 1650 0 0 {name=l222 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 600 1650 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1650 0 0 {name=dac_5_unit_6 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1680 0 1 {name=l225 lab=dac_5}
C {devices/lab_pin.sym} 840 1650 0 0 {name=l226 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 880 1650 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1650 0 0 {name=dac_5_unit_7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1680 0 1 {name=l229 lab=dac_5}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l230 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1620 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1160 1650 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1650 0 0 {name=dac_5_unit_8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1680 0 1 {name=l233 lab=dac_5}
C {devices/lab_pin.sym} 1400 1650 0 0 {name=l234 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1620 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1440 1650 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1650 0 0 {name=dac_5_unit_9 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1680 0 1 {name=l237 lab=dac_5}
C {devices/lab_pin.sym} 1680 1650 0 0 {name=l238 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1620 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1830 0 0 {name=dac_5_unit_10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l241 lab=dac_5}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l242 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 1830 0 0 {name=dac_5_unit_11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1860 0 1 {name=l245 lab=dac_5}
C {devices/lab_pin.sym} 560 1830 0 0 {name=l246 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1800 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1830 0 0 {name=dac_5_unit_12 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 1860 0 1 {name=l249 lab=dac_5}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l250 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1800 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 880 1830 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1830 0 0 {name=dac_5_unit_13 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1860 0 1 {name=l253 lab=dac_5}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l254 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1800 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1830 0 0 {name=dac_5_unit_14 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 1860 0 1 {name=l257 lab=dac_5}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l258 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1830 0 0 {name=dac_5_unit_15 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1860 0 1 {name=l261 lab=dac_5}
C {devices/lab_pin.sym} 1680 1830 0 0 {name=l262 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2010 0 0 {name=dac_5_unit_16 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2040 0 1 {name=l265 lab=dac_5}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l266 lab=vbp_dac}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2010 0 0 {name=dac_5_unit_17 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2040 0 1 {name=l269 lab=dac_5}
C {devices/lab_pin.sym} 560 2010 0 0 {name=l270 lab=vbp_dac}
C {devices/lab_pin.sym} 600 1980 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 600 2010 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2010 0 0 {name=dac_5_unit_18 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2040 0 1 {name=l273 lab=dac_5}
C {devices/lab_pin.sym} 840 2010 0 0 {name=l274 lab=vbp_dac}
C {devices/lab_pin.sym} 880 1980 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 880 2010 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2010 0 0 {name=dac_5_unit_19 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2040 0 1 {name=l277 lab=dac_5}
C {devices/lab_pin.sym} 1120 2010 0 0 {name=l278 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 1980 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1160 2010 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2010 0 0 {name=dac_5_unit_20 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2040 0 1 {name=l281 lab=dac_5}
C {devices/lab_pin.sym} 1400 2010 0 0 {name=l282 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 1980 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1440 2010 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2010 0 0 {name=dac_5_unit_21 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2040 0 1 {name=l285 lab=dac_5}
C {devices/lab_pin.sym} 1680 2010 0 0 {name=l286 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 1980 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1720 2010 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2190 0 0 {name=dac_5_unit_22 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l289 lab=dac_5}
C {devices/lab_pin.sym} 280 2190 0 0 {name=l290 lab=vbp_dac}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2190 0 0 {name=dac_5_unit_23 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l293 lab=dac_5}
C {devices/lab_pin.sym} 560 2190 0 0 {name=l294 lab=vbp_dac}
C {devices/lab_pin.sym} 600 2160 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 600 2190 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2190 0 0 {name=dac_5_unit_24 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2220 0 1 {name=l297 lab=dac_5}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l298 lab=vbp_dac}
C {devices/lab_pin.sym} 880 2160 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 880 2190 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2190 0 0 {name=dac_5_unit_25 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2220 0 1 {name=l301 lab=dac_5}
C {devices/lab_pin.sym} 1120 2190 0 0 {name=l302 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 2160 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1160 2190 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2190 0 0 {name=dac_5_unit_26 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2220 0 1 {name=l305 lab=dac_5}
C {devices/lab_pin.sym} 1400 2190 0 0 {name=l306 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 2160 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1440 2190 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2190 0 0 {name=dac_5_unit_27 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2220 0 1 {name=l309 lab=dac_5}
C {devices/lab_pin.sym} 1680 2190 0 0 {name=l310 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 2160 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1720 2190 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2370 0 0 {name=dac_5_unit_28 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l313 lab=dac_5}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l314 lab=vbp_dac}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2370 0 0 {name=dac_5_unit_29 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2400 0 1 {name=l317 lab=dac_5}
C {devices/lab_pin.sym} 560 2370 0 0 {name=l318 lab=vbp_dac}
C {devices/lab_pin.sym} 600 2340 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2370 0 0 {name=dac_5_unit_30 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2400 0 1 {name=l321 lab=dac_5}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l322 lab=vbp_dac}
C {devices/lab_pin.sym} 880 2340 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 880 2370 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2370 0 0 {name=dac_5_unit_31 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2400 0 1 {name=l325 lab=dac_5}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l326 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 2340 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1160 2370 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2370 0 0 {name=dac_5_unit_32 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2400 0 1 {name=l329 lab=dac_5}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l330 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 2340 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2370 0 0 {name=dac_5_inverter_p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2400 0 1 {name=l333 lab=trim5_b}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l334 lab=trim5}
C {devices/lab_pin.sym} 1720 2340 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2550 0 0 {name=dac_5_inverter_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l337 lab=trim5_b}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l338 lab=trim5}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2550 0 0 {name=dac_5_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2580 0 1 {name=l341 lab=fold_na}
C {devices/lab_pin.sym} 560 2550 0 0 {name=l342 lab=trim5_b}
C {devices/lab_pin.sym} 600 2520 0 1 {name=l343 lab=dac_5}
C {devices/lab_pin.sym} 600 2550 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2550 0 0 {name=dac_5_off W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2580 0 1 {name=l345 lab=vss}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l346 lab=trim5}
C {devices/lab_pin.sym} 880 2520 0 1 {name=l347 lab=dac_5}
C {devices/lab_pin.sym} 880 2550 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2550 0 0 {name=dac_fixed_unit_1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2580 0 1 {name=l349 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 2550 0 0 {name=l350 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 2520 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1160 2550 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2550 0 0 {name=dac_fixed_unit_2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2580 0 1 {name=l353 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 2550 0 0 {name=l354 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 2520 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1440 2550 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2550 0 0 {name=dac_fixed_unit_3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2580 0 1 {name=l357 lab=dac_fixed}
C {devices/lab_pin.sym} 1680 2550 0 0 {name=l358 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 2520 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 1720 2550 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2730 0 0 {name=dac_fixed_unit_4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2760 0 1 {name=l361 lab=dac_fixed}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l362 lab=vbp_dac}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2730 0 0 {name=dac_fixed_unit_5 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2760 0 1 {name=l365 lab=dac_fixed}
C {devices/lab_pin.sym} 560 2730 0 0 {name=l366 lab=vbp_dac}
C {devices/lab_pin.sym} 600 2700 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 600 2730 0 1 {name=l368 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2730 0 0 {name=dac_fixed_unit_6 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2760 0 1 {name=l369 lab=dac_fixed}
C {devices/lab_pin.sym} 840 2730 0 0 {name=l370 lab=vbp_dac}
C {devices/lab_pin.sym} 880 2700 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 880 2730 0 1 {name=l372 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2730 0 0 {name=dac_fixed_unit_7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2760 0 1 {name=l373 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 2730 0 0 {name=l374 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 2700 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 1160 2730 0 1 {name=l376 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2730 0 0 {name=dac_fixed_unit_8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2760 0 1 {name=l377 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l378 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 2700 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 1440 2730 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2730 0 0 {name=dac_fixed_unit_9 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2760 0 1 {name=l381 lab=dac_fixed}
C {devices/lab_pin.sym} 1680 2730 0 0 {name=l382 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 2700 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 1720 2730 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2910 0 0 {name=dac_fixed_unit_10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2940 0 1 {name=l385 lab=dac_fixed}
C {devices/lab_pin.sym} 280 2910 0 0 {name=l386 lab=vbp_dac}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 2910 0 0 {name=dac_fixed_unit_11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 2940 0 1 {name=l389 lab=dac_fixed}
C {devices/lab_pin.sym} 560 2910 0 0 {name=l390 lab=vbp_dac}
C {devices/lab_pin.sym} 600 2880 0 1 {name=l391 lab=vdd}
C {devices/lab_pin.sym} 600 2910 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2910 0 0 {name=dac_fixed_unit_12 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 2940 0 1 {name=l393 lab=dac_fixed}
C {devices/lab_pin.sym} 840 2910 0 0 {name=l394 lab=vbp_dac}
C {devices/lab_pin.sym} 880 2880 0 1 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 880 2910 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2910 0 0 {name=dac_fixed_unit_13 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2940 0 1 {name=l397 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 2910 0 0 {name=l398 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 2880 0 1 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 1160 2910 0 1 {name=l400 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2910 0 0 {name=dac_fixed_unit_14 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 2940 0 1 {name=l401 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 2910 0 0 {name=l402 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 2880 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1440 2910 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2910 0 0 {name=dac_fixed_unit_15 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2940 0 1 {name=l405 lab=dac_fixed}
C {devices/lab_pin.sym} 1680 2910 0 0 {name=l406 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 2880 0 1 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 1720 2910 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3090 0 0 {name=dac_fixed_unit_16 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3120 0 1 {name=l409 lab=dac_fixed}
C {devices/lab_pin.sym} 280 3090 0 0 {name=l410 lab=vbp_dac}
C {devices/lab_pin.sym} 320 3060 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 320 3090 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 3090 0 0 {name=dac_fixed_unit_17 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 3120 0 1 {name=l413 lab=dac_fixed}
C {devices/lab_pin.sym} 560 3090 0 0 {name=l414 lab=vbp_dac}
C {devices/lab_pin.sym} 600 3060 0 1 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 600 3090 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 3090 0 0 {name=dac_fixed_unit_18 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 3120 0 1 {name=l417 lab=dac_fixed}
C {devices/lab_pin.sym} 840 3090 0 0 {name=l418 lab=vbp_dac}
C {devices/lab_pin.sym} 880 3060 0 1 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 880 3090 0 1 {name=l420 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3090 0 0 {name=dac_fixed_unit_19 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 3120 0 1 {name=l421 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 3090 0 0 {name=l422 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 3060 0 1 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 1160 3090 0 1 {name=l424 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 3090 0 0 {name=dac_fixed_unit_20 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 3120 0 1 {name=l425 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 3090 0 0 {name=l426 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 3060 0 1 {name=l427 lab=vdd}
C {devices/lab_pin.sym} 1440 3090 0 1 {name=l428 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3090 0 0 {name=dac_fixed_unit_21 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3120 0 1 {name=l429 lab=dac_fixed}
C {devices/lab_pin.sym} 1680 3090 0 0 {name=l430 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 3060 0 1 {name=l431 lab=vdd}
C {devices/lab_pin.sym} 1720 3090 0 1 {name=l432 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3270 0 0 {name=dac_fixed_unit_22 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3300 0 1 {name=l433 lab=dac_fixed}
C {devices/lab_pin.sym} 280 3270 0 0 {name=l434 lab=vbp_dac}
C {devices/lab_pin.sym} 320 3240 0 1 {name=l435 lab=vdd}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l436 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 3270 0 0 {name=dac_fixed_unit_23 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 3300 0 1 {name=l437 lab=dac_fixed}
C {devices/lab_pin.sym} 560 3270 0 0 {name=l438 lab=vbp_dac}
C {devices/lab_pin.sym} 600 3240 0 1 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 600 3270 0 1 {name=l440 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 3270 0 0 {name=dac_fixed_unit_24 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 3300 0 1 {name=l441 lab=dac_fixed}
C {devices/lab_pin.sym} 840 3270 0 0 {name=l442 lab=vbp_dac}
C {devices/lab_pin.sym} 880 3240 0 1 {name=l443 lab=vdd}
C {devices/lab_pin.sym} 880 3270 0 1 {name=l444 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3270 0 0 {name=dac_fixed_unit_25 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 3300 0 1 {name=l445 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 3270 0 0 {name=l446 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 3240 0 1 {name=l447 lab=vdd}
C {devices/lab_pin.sym} 1160 3270 0 1 {name=l448 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 3270 0 0 {name=dac_fixed_unit_26 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 3300 0 1 {name=l449 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 3270 0 0 {name=l450 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 3240 0 1 {name=l451 lab=vdd}
C {devices/lab_pin.sym} 1440 3270 0 1 {name=l452 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3270 0 0 {name=dac_fixed_unit_27 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3300 0 1 {name=l453 lab=dac_fixed}
C {devices/lab_pin.sym} 1680 3270 0 0 {name=l454 lab=vbp_dac}
C {devices/lab_pin.sym} 1720 3240 0 1 {name=l455 lab=vdd}
C {devices/lab_pin.sym} 1720 3270 0 1 {name=l456 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3450 0 0 {name=dac_fixed_unit_28 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3480 0 1 {name=l457 lab=dac_fixed}
C {devices/lab_pin.sym} 280 3450 0 0 {name=l458 lab=vbp_dac}
C {devices/lab_pin.sym} 320 3420 0 1 {name=l459 lab=vdd}
C {devices/lab_pin.sym} 320 3450 0 1 {name=l460 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 3450 0 0 {name=dac_fixed_unit_29 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 3480 0 1 {name=l461 lab=dac_fixed}
C {devices/lab_pin.sym} 560 3450 0 0 {name=l462 lab=vbp_dac}
C {devices/lab_pin.sym} 600 3420 0 1 {name=l463 lab=vdd}
C {devices/lab_pin.sym} 600 3450 0 1 {name=l464 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 3450 0 0 {name=dac_fixed_unit_30 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 3480 0 1 {name=l465 lab=dac_fixed}
C {devices/lab_pin.sym} 840 3450 0 0 {name=l466 lab=vbp_dac}
C {devices/lab_pin.sym} 880 3420 0 1 {name=l467 lab=vdd}
C {devices/lab_pin.sym} 880 3450 0 1 {name=l468 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3450 0 0 {name=dac_fixed_unit_31 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 3480 0 1 {name=l469 lab=dac_fixed}
C {devices/lab_pin.sym} 1120 3450 0 0 {name=l470 lab=vbp_dac}
C {devices/lab_pin.sym} 1160 3420 0 1 {name=l471 lab=vdd}
C {devices/lab_pin.sym} 1160 3450 0 1 {name=l472 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 3450 0 0 {name=dac_fixed_unit_32 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 3480 0 1 {name=l473 lab=dac_fixed}
C {devices/lab_pin.sym} 1400 3450 0 0 {name=l474 lab=vbp_dac}
C {devices/lab_pin.sym} 1440 3420 0 1 {name=l475 lab=vdd}
C {devices/lab_pin.sym} 1440 3450 0 1 {name=l476 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3450 0 0 {name=dac_fixed_on W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3480 0 1 {name=l477 lab=fold_nb}
C {devices/lab_pin.sym} 1680 3450 0 0 {name=l478 lab=vss}
C {devices/lab_pin.sym} 1720 3420 0 1 {name=l479 lab=dac_fixed}
C {devices/lab_pin.sym} 1720 3450 0 1 {name=l480 lab=vdd}
