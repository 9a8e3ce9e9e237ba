* supply_unclaimed: supply_small.spice with a stray PMOS on vdd in small_input that no
* branch claims. A made-up netlist for the tests of benches/opamp/supply.py, not a design.
* It keeps the op-amp's instance names for a beta multiplier, a PMOS cascode line on a
* resistor from vdd, the folding nodes with the NMOS pair and one DAC bit.

.subckt small_bias vdd vss vbp
Xmp_beta_a nbeta nbeta vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xmn_beta_diode nbeta nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xr_fold_pcascode vdd cas_r vss sky130_fd_pr__res_xhigh_po_0p69 l=10
Xfold_pcascode_diode vbp vbp cas_r vdd sky130_fd_pr__pfet_01v8_lvt
+ W=1 L=1 nf=1
Xmn_line_1 vbp nbeta vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends

.subckt small_input vdd vss inp inn fold_na fold_nb
Xmn_in_a fold_na inp cs vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xmn_in_b fold_nb inn cs vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xmn_tail cs vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xmp_stray stray vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
.ends

.subckt small_summing vdd vss fold_na fold_nb vbp out
Xmp_fold_a fold_na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xmp_fold_b fold_nb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xmp_fold_cascode_a out vbp fold_na vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xmp_fold_cascode_b mirror vbp fold_nb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xmn_fold_a out mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xmn_fold_b mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends

.subckt small_dac vdd vss fold_na
Xdac_5_unit_1 dac_5 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xdac_5_on fold_na vss dac_5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
.ends

.subckt opamp vdd vss inp inn out
xbias vdd vss vbp small_bias
xinput vdd vss inp inn fold_na fold_nb small_input
xsum vdd vss fold_na fold_nb vbp out small_summing
xdac vdd vss fold_na small_dac
xcc out fold_na sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
