* dc: quiescent supply current of the follower at VDD/2
* The op-amp follows VDD/2 into 5 pF in parallel with 15 kOhm to VDD/2, at trim
* code 32. Its supply passes through Viq alone, so iq_ua leaves out the load and
* the VDD/2 source.

Vsup vdd 0 {vdd}
Viq vdd vdd_dut 0
Vinp inp 0 {vdd / 2}
Vmid mid 0 {vdd / 2}
Xdut vdd_dut 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
op
let iq_ua = i(Viq) * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
