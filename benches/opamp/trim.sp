* trim: the follower's input offset at every trim code, one DC sweep of the code
* The op-amp follows VDD/2 into 5 pF in parallel with 15 kOhm to VDD/2. Vcode carries
* the trim code as a voltage, and one behavioural source a bit decodes it into the
* bit's level, trim5 being the MSB. One .dc sweep takes the code from 0 to 63, each
* point starting from the last, so a mismatch sample costs one sweep.
*
* The offset at a code is v(inp) - v(out), the differential input that the follower
* needs, in the sense of the offset bench's offset_sweep_uv. The output moves from
* VDD/2 by the offset alone, so the open-loop gain adds under 0.1 % to it.
*
* The deck writes trim_table.txt, a line a code with the code and the offset in uV.
* benches/opamp/trim.py, the bench's post script, runs the trim-code search on it and
* prints the figures. The run is refused with an Error line when the sweep does not
* hold 64 points at the whole codes.

.csparam supply = {vdd}

Vsup vdd 0 {vdd}
Vinp inp 0 {vdd / 2}
Vmid mid 0 {vdd / 2}
Vcode code 0 0
Xdut vdd 0 inp out out trim0 trim1 trim2 trim3 trim4 trim5 opamp
Cload out mid 5p
Rload out mid 15k

* code into its bits
Bcode whole 0 V = floor(v(code) + 0.5)
Btrim0 trim0 0 V = {vdd} * (floor(v(whole)) - 2 * floor(v(whole) / 2))
Btrim1 trim1 0 V = {vdd} * (floor(v(whole) / 2) - 2 * floor(v(whole) / 4))
Btrim2 trim2 0 V = {vdd} * (floor(v(whole) / 4) - 2 * floor(v(whole) / 8))
Btrim3 trim3 0 V = {vdd} * (floor(v(whole) / 8) - 2 * floor(v(whole) / 16))
Btrim4 trim4 0 V = {vdd} * (floor(v(whole) / 16) - 2 * floor(v(whole) / 32))
Btrim5 trim5 0 V = {vdd} * (floor(v(whole) / 32) - 2 * floor(v(whole) / 64))

.control
dc Vcode 0 63 1
let points = length(v(code))
let codes = v(whole)
let expected = vector(64)
let wrong = vecmax(abs(codes - expected))
if abs(points - 64) gt 0.5
  echo "Error: the sweep holds $&points points, not 64"
else
  if wrong gt 1e-6
    echo "Error: the decoded codes stray $&wrong from 0 to 63"
  end
end
let offset_uv = (v(inp) - v(out)) * 1e6
wrdata trim_table.txt offset_uv
.endc
.end
