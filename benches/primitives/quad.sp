* quad: systematic offset of the common-centroid quads
* Each quad carries 20 uA from its tail, with both drains held at one voltage. The
* offset is the gate difference v(ga) - v(gb) at which the two drain currents are
* equal, found on a DC sweep of that difference. Printed as offset_uv, one line a quad.

.param vcm = {vdd / 2}
Vsup vdd 0 {vdd}
Vdiff diff 0 0
Bga ga 0 V = {vcm} + v(diff) / 2
Bgb gb 0 V = {vcm} - v(diff) / 2
Vnd nd 0 {vdd - 0.3}
Vpd pd 0 0.3

* nfet_01v8_lvt quads, tails to ground
Xn4 n4a n4b ga gb n4s 0 quad_nlvt_w4_l0p5_nf8
Vn4a nd n4a 0
Vn4b nd n4b 0
In4 n4s 0 20u
Bn4 n4e 0 V = (i(Vn4a) - i(Vn4b)) * 1e6

Xn74 n74a n74b ga gb n74s 0 quad_nlvt_w73p8_l2_nf40
Vn74a nd n74a 0
Vn74b nd n74b 0
In74 n74s 0 20u
Bn74 n74e 0 V = (i(Vn74a) - i(Vn74b)) * 1e6

* pfet_01v8_lvt quads, tails from the supply
Xp4 p4a p4b ga gb p4s vdd quad_plvt_w4_l0p5_nf8
Vp4a p4a pd 0
Vp4b p4b pd 0
Ip4 vdd p4s 20u
Bp4 p4e 0 V = (i(Vp4a) - i(Vp4b)) * 1e6

Xp52 p52a p52b ga gb p52s vdd quad_plvt_w51p68_l1_nf32
Vp52a p52a pd 0
Vp52b p52b pd 0
Ip52 vdd p52s 20u
Bp52 p52e 0 V = (i(Vp52a) - i(Vp52b)) * 1e6

.control
dc Vdiff -2m 2m 4u
meas dc n4 find v(diff) when v(n4e) = 0
meas dc n74 find v(diff) when v(n74e) = 0
meas dc p4 find v(diff) when v(p4e) = 0
meas dc p52 find v(diff) when v(p52e) = 0
let n4_uv = abs(n4) * 1e6
let n74_uv = abs(n74) * 1e6
let p4_uv = abs(p4) * 1e6
let p52_uv = abs(p52) * 1e6
echo "offset_uv = $&n4_uv"
echo "offset_uv = $&n74_uv"
echo "offset_uv = $&p4_uv"
echo "offset_uv = $&p52_uv"
.endc
.end
