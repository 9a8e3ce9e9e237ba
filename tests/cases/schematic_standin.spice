* A stand-in for opamp.spice in the schematic tests, written to its conventions with a few devices

.subckt input_stage vdd vss inp inn outp outn tailn tailp
XN1 outp inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8
XN2 outn inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8
XP1 outn inp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8
XP2 outp inn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8
.ends

.subckt bias vdd vss nbias pbias
XR1 vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=4
XN2 pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=4
XP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4
.ends

.subckt trim_bit vss bit out nbias
XN1 out bit mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2
XN2 mid nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2
.ends

.subckt output vdd vss in out
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=20
XN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10
XC1 in mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 mid out vss sky130_fd_pr__res_xhigh_po_0p69 l=5
.ends

.subckt opamp vdd vss inp inn out trim0 trim1 trim2 trim3 trim4 trim5
Xin vdd vss inp inn outp outn nbias pbias input_stage
Xbias vdd vss nbias pbias bias
Xtrim0 vss trim0 outp nbias trim_bit
Xtrim1 vss trim1 outp nbias trim_bit
Xtrim2 vss trim2 outp nbias trim_bit
Xtrim3 vss trim3 outn nbias trim_bit
Xtrim4 vss trim4 outn nbias trim_bit
Xtrim5 vss trim5 outn nbias trim_bit
Xout vdd vss outn out output
.ends
