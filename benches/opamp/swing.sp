* swing: how close the follower's output comes to either rail
* The op-amp follows the input into 5 pF in parallel with 15 kOhm to VDD/2, at trim
* code 32. The input sits at 0 V in one operating point and at VDD in a second, so the
* load pulls the output away from the rail that it is driven towards.
*
* Printed: rail_gap_mv, the larger of v(out) at 0 V in and VDD - v(out) at VDD in.
*
* The run is refused with an Error line when either operating point is missing,
* when the output driven low is not below VDD/2, or when the output driven high is
* not above it.

.csparam supply = {vdd}

Vsup vdd 0 {vdd}
Vinp inp 0 0
Vmid mid 0 {vdd / 2}
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
setplot new
set results = $curplot
let low = 0
let high = 0
let low_found = 0
let high_found = 0

* driven low
alter @Vinp[dc] = 0
op
let {$results}.low = v(out)
let {$results}.low_found = 1

* driven high
setplot $results
alter @Vinp[dc] = supply
op
let {$results}.high = v(out)
let {$results}.high_found = 1

* refusals
setplot $results
let found = low_found * high_found
if found lt 0.5
  echo "Error: the output was not found at both ends, low $&low_found and high $&high_found"
end
if low ge supply / 2
  echo "Error: the output driven low sits at $&low V, not below VDD/2"
end
if high le supply / 2
  echo "Error: the output driven high sits at $&high V, not above VDD/2"
end

* figure
let low_gap = low
let high_gap = supply - high
let gap = (low_gap + high_gap + abs(low_gap - high_gap)) / 2
if (found gt 0.5) * (low lt supply / 2) * (high gt supply / 2)
  let rail_gap_mv = gap * 1e3
  echo "rail_gap_mv = $&rail_gap_mv"
end
.endc
.end
