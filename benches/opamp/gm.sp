* gm: input-stage transconductance against input common mode
* The circuit is the loop bench's: the op-amp follows into 5 pF in parallel with
* 15 kOhm to VDD/2 at trim code 32, both inputs are stepped together from 0 V to
* VDD in 36 steps of VDD/36, and Eshift in the feedback path holds VCM - VDD/2 so
* that the output stays at VDD/2. The same probe gives the loop gain T, here at
* 100 kHz alone.
*
* The input stage's current reaches the output only through the Miller
* capacitors, so no port carries Gm itself. Between the dominant pole and the
* poles near GBW the loop gain is that of an integrator, T = Gm / (j 2 pi f Cc),
* with Cc the sum of both Miller capacitors. We take Gm / (2 pi Cc) = f / Im(1/T),
* which a dominant pole at any frequency leaves unchanged, and which the poles
* near GBW move by less than 0.1 % at 100 kHz. Cc does not change with common
* mode, so the spread of this figure is the spread of Gm. Gm in uS is 2 pi Cc
* times it.
*
* The run is refused with an Error line when the output is more than 50 mV from
* VDD/2 at any step, or when Im(1/T) is not positive.
*
* Printed for every step K from 0 to 36: gm_cc_mhz_K, Gm / (2 pi Cc) in MHz.
* Then gm_spread_pct, its largest deviation from the value at VDD/2 (step 18)
* in percent.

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
let gm_cc_mhz = vector(37)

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
  ac lin 1 100k 100k
  set voltage_run = $curplot
  let tv = -v(out) / v(probe)

  * current injection
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac lin 1 100k 100k
  let inward = -i(Vprobe)
  let ti = (1 - inward) / inward
  let loop = ({$voltage_run}.tv * ti - 1) / (2 + {$voltage_run}.tv + ti)

  * integrator
  let {$results}.gm_cc_mhz[$step] = real(frequency) / imag(1 / loop) / 1e6

  setplot $results
  let here = gm_cc_mhz[$step]
  echo "gm_cc_mhz_$step = $&here"
end

* refusals
setplot $results
let off_mid = vecmax(abs(out_v - supply / 2))
if off_mid gt 0.05
  echo "Error: the output sits $&off_mid V from VDD/2 at some step"
end
let least = vecmin(gm_cc_mhz)
if least le 0
  echo "Error: Im(1/T) is not positive at some step"
end

* figure
let gm_spread_pct = vecmax(abs(gm_cc_mhz / gm_cc_mhz[18] - 1)) * 100
echo "gm_spread_pct = $&gm_spread_pct"
.endc
.end
