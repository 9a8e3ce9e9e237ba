* loop: follower loop gain against input common mode, by Middlebrook's probe
* The op-amp follows into 5 pF in parallel with 15 kOhm to VDD/2, at trim code 32.
* Both inputs are stepped together from 0 V to VDD in 36 steps of VDD/36. Eshift,
* in the feedback path and in series with the probe, holds VCM - VDD/2 (it copies
* v(inp) - v(mid)), so the output stays at VDD/2, the load carries no DC current
* and the output stage stays in saturation at either end of the input range.
* Eshift is an AC short, because inp and mid carry no AC, so the AC loop is the
* plain follower.
*
* The probe breaks the loop at the output. Vprobe injects a voltage in series, and
* Iprobe a current into the output, in two AC runs a step. With Tv = -v(out) /
* v(probe) from the first run, and Ti = (1 - i) / i from the second, where i is the
* share of the injected current that flows through Vprobe towards inn, the loop
* gain is T = (Tv Ti - 1) / (2 + Tv + Ti). This holds for any impedance on either
* side of the break, so the input's capacitance and the load stay in place.
*
* The run is refused with an Error line when the output is more than 50 mV from
* VDD/2 at any step, when T is not positive at the lowest frequency, or when |T|
* does not cross 1 exactly once, falling. Crossings are counted both ways between
* points, so a rise back above 1 after the fall, or a rise alone, is refused too.
* The unity-gain frequency and the phase there are interpolated between points,
* linear in dB and phase against log frequency.
*
* Printed for every step K from 0 to 36: gbw_mhz_K, pm_deg_K and dc_gain_db_K.
* Then gbw_min_mhz, the least unity-gain frequency; gbw_spread_pct, the largest
* deviation from the value at VDD/2 (step 18) in percent; pm_min_deg, the least
* phase margin; dc_gain_db, the least loop gain at 1 mHz, which in a follower is
* the open-loop DC gain. A step without a single, falling crossing reads 0 MHz and
* 0 deg, and the spread 100 %, so that its figures fail their rows besides the Error
* line.

.csparam supply = {vdd}

Vsup vdd 0 {vdd}
Vmid mid 0 {vdd / 2}
Vcm inp 0 {vdd / 2}
Xdut vdd 0 inp inn out 0 0 0 0 0 vdd opamp
Cload out mid 5p
Rload out mid 15k

* probe and level shift, from the output back to inn
Iprobe 0 out DC 0 AC 0
Vprobe probe out DC 0 AC 1
Eshift inn probe inp mid 1

.control
setplot new
set results = $curplot
let out_v = vector(37)
* Zeros, because vector(37) alone holds 0 to 36, which would give a step
* without a crossing its own index as its figures.
let gbw_mhz = vector(37) * 0
let pm_deg = vector(37) * 0
let dc_gain_db = vector(37)
let falls = vector(37)
let rises = vector(37)
let start_deg = vector(37)

* A control variable, not a vector, counts the steps, because every analysis
* makes a new current plot where vectors of the last one are not found.
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  alter @Vcm[dc] = supply * $step / 36

  * operating point
  op
  let {$results}.out_v[$step] = v(out)

  * voltage injection
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 20 1m 1g
  set voltage_run = $curplot
  let tv = -v(out) / v(probe)

  * current injection
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 20 1m 1g
  let inward = -i(Vprobe)
  let ti = (1 - inward) / inward
  let loop = ({$voltage_run}.tv * ti - 1) / (2 + {$voltage_run}.tv + ti)

  * unity-gain crossing
  let f = real(frequency)
  let points = length(f)
  let gain = db(loop)
  let phase = cph(loop) * 180 / pi
  let above = gain ge 0
  let fall = above[0, points - 2] * (1 - above[1, points - 1])
  let rise = (1 - above[0, points - 2]) * above[1, points - 1]
  let low = gain[0, points - 2]
  let high = gain[1, points - 1]
  let share = low / (fall * (low - high) + 1 - fall)
  let decade = log10(f)
  let crossing = 10 ^ (decade[0, points - 2] + share * (decade[1, points - 1] - decade[0, points - 2]))
  let lag = phase[0, points - 2] + share * (phase[1, points - 1] - phase[0, points - 2])
  let first = vecmin(fall * vector(points - 1) + (1 - fall) * points)
  * The mean of 0s and 1s times their number comes back only near a whole number.
  let fall_count = mean(fall) * (points - 1)
  let rise_count = mean(rise) * (points - 1)
  let {$results}.falls[$step] = fall_count
  let {$results}.rises[$step] = rise_count
  let {$results}.start_deg[$step] = phase[0]
  let {$results}.dc_gain_db[$step] = gain[0]
  * one fall and no rise
  if abs(fall_count - 1) + rise_count lt 0.5
    let {$results}.gbw_mhz[$step] = crossing[first] / 1e6
    let {$results}.pm_deg[$step] = 180 + lag[first]
  end

  setplot $results
  let here = gbw_mhz[$step]
  echo "gbw_mhz_$step = $&here"
  let here = pm_deg[$step]
  echo "pm_deg_$step = $&here"
  let here = dc_gain_db[$step]
  echo "dc_gain_db_$step = $&here"
end

* refusals
setplot $results
let off_mid = vecmax(abs(out_v - supply / 2))
if off_mid gt 0.05
  echo "Error: the output sits $&off_mid V from VDD/2 at some step"
end
let crossings_off = vecmax(abs(falls - 1) + rises)
let start_off = vecmax(abs(start_deg))
if crossings_off gt 0.5
  echo "Error: the loop gain does not cross unity exactly once, falling, at some step"
end
if start_off gt 10
  echo "Error: the loop gain is $&start_off degrees from positive at 1 mHz at some step"
end

* figures
let gbw_min_mhz = vecmin(gbw_mhz)
* Without a crossing at VDD/2 there is no reference, and the spread reads 100 %.
let reference = gbw_mhz[18]
if reference gt 0
  let gbw_spread_pct = vecmax(abs(gbw_mhz / reference - 1)) * 100
else
  let gbw_spread_pct = 100
end
let pm_min_deg = vecmin(pm_deg)
let dc_gain_least_db = vecmin(dc_gain_db)
echo "gbw_min_mhz = $&gbw_min_mhz"
echo "gbw_spread_pct = $&gbw_spread_pct"
echo "pm_min_deg = $&pm_min_deg"
echo "dc_gain_db = $&dc_gain_least_db"
.endc
.end
