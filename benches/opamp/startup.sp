* startup: bias and tail currents after VDD ramps up from 0 V
* VDD rises from 0 V over ramp_us and is then held for hold_us, with every node
* starting at 0 V (uic). The inputs, the load's far end and trim5 follow the
* supply, so the follower sits at VDD/2 and trim code 32 throughout.
*
* The reference is an operating point of the same circuit at full VDD. ngspice
* starts that solve from 0 V, the beta multiplier's dead state, and may stay
* there, so the bias nodes are pinned near the sizing's tt values with .nodeset.
* Note that ngspice also starts a uic transient from the nodeset values, so an
* .ic of 0 V on the same two nodes takes them back out of the ramp. The
* operating point ignores the .ic.
*
* Printed: bias_ua, the operating point's bias current; settle_us, the time from
* the end of the ramp until the bias current is within 5 % of its value at the
* end of the run and stays there (0 where it is already there when the ramp
* ends); current_pct three times, for the bias current, the NMOS pair's tail and
* the PMOS pair's tail at the end of the run, each as a share of its
* operating-point value.

.param ramp_us = 10
.param hold_us = 50

* The step scales with the run, so a 10 ms ramp stays near a thousand points.
.csparam ramp = {ramp_us * 1e-6}
.csparam tstop = {(ramp_us + hold_us) * 1e-6}
.csparam tstep = {(ramp_us + hold_us) * 1e-9}

Vsup vdd 0 DC {vdd} PWL(0 0 {ramp_us * 1e-6} {vdd})
Binp inp 0 V = v(vdd) / 2
Bmid mid 0 V = v(vdd) / 2
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

* sizing.toml [bias], tt: nbeta_v and pbeta_v
.nodeset v(xdut.xbias.nbeta) = 0.4932 v(xdut.xbias.pbeta) = 1.2429
.ic v(xdut.xbias.nbeta) = 0 v(xdut.xbias.pbeta) = 0

.control
* operating point at full VDD, the DC value of Vsup
op
let bias = @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p = abs(@m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id])
set bias_op = $&bias
set tail_n_op = $&tail_n
set tail_p_op = $&tail_p
let bias_ua = bias * 1e6
echo "bias_ua = $&bias_ua"

* ramp
save v(vdd) @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id]
tran $&tstep $&tstop 0 $&tstep uic
let bias = @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p = abs(@m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id])
let last = length(time) - 1

* settling: the first time point after the last one outside the 5 % band
let final = bias[last]
let outside = abs(bias - final) gt 0.05 * abs(final)
let after = time[1, last] * outside[0, last - 1]
let settled = vecmax(after) - ramp
let settle_us = (settled + abs(settled)) / 2 * 1e6
echo "settle_us = $&settle_us"

let bias_pct = 100 * final / $bias_op
let tail_n_pct = 100 * tail_n[last] / $tail_n_op
let tail_p_pct = 100 * tail_p[last] / $tail_p_op
echo "current_pct = $&bias_pct"
echo "current_pct = $&tail_n_pct"
echo "current_pct = $&tail_p_pct"
.endc
.end
