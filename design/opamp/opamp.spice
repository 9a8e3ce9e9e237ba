* opamp: written by design/opamp/write_netlist.py from design/opamp/sizing.toml, do not edit

.subckt opamp_bias vdd vss vbn_tail vbn_tail_cas vbn_src vbn_cas vbn_fold_cas vbp_tail vbp_src vbp_fold vbp_cas vbp_fold_cas vbp_dac
* beta multiplier: one unit as the diode, four over the resistor
Xmp_beta_a nbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57.855 L=8 nf=29
Xmp_beta_b pbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57.855 L=8 nf=29
Xmn_beta_diode nbeta nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=26.25 L=8 nf=14
Xmn_beta_leg_1 pbeta nbeta beta_r vss sky130_fd_pr__nfet_01v8_lvt W=26.25 L=8 nf=14
Xmn_beta_leg_2 pbeta nbeta beta_r vss sky130_fd_pr__nfet_01v8_lvt W=26.25 L=8 nf=14
Xmn_beta_leg_3 pbeta nbeta beta_r vss sky130_fd_pr__nfet_01v8_lvt W=26.25 L=8 nf=14
Xmn_beta_leg_4 pbeta nbeta beta_r vss sky130_fd_pr__nfet_01v8_lvt W=26.25 L=8 nf=14
Xr_beta beta_r vss vss sky130_fd_pr__res_generic_nd w=2 l=416.02
* start-up: while nbeta is low the weak inverter's output turns mn_startup on
Xmn_startup pbeta startup vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
Xmn_startup_sense startup nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4
Xmp_startup_pull_1 pull_1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
Xmp_startup_pull_2 pull_2 vss pull_1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
Xmp_startup_pull_3 pull_3 vss pull_2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
Xmp_startup_pull_4 startup vss pull_3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
* NMOS lines fed from pbeta
Xmp_line_1 vbn_tail pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.91 L=8 nf=14
Xmn_tail_reference_cascode vbn_tail vbn_tail_cas tail_reference vss sky130_fd_pr__nfet_01v8_lvt W=0.805 L=0.5 nf=1
Xmn_tail_reference tail_reference vbn_tail vss vss sky130_fd_pr__nfet_01v8_lvt W=10.675 L=4 nf=5
Xmp_line_2 vbn_src pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.91 L=8 nf=14
Xmn_source_diode vbn_src vbn_src vss vss sky130_fd_pr__nfet_01v8_lvt W=3.74 L=8 nf=2
Xmp_line_3 vbn_tail_cas pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.91 L=8 nf=14
Xtail_ncascode_diode vbn_tail_cas vbn_tail_cas tail_ncascode_r vss sky130_fd_pr__nfet_01v8_lvt W=0.805 L=0.5 nf=1
Xr_tail_ncascode tail_ncascode_r vss vss sky130_fd_pr__res_xhigh_po_0p69 l=30.44
Xmp_line_4 vbn_cas pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.91 L=8 nf=14
Xccda_ncascode_diode vbn_cas vbn_cas ccda_ncascode_r vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xr_ccda_ncascode ccda_ncascode_r vss vss sky130_fd_pr__res_xhigh_po_0p69 l=63.4
Xmp_line_5 vbn_fold_cas pbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.91 L=8 nf=14
Xfold_ncascode_diode vbn_fold_cas vbn_fold_cas fold_ncascode_r vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xr_fold_ncascode fold_ncascode_r vss vss sky130_fd_pr__res_xhigh_po_0p69 l=65.43
* PMOS lines fed from nbeta, each sink under a cascode
Xmn_line_cascode_1 vbp_tail vbn_cas line_1 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_1 line_1 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xmp_tail_diode vbp_tail vbp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=107.73 L=8 nf=54
Xmn_line_cascode_2 vbp_src vbn_cas line_2 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_2 line_2 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xmp_source_diode vbp_src vbp_src vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.95 L=8 nf=15
Xmn_line_cascode_3 vbp_fold vbn_cas line_3 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_3 line_3 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xmp_fold_diode vbp_fold vbp_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.405 L=4 nf=3
Xmn_line_cascode_4 vbp_dac vbn_cas line_4 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_4 line_4 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xdac_reference_1 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_2 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_3 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_4 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_5 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_6 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_7 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_8 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_9 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_10 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_11 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_12 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_13 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_14 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_reference_15 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xmn_line_cascode_5 vbp_cas vbn_cas line_5 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_5 line_5 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xccda_pcascode_diode vbp_cas vbp_cas ccda_pcascode_r vdd sky130_fd_pr__pfet_01v8_lvt W=3.82 L=0.5 nf=2
Xr_ccda_pcascode vdd ccda_pcascode_r vss sky130_fd_pr__res_xhigh_po_0p69 l=63.4
Xmn_line_cascode_6 vbp_fold_cas vbn_cas line_6 vss sky130_fd_pr__nfet_01v8_lvt W=0.81 L=0.5 nf=1
Xmn_line_6 line_6 nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=13.125 L=8 nf=7
Xfold_pcascode_diode vbp_fold_cas vbp_fold_cas fold_pcascode_r vdd sky130_fd_pr__pfet_01v8_lvt W=9.1 L=0.5 nf=5
Xr_fold_pcascode vdd fold_pcascode_r vss sky130_fd_pr__res_xhigh_po_0p69 l=57.06
* bypass capacitors on the cascode gate lines
Xcascode_bypass_n_1 vss vbn_tail_cas vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1
Xcascode_bypass_n_2 vss vbn_cas vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1
Xcascode_bypass_n_3 vss vbn_fold_cas vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1
Xcascode_bypass_p_1 vdd vbp_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1
Xcascode_bypass_p_2 vdd vbp_fold_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1
.ends

.subckt opamp_input vdd vss inp inn fold_na fold_nb fold_pa fold_pb vbn_tail vbn_tail_cas vbn_src vbn_cas vbp_tail vbp_src vbp_cas
* NMOS pair and its cascoded tail
Xmn_in_a fold_na inp csn vss sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
Xmn_in_b fold_nb inn csn vss sky130_fd_pr__nfet_01v8_lvt W=73.8 L=2 nf=40
Xmn_tail csn_low vbn_tail vss vss sky130_fd_pr__nfet_01v8_lvt W=170.71 L=4 nf=86
Xmn_tail_cascode csn vbn_tail_cas csn_low vss sky130_fd_pr__nfet_01v8_lvt W=12.915 L=0.5 nf=7
* PMOS pair, n-well on its common source, and its tail
Xmp_in_a fold_pa inp csp csp sky130_fd_pr__pfet_01v8_lvt W=51.68 L=1 nf=32
Xmp_in_b fold_pb inn csp csp sky130_fd_pr__pfet_01v8_lvt W=51.68 L=1 nf=32
Xmp_tail csp vbp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1722 L=8 nf=861
* NMOS replica on its own tail, drains into CCDA2
Xmn_rep_a sense2 inp csn_rep vss sky130_fd_pr__nfet_01v8_lvt W=18.45 L=2 nf=10
Xmn_rep_b sense2 inn csn_rep vss sky130_fd_pr__nfet_01v8_lvt W=18.45 L=2 nf=10
Xmn_rep_tail csn_rep_low vbn_tail vss vss sky130_fd_pr__nfet_01v8_lvt W=42.68 L=4 nf=22
Xmn_rep_tail_cascode csn_rep vbn_tail_cas csn_rep_low vss sky130_fd_pr__nfet_01v8_lvt W=3.23 L=0.5 nf=2
* PMOS replica on its own tail, drains into CCDA1
Xmp_rep_a sense1 inp csp_rep csp_rep sky130_fd_pr__pfet_01v8_lvt W=12.92 L=1 nf=8
Xmp_rep_b sense1 inn csp_rep csp_rep sky130_fd_pr__pfet_01v8_lvt W=12.92 L=1 nf=8
Xmp_rep_tail csp_rep vbp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=430 L=8 nf=215
* CCDA1: sense, copy, cascoded reference, 8:28 units, output cascode
Xccda1_sense sense1 sense1 vss vss sky130_fd_pr__nfet_01v8_lvt W=94.32 L=2 nf=48
Xccda1_copy x1 sense1 vss vss sky130_fd_pr__nfet_01v8_lvt W=94.32 L=2 nf=48
Xccda1_ref x1_ref vbp_src vdd vdd sky130_fd_pr__pfet_01v8_lvt W=98.5 L=8 nf=50
Xccda1_ref_cascode x1 vbp_cas x1_ref vdd sky130_fd_pr__pfet_01v8_lvt W=12.985 L=0.5 nf=7
Xccda1_diode_1 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_2 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_3 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_4 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_5 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_6 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_7 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_diode_8 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_1 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_2 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_3 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_4 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_5 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_6 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_7 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_8 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_9 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_10 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_11 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_12 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_13 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_14 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_15 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_16 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_17 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_18 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_19 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_20 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_21 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_22 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_23 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_24 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_25 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_26 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_27 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_out_28 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
Xccda1_cascode csn vbn_cas y1 vss sky130_fd_pr__nfet_01v8_lvt W=9.625 L=0.5 nf=5
* CCDA2: sense, copy, cascoded reference, 2:30 units, output cascode
Xccda2_sense sense2 sense2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=654.36 L=2 nf=328
Xccda2_copy x2 sense2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=654.36 L=2 nf=328
Xccda2_ref x2_ref vbn_src vss vss sky130_fd_pr__nfet_01v8_lvt W=12.705 L=8 nf=7
Xccda2_ref_cascode x2 vbn_cas x2_ref vss sky130_fd_pr__nfet_01v8_lvt W=2.75 L=0.5 nf=2
Xccda2_diode_1 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_diode_2 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_1 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_2 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_3 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_4 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_5 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_6 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_7 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_8 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_9 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_10 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_11 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_12 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_13 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_14 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_15 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_16 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_17 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_18 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_19 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_20 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_21 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_22 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_23 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_24 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_25 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_26 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_27 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_28 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_29 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_out_30 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.02 L=2 nf=3
Xccda2_cascode csp vbp_cas y2 vdd sky130_fd_pr__pfet_01v8_lvt W=195.02 L=0.5 nf=98
.ends

.subckt opamp_summing vdd vss fold_na fold_nb fold_pa fold_pb gate_p gate_n vbp_fold vbp_fold_cas vbn_fold_cas vbp_ab vbn_ab
* top folding sources and cascodes; side a is the output branch
Xmp_fold_a fold_na vbp_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt W=161.19 L=4 nf=81
Xmp_fold_b fold_nb vbp_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt W=161.19 L=4 nf=81
Xmp_fold_cascode_a gate_p vbp_fold_cas fold_na vdd sky130_fd_pr__pfet_01v8_lvt W=156.025 L=0.5 nf=79
Xmp_fold_cascode_b mirror vbp_fold_cas fold_nb vdd sky130_fd_pr__pfet_01v8_lvt W=156.025 L=0.5 nf=79
* floating class-AB control between the output devices' gates
Xmp_ab gate_n vbp_ab gate_p gate_p sky130_fd_pr__pfet_01v8_lvt W=257.355 L=0.5 nf=129
Xmn_ab gate_p vbn_ab gate_n vss sky130_fd_pr__nfet_01v8_lvt W=59.4 L=0.5 nf=30
* bottom cascodes and the mirror, whose input is side b
Xmn_fold_cascode_a gate_n vbn_fold_cas fold_pa vss sky130_fd_pr__nfet_01v8_lvt W=13.86 L=0.5 nf=7
Xmn_fold_cascode_b mirror vbn_fold_cas fold_pb vss sky130_fd_pr__nfet_01v8_lvt W=13.86 L=0.5 nf=7
Xmn_fold_a fold_pa mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=90 L=8 nf=45
Xmn_fold_b fold_pb mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=90 L=8 nf=45
.ends

.subckt opamp_classab_bias vdd vss vbp_ab vbn_ab vbn_src vbp_src
* PMOS stack: diodes matching mp_out and mp_ab over an NMOS source
Xmp_stack_out stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.995 L=0.5 nf=1
Xmp_stack_ab vbp_ab vbp_ab stack_p stack_p sky130_fd_pr__pfet_01v8_lvt W=63.52 L=0.5 nf=32
Xmn_stack_source vbp_ab vbn_src vss vss sky130_fd_pr__nfet_01v8_lvt W=7.92 L=8 nf=4
* NMOS stack: diodes matching mn_out and mn_ab under a PMOS source
Xmn_stack_out stack_n stack_n vss vss sky130_fd_pr__nfet_01v8_lvt W=1.955 L=0.5 nf=1
Xmn_stack_ab vbn_ab vbn_ab stack_n vss sky130_fd_pr__nfet_01v8_lvt W=16.64 L=0.5 nf=8
Xmp_stack_source vbn_ab vbp_src vdd vdd sky130_fd_pr__pfet_01v8_lvt W=69.475 L=8 nf=35
.ends

.subckt opamp_output vdd vss gate_p gate_n out
Xmp_out out gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=33.915 L=0.5 nf=17
Xmn_out out gate_n vss vss sky130_fd_pr__nfet_01v8_lvt W=29.325 L=0.5 nf=15
.ends

.subckt opamp_trim_dac vdd vss trim0 trim1 trim2 trim3 trim4 trim5 fold_na fold_nb vbp_dac
* bit 0: 1 units, steered into fold_na when trim0 is high, else to vss
Xdac_0_unit_1 dac_0 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_0_inverter_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_0_inverter_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_0_on fold_na trim0_b dac_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_0_off vss trim0 dac_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* bit 1: 2 units, steered into fold_na when trim1 is high, else to vss
Xdac_1_unit_1 dac_1 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_1_unit_2 dac_1 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_1_inverter_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_1_inverter_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_1_on fold_na trim1_b dac_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_1_off vss trim1 dac_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* bit 2: 4 units, steered into fold_na when trim2 is high, else to vss
Xdac_2_unit_1 dac_2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_2_unit_2 dac_2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_2_unit_3 dac_2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_2_unit_4 dac_2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_2_inverter_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_2_inverter_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_2_on fold_na trim2_b dac_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_2_off vss trim2 dac_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* bit 3: 8 units, steered into fold_na when trim3 is high, else to vss
Xdac_3_unit_1 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_2 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_3 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_4 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_5 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_6 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_7 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_unit_8 dac_3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_3_inverter_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_3_inverter_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_3_on fold_na trim3_b dac_3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_3_off vss trim3 dac_3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* bit 4: 16 units, steered into fold_na when trim4 is high, else to vss
Xdac_4_unit_1 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_2 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_3 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_4 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_5 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_6 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_7 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_8 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_9 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_10 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_11 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_12 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_13 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_14 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_15 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_unit_16 dac_4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_4_inverter_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_4_inverter_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_4_on fold_na trim4_b dac_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_4_off vss trim4 dac_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* bit 5: 32 units, steered into fold_na when trim5 is high, else to vss
Xdac_5_unit_1 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_2 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_3 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_4 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_5 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_6 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_7 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_8 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_9 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_10 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_11 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_12 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_13 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_14 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_15 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_16 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_17 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_18 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_19 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_20 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_21 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_22 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_23 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_24 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_25 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_26 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_27 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_28 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_29 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_30 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_31 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_unit_32 dac_5 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_5_inverter_p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
Xdac_5_inverter_n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
Xdac_5_on fold_na trim5_b dac_5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
Xdac_5_off vss trim5 dac_5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
* fixed source of 32 units into fold_nb, through a switch that is always on
Xdac_fixed_unit_1 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_2 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_3 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_4 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_5 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_6 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_7 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_8 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_9 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_10 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_11 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_12 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_13 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_14 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_15 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_16 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_17 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_18 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_19 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_20 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_21 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_22 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_23 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_24 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_25 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_26 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_27 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_28 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_29 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_30 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_31 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_unit_32 dac_fixed vbp_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
Xdac_fixed_on fold_nb vss dac_fixed vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1
.ends

.subckt opamp vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5
xbias vdd vss vbn_tail vbn_tail_cas vbn_src vbn_cas vbn_fold_cas vbp_tail vbp_src vbp_fold vbp_cas vbp_fold_cas vbp_dac opamp_bias
xinput vdd vss inp inn fold_na fold_nb fold_pa fold_pb vbn_tail vbn_tail_cas vbn_src vbn_cas vbp_tail vbp_src vbp_cas opamp_input
xsum vdd vss fold_na fold_nb fold_pa fold_pb gate_p gate_n vbp_fold vbp_fold_cas vbn_fold_cas vbp_ab vbn_ab opamp_summing
xclassab vdd vss vbp_ab vbn_ab vbn_src vbp_src opamp_classab_bias
xout vdd vss gate_p gate_n out opamp_output
xdac vdd vss trim0 trim1 trim2 trim3 trim4 trim5 fold_na fold_nb vbp_dac opamp_trim_dac
* Miller capacitors from the output to the output branch's cascode nodes
xcc_p out fold_na sky130_fd_pr__cap_mim_m3_1 W=37.265 L=37.265
xcc_n out fold_pa sky130_fd_pr__cap_mim_m3_1 W=37.265 L=37.265
.ends
