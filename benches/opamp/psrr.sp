* psrr: rejection of VDD and of VSS at 1 kHz
* The op-amp follows VDD/2 into 5 pF in parallel with 15 kOhm to VDD/2, at trim code
* 32. The input and the load are referred to ground. The trim bits are tied to the
* op-amp's own vdd and vss, because the registers that drive them sit on the same
* rails. Vneg sits in the op-amp's vss and carries no DC.
*
* Two AC runs at 1 kHz follow, AC 1 on Vsup and then AC 1 on Vneg. In the closed-loop
* follower v(out) over the supply's ripple is the supply gain over the open-loop gain,
* so each rejection is -20 log10 |v(out)|. Printed: psrr_vdd_1k_db, psrr_vss_1k_db and
* psrr_1k_db, the lesser of the two.
*
* The run is refused with an Error line when the output is more than 50 mV from
* VDD/2, or when a rejection reads above 200 dB, where no ripple reaches the output.

.csparam supply = {vdd}

Vsup vdd 0 DC {vdd} AC 0
Vneg vss 0 DC 0 AC 0
Vinp inp 0 {vdd / 2}
Vmid mid 0 {vdd / 2}
Xdut vdd vss inp out out vss vss vss vss vss vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
setplot new
set results = $curplot
let ripple_vdd = 0
let ripple_vss = 0

* operating point
op
let off_mid = abs(v(out) - supply / 2)
if off_mid gt 0.05
  echo "Error: the output sits $&off_mid V from VDD/2"
end

* ripple on VDD
alter @Vsup[acmag] = 1
ac lin 1 1k 1k
let {$results}.ripple_vdd = mag(v(out))

* ripple on VSS
alter @Vsup[acmag] = 0
alter @Vneg[acmag] = 1
ac lin 1 1k 1k
let {$results}.ripple_vss = mag(v(out))

* figures
setplot $results
if (ripple_vdd lt 1e-10) + (ripple_vss lt 1e-10)
  echo "Error: no ripple reaches the output, $&ripple_vdd from VDD and $&ripple_vss from VSS"
else
  let psrr_vdd_1k_db = -20 * log10(ripple_vdd)
  let psrr_vss_1k_db = -20 * log10(ripple_vss)
  let psrr_1k_db = (psrr_vdd_1k_db + psrr_vss_1k_db - abs(psrr_vdd_1k_db - psrr_vss_1k_db)) / 2
  echo "psrr_vdd_1k_db = $&psrr_vdd_1k_db"
  echo "psrr_vss_1k_db = $&psrr_vss_1k_db"
  echo "psrr_1k_db = $&psrr_1k_db"
end
.endc
.end
