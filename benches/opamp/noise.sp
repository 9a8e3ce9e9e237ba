* noise: input-referred voltage noise of the follower at VDD/2
* The op-amp follows VDD/2 into 5 pF in parallel with 15 kOhm to VDD/2, at trim
* code 32. The follower's gain is one at 10 kHz, so the output noise referred to
* Vinp is the op-amp's own input noise. The load resistor's noise reaches the
* output through the closed loop's small output impedance and is left in.

Vsup vdd 0 {vdd}
Vinp inp 0 DC {vdd / 2} AC 1
Vmid mid 0 {vdd / 2}
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
noise v(out) Vinp lin 1 10k 10k
setplot noise1
let vn_10k_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
