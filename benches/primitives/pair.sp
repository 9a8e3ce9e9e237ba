* pair: systematic offset of the common-centroid pairs
* Each pair carries 20 uA from its tail, with both drains held at one voltage. The
* offset is the gate difference v(ga) - v(gb) at which the two drain currents are
* equal, found on a DC sweep of that difference. Printed as offset_uv, one line a pair.

.param vcm = {vdd / 2}
Vsup vdd 0 {vdd}
Vdiff diff 0 0
Bga ga 0 V = {vcm} + v(diff) / 2
Bgb gb 0 V = {vcm} - v(diff) / 2
Vnd nd 0 {vdd - 0.3}
Vpd pd 0 0.3

* nfet_01v8_lvt pairs, tails to ground
Xn4 n4a n4b ga gb n4s 0 pair_nlvt_w4_l0p5_nf4
Vn4a nd n4a 0
Vn4b nd n4b 0
In4 n4s 0 20u
Bn4 n4e 0 V = (i(Vn4a) - i(Vn4b)) * 1e6

Xn8 n8a n8b ga gb n8s 0 pair_nlvt_w8_l1_nf8
Vn8a nd n8a 0
Vn8b nd n8b 0
In8 n8s 0 20u
Bn8 n8e 0 V = (i(Vn8a) - i(Vn8b)) * 1e6

* pfet_01v8_lvt pairs, tails from the supply
Xp4 p4a p4b ga gb p4s vdd pair_plvt_w4_l0p5_nf4
Vp4a p4a pd 0
Vp4b p4b pd 0
Ip4 vdd p4s 20u
Bp4 p4e 0 V = (i(Vp4a) - i(Vp4b)) * 1e6

Xp8 p8a p8b ga gb p8s vdd pair_plvt_w8_l1_nf8
Vp8a p8a pd 0
Vp8b p8b pd 0
Ip8 vdd p8s 20u
Bp8 p8e 0 V = (i(Vp8a) - i(Vp8b)) * 1e6

.control
dc Vdiff -2m 2m 4u
meas dc n4 find v(diff) when v(n4e) = 0
meas dc n8 find v(diff) when v(n8e) = 0
meas dc p4 find v(diff) when v(p4e) = 0
meas dc p8 find v(diff) when v(p8e) = 0
let n4_uv = abs(n4) * 1e6
let n8_uv = abs(n8) * 1e6
let p4_uv = abs(p4) * 1e6
let p8_uv = abs(p8) * 1e6
echo "offset_uv = $&n4_uv"
echo "offset_uv = $&n8_uv"
echo "offset_uv = $&p4_uv"
echo "offset_uv = $&p8_uv"
.endc
.end
