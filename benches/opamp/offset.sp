* offset: input offset from the open-loop transfer and from the follower's output error
* The op-amp drives 5 pF in parallel with 15 kOhm to VDD/2, with both inputs near
* the common mode vcm (VDD/2 by default) and the trim code `code` (32 by default).
* One DC source a bit decodes the code, trim5 being the MSB.
*
* Follower: Rloop closes the loop from out to inn through Eshift, which holds
* vcm - VDD/2, so the output stays at VDD/2 at any vcm as on the loop bench.
* offset_follower_uv is Vout - Vin less that shift, v(inn) - v(inp).
*
* Open loop: Rloop opens and Rref ties inn to vcm. Vinp sweeps in steps of 10 uV over
* 150 uV either side of the differential input that the follower needed. The output
* stays within about 0.3 V of VDD/2, where the transfer is straight, so
* offset_sweep_uv, v(inp) - v(inn) where out reaches VDD/2, is interpolated linearly
* between the two points that straddle it. Each point of this op-amp costs a gmin
* stepping in ngspice, so the sweep is kept to 31 points.
*
* With an open-loop gain A, the follower's error is minus the sweep's offset plus
* (Vout - VDD/2) / A, and Eshift keeps that last term near zero.
*
* The run is refused with an Error line when the sweep does not cross VDD/2 exactly
* once, rising, or when the follower's output is more than 50 mV from VDD/2.

.param code = 32
.param vcm = {vdd / 2}
.csparam supply = {vdd}
.csparam common = {vcm}

Vsup vdd 0 {vdd}
Vmid mid 0 {vdd / 2}
Vinp inp 0 {vcm}
Vref ref 0 {vcm}
Xdut vdd 0 inp inn out trim0 trim1 trim2 trim3 trim4 trim5 opamp
Cload out mid 5p
Rload out mid 15k

* trim code into its bits
Vtrim0 trim0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* feedback path and the open-loop tie
Eshift shifted out ref mid 1
Rloop shifted inn 1
Rref inn ref 1e12

.control
setplot new
set results = $curplot
let follower = 0
let centre = 0
let found = 0
let sweep = 0

* follower
op
let {$results}.follower = v(inn) - v(inp)
let {$results}.centre = v(inp) - v(inn) + common
let off_mid = abs(v(out) - supply / 2)
if off_mid gt 0.05
  echo "Error: the follower's output sits $&off_mid V from VDD/2"
end

* open loop
setplot $results
alter @Rloop[resistance] = 1e12
alter @Rref[resistance] = 1
let start = centre - 1.5e-4
let stop = centre + 1.5e-4
dc Vinp $&start $&stop 1e-5
let points = length(v(out))
let above = v(out) ge supply / 2
let rises = above[1, points - 1] * (1 - above[0, points - 2])
let falls = above[0, points - 2] * (1 - above[1, points - 1])
let count = mean(rises + falls) * (points - 1)
let rise_count = mean(rises) * (points - 1)
let differential = v(inp) - v(inn)
let low = v(out)[0, points - 2]
let high = v(out)[1, points - 1]
let share = (supply / 2 - low) / (rises * (high - low) + 1 - rises)
let crossing = differential[0, points - 2] + share * (differential[1, points - 1] - differential[0, points - 2])
let first = vecmin(rises * vector(points - 1) + (1 - rises) * points)
let fine_ok = (abs(count - 1) lt 0.5) * (abs(rise_count - 1) lt 0.5)
let {$results}.found = fine_ok
if fine_ok lt 0.5
  echo "Error: the open-loop output does not cross VDD/2 exactly once, rising, within 150 uV of the follower's input"
else
  let {$results}.sweep = crossing[first]
end

* figures
setplot $results
if found gt 0.5
  let offset_sweep_uv = sweep * 1e6
  echo "offset_sweep_uv = $&offset_sweep_uv"
end
let offset_follower_uv = follower * 1e6
echo "offset_follower_uv = $&offset_follower_uv"
.endc
.end
