* cmrr: common-mode rejection at 100 Hz, input common mode VDD/2
* The op-amp drives 5 pF in parallel with 15 kOhm to VDD/2, at trim code 32, with inp
* at VDD/2. Rhold and Chold close the loop at DC alone. Rhold brings out back to inn,
* and Chold ties inn to Vinn, which sits on VDD/2. Their time constant of 1e9 s leaves
* inn on Vinn at 100 Hz, so the AC runs see the open loop while the output stays at
* the follower's DC point.
*
* Two AC runs at 100 Hz follow. The first carries AC 1 on inp alone and reads the
* differential gain Adm = v(out). The second carries AC 1 on inp and on inn and reads
* the common-mode gain Acm = v(out). Printed: cmrr_db = 20 log10 |Adm / Acm|.
*
* The run is refused with an Error line when the output is more than 50 mV from
* VDD/2, when the differential gain is zero, or when the rejection reads above 200 dB.
* Chold leaves a share of 1 / (2 pi 100 Hz Rhold Chold), 1.6e-12, of the output's
* swing on inn, so no reading can pass about 236 dB, and one above 200 dB is the
* network's floor rather than the op-amp's.

.csparam supply = {vdd}

Vsup vdd 0 {vdd}
Vmid mid 0 {vdd / 2}
Vinp inp 0 DC {vdd / 2} AC 1
Vinn held mid DC 0 AC 0
Xdut vdd 0 inp inn out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

* feedback at DC only
Rhold out inn 1e9
Chold inn held 1

.control
setplot new
set results = $curplot
let differential = 0
let common = 0

* operating point
op
let off_mid = abs(v(out) - supply / 2)
if off_mid gt 0.05
  echo "Error: the output sits $&off_mid V from VDD/2"
end

* differential gain
ac lin 1 100 100
let {$results}.differential = mag(v(out))

* common-mode gain
alter @Vinn[acmag] = 1
ac lin 1 100 100
let {$results}.common = mag(v(out))

* figure
setplot $results
let floor = differential * 1e-10
if differential eq 0
  echo "Error: the differential gain is zero"
end
if common lt floor
  echo "Error: the common-mode gain $&common is below the hold network's floor"
end
if (differential gt 0) * (common ge floor)
  let cmrr_db = 20 * log10(differential / common)
  echo "cmrr_db = $&cmrr_db"
end
.endc
.end
