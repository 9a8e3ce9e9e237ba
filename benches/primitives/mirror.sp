* mirror: ratio error of the ratioed mirrors at equal drain voltages
* The reference diode takes its current from an ideal source, and the output drain is
* held at the diode's voltage through an ammeter. The error is the output current over
* the reference current and the unit ratio, less one, printed as ratio_error_pct, one
* line a mirror. The 1:4 NMOS mirror is run again with its output a step above the
* diode, for the post script's hand calculation of the ratio (mirror_hand.py).

* reference currents: 10 uA a unit for the 1:4 mirrors, and the op-amp's unit currents
* for the CCDA mirrors (1.0625 uA a two-finger unit of CCDA1, 1.4167 uA of CCDA2)
.param n14_reference = 10u
.param n828_reference = 8.5u
.param p14_reference = 10u
.param p230_reference = 2.8333u
.param step = 0.3
.csparam n14_reference = {n14_reference}
.csparam n828_reference = {n828_reference}
.csparam p14_reference = {p14_reference}
.csparam p230_reference = {p230_reference}
.csparam step = {step}

Vsup vdd 0 {vdd}

* nfet_01v8_lvt mirrors, sources to ground
Xn14 n14r n14o 0 0 mirror_nlvt_w4_l1_1to4
In14 vdd n14r {n14_reference}
En14 n14e 0 n14r 0 1
Vn14step n14e n14x 0
Vn14 n14x n14o 0

Xn828 n828r n828o 0 0 mirror_nlvt_w0p84_l2_8to28
In828 vdd n828r {n828_reference}
En828 n828e 0 n828r 0 1
Vn828 n828e n828o 0

* pfet_01v8_lvt mirrors, sources to the supply
Xp14 p14r p14o vdd vdd mirror_plvt_w4_l1_1to4
Ip14 p14r 0 {p14_reference}
Ep14 p14e 0 p14r 0 1
Vp14 p14o p14e 0

Xp230 p230r p230o vdd vdd mirror_plvt_w2p68_l2_2to30
Ip230 p230r 0 {p230_reference}
Ep230 p230e 0 p230r 0 1
Vp230 p230o p230e 0

.control
op
let n14 = abs(i(Vn14) / n14_reference / 4 - 1) * 100
let n828 = abs(i(Vn828) / n828_reference / 3.5 - 1) * 100
let p14 = abs(i(Vp14) / p14_reference / 4 - 1) * 100
let p230 = abs(i(Vp230) / p230_reference / 15 - 1) * 100
echo "ratio_error_pct = $&n14"
echo "ratio_error_pct = $&n828"
echo "ratio_error_pct = $&p14"
echo "ratio_error_pct = $&p230"

* hand calculation's inputs, at equal drains and with the output a step higher
let reference_ua = n14_reference * 1e6
let diode_v = v(n14r)
let ratio_equal = i(Vn14) / n14_reference
echo "mirror_n14_reference_ua = $&reference_ua"
echo "mirror_n14_step_v = $&step"
echo "mirror_n14_diode_v = $&diode_v"
echo "mirror_n14_ratio_equal = $&ratio_equal"
let lower = -step
alter Vn14step dc = $&lower
op
let ratio_step = i(Vn14) / n14_reference
echo "mirror_n14_ratio_step = $&ratio_step"
.endc
.end
