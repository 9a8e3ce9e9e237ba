* step: slew rate and small-signal time constant of the follower
* The op-amp follows the input into 5 pF in parallel with 15 kOhm to VDD/2, at
* trim code 32. The input first steps up by 10 mV across VDD/2, then moves to 2/9
* of VDD and swings to 7/9 of VDD and back (0.4 V and 1.4 V at 1.8 V). Each edge
* takes 1 ns and each level is held for 1 us.
*
* Printed: tau_ns, the area between input and output after the small step, less
* the settled error, over the step's height. This first moment of the settling
* is the follower's time constant. For a loop gain of GBW / f it is 1 / (2 pi GBW),
* and higher poles leave it there while they pull the loop's unity-gain crossing
* below GBW, so 1 / (2 pi tau) reads somewhat above the loop bench's figure.
* slew_vus, the lesser of the rising and falling rates, each from 20 % to 80 %
* of the large swing.

.param small_mv = 10
.param hold_ns = 1000

* edges of the input: the small step, the move to the low level, rise and fall
.csparam small_at = {hold_ns * 1e-10}
.csparam settled_from = {hold_ns * 1e-9}
.csparam low_at = {hold_ns * 1.1e-9}
.csparam rise_at = {hold_ns * 2.1e-9}
.csparam fall_at = {hold_ns * 3.1e-9}
.csparam tstop = {hold_ns * 4.1e-9}
.csparam small = {small_mv * 1e-3}
.csparam low = {vdd * 2 / 9}
.csparam high = {vdd * 7 / 9}

Vsup vdd 0 {vdd}
Vinp inp 0 PWL(
+ 0 {vdd / 2 - small_mv * 5e-4}
+ {hold_ns * 1e-10} {vdd / 2 - small_mv * 5e-4}
+ {hold_ns * 1e-10 + 1e-9} {vdd / 2 + small_mv * 5e-4}
+ {hold_ns * 1.1e-9} {vdd / 2 + small_mv * 5e-4}
+ {hold_ns * 1.1e-9 + 1e-9} {vdd * 2 / 9}
+ {hold_ns * 2.1e-9} {vdd * 2 / 9}
+ {hold_ns * 2.1e-9 + 1e-9} {vdd * 7 / 9}
+ {hold_ns * 3.1e-9} {vdd * 7 / 9}
+ {hold_ns * 3.1e-9 + 1e-9} {vdd * 2 / 9})
Vmid mid 0 {vdd / 2}
Xdut vdd 0 inp out out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

.control
tran 1n $&tstop 0 1n
let last = length(time) - 1

* small step: the error's area above its settled value, over the step's height.
* The settled error is the mean of the last 100 ns before the next edge, whose
* points lie 1 ns apart.
let error = v(inp) - v(out)
let late = (time ge settled_from) * (time le low_at)
let settled = mean(error * late) / mean(late)
let window = (time ge small_at) * (time le low_at)
let area = integ((error - settled) * window)
let tau_ns = area[last] / small * 1e9
echo "tau_ns = $&tau_ns"

* large swing: 20 % to 80 % on each edge. meas prints its result, and every
* `name = number` line of the output is read as a figure, so the crossings go
* to a file of their own.
let swing = high - low
let lower = low + 0.2 * swing
let upper = low + 0.8 * swing
meas tran rise_lower when v(out)=$&lower rise=1 from=$&rise_at > step_crossings.txt
meas tran rise_upper when v(out)=$&upper rise=1 from=$&rise_at >> step_crossings.txt
meas tran fall_upper when v(out)=$&upper fall=1 from=$&fall_at >> step_crossings.txt
meas tran fall_lower when v(out)=$&lower fall=1 from=$&fall_at >> step_crossings.txt
let rising = 0.6 * swing / (rise_upper - rise_lower) * 1e-6
let falling = 0.6 * swing / (fall_lower - fall_upper) * 1e-6
let slew_vus = (rising + falling - abs(rising - falling)) / 2
echo "slew_vus = $&slew_vus"
.endc
.end
