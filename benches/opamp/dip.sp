* dip: bias and tail currents after VDD dips to 0.8 V for 1 us
* The follower of the startup bench starts from its operating point at full VDD.
* VDD then falls to dip_v in edge_us, stays there for dip_us, comes back in
* edge_us and is held for hold_us. The inputs, the load's far end and trim5 follow
* the supply, so the follower sits at VDD/2 and trim code 32 throughout.
*
* ngspice starts the operating point from 0 V, the beta multiplier's dead state,
* so the bias nodes are pinned near the sizing's tt values with .nodeset, as in
* startup.sp. The transient has no uic and starts from the same pinned solve.
*
* Printed: bias_ua, the operating point's bias current; current_pct three times,
* for the bias current, the NMOS pair's tail and the PMOS pair's tail at the end of
* the run, each as a share of its operating-point value; recover_us, the time from
* the end of VDD's return until all three are within 5 % of their operating-point
* values and stay there (0 where they already are).

.param dip_v = 0.8
.param dip_us = 1
.param edge_us = 0.1
.param before_us = 2
.param hold_us = 50

* VDD is back at the end of the second edge
.csparam back = {(before_us + 2 * edge_us + dip_us) * 1e-6}
.csparam tstop = {(before_us + 2 * edge_us + dip_us + hold_us) * 1e-6}
.csparam tstep = 10e-9

Vsup vdd 0 DC {vdd} PWL(0 {vdd} {before_us * 1e-6} {vdd} {(before_us + edge_us) * 1e-6} {dip_v}
+ {(before_us + edge_us + dip_us) * 1e-6} {dip_v} {(before_us + 2 * edge_us + dip_us) * 1e-6} {vdd})
Binp inp 0 V = v(vdd) / 2
Bmid mid 0 V = v(vdd) / 2
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

* sizing.toml [bias], tt: nbeta_v and pbeta_v
.nodeset v(xdut.xbias.nbeta) = 0.4932 v(xdut.xbias.pbeta) = 1.2429

.control
* operating point at full VDD
op
let bias = @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p = abs(@m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id])
set bias_op = $&bias
set tail_n_op = $&tail_n
set tail_p_op = $&tail_p
let bias_ua = bias * 1e6
echo "bias_ua = $&bias_ua"

* dip
save v(vdd) @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id]
tran $&tstep $&tstop 0 $&tstep
let bias = @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xdut.xinput.xmn_in_a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xinput.xmn_in_b.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p = abs(@m.xdut.xinput.xmp_in_a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp_in_b.msky130_fd_pr__pfet_01v8_lvt[id])
let last = length(time) - 1

* recovery: the first time point after the last one with any current outside its band
let outside_bias = abs(bias - $bias_op) gt 0.05 * abs($bias_op)
let outside_n = abs(tail_n - $tail_n_op) gt 0.05 * abs($tail_n_op)
let outside_p = abs(tail_p - $tail_p_op) gt 0.05 * abs($tail_p_op)
let outside = (outside_bias + outside_n + outside_p) gt 0
let after = time[1, last] * outside[0, last - 1]
let recovered = vecmax(after) - back
let recover_us = (recovered + abs(recovered)) / 2 * 1e6
echo "recover_us = $&recover_us"

let bias_pct = 100 * bias[last] / $bias_op
let tail_n_pct = 100 * tail_n[last] / $tail_n_op
let tail_p_pct = 100 * tail_p[last] / $tail_p_op
echo "current_pct = $&bias_pct"
echo "current_pct = $&tail_n_pct"
echo "current_pct = $&tail_p_pct"
.endc
.end
