# Op-amp

The op-amp is the column output buffer of the test imager. It is a rail-to-rail-input
amplifier with constant transconductance and a class-AB push-pull output, on sky130 at
1.8 V, and every device in it is an lvt MOS, a `res_xhigh_po` or `res_generic_nd`
resistor or a `cap_mim_m3_1` capacitor. Its netlist, `design/opamp/opamp.spice`, is typed out by
`design/opamp/write_netlist.py` from `design/opamp/sizing.toml`, so a size lives only in
the sizing. `doc/sizing.md` explains how the sizes were chosen. The schematic views in
`design/opamp/*.sch` are typed out from the same netlist by `make schematics`, and
`make check-schematic` compares the two. There is no layout yet, so every figure on this
page is from the schematic.

## Parts

The top cell `opamp` joins six subcircuits and the two Miller capacitors.

| Instance | Subcircuit | What it holds |
|---|---|---|
| `xbias` | `opamp_bias` | The beta multiplier (a PMOS mirror over one NMOS diode unit and four NMOS units on an n-diffusion `res_generic_nd` resistor, at 2.5 uA), its start-up, and the bias lines. Five lines are fed from `pbeta` for the NMOS side and six from `nbeta` for the PMOS side, the trim DAC's reference among them, each at 1.25 uA. The five cascode lines set their voltage with a diode over a `res_xhigh_po` resistor, and each cascode gate has a MOS bypass capacitor to its rail. |
| `xinput` | `opamp_input` | The NMOS pair on a cascoded tail, the PMOS pair with its n-well on its common source, a replica of each pair at a quarter of its size on a tail of its own, and the two CCDAs. CCDA1 (8:28 units) takes the PMOS replica's current and feeds the NMOS tail, and CCDA2 (2:30 units) takes the NMOS replica's and feeds the PMOS tail. |
| `xsum` | `opamp_summing` | The folded cascode. PMOS folding sources and cascodes sit on top, NMOS cascodes over a mirror sit below, and the floating class-AB control (`mp_ab` and `mn_ab`) sits between the output devices' gates in branch a. |
| `xclassab` | `opamp_classab_bias` | Two diode stacks, each matching an output device and its floating device, which set `vbp_ab` and `vbn_ab`. The diode that matches an output device is one finger of it. |
| `xout` | `opamp_output` | The push-pull output, `mp_out` and `mn_out` at L = 0.5 um. |
| `xdac` | `opamp_trim_dac` | The 6-bit trim DAC. Bit n steers 2^n unit sources into `fold_na` when it is high and into `vss` when it is low, and a fixed source of 32 units always feeds `fold_nb`. |
| `xcc_p`, `xcc_n` | `cap_mim_m3_1` | The Miller capacitors, 37.265 um by 37.265 um each, from `out` to the cascode nodes `fold_na` and `fold_pa`. |

The start-up is a weak inverter of four long PMOS devices in series, pulled down by a
sense device on `nbeta`. While `nbeta` is low, the inverter's output turns on
`mn_startup`, which pulls `pbeta` down and starts the loop. Once the bias runs, the
sense device turns `mn_startup` off again. In the operating points of
`tests/test_opamp_netlist.py` it then carries 0.34 pA at tt, 0.42 fA at ss, -40 °C and
1.62 V, and 12.8 pA at ff, 85 °C and 1.62 V, and the test holds it below 0.1 % of the
bias current. The inverter's four PMOS devices draw a steady 0.73 uA at tt through the
sense device, which the sizing's supply-current budget takes from its runs of the beta
multiplier with its start-up.

The trim DAC's unit sources run short of the sizing's LSB. In the same test at tt on
the first sizing (commit e2a5e2d), each of bits 0 to 4 moved the folding node's current
by 0.94 of its nominal count of LSBs, and bit 5 by 29.9 LSB against 32. Code 32 still injects nothing, because the fixed
source is short by the same share, but the trim reach shrinks with it. The sizing's
reach at ss, -40 °C and 1.62 V was 5.25 mV against the 4.92 mV that the offset budget
needed, so a shortfall of 6 % there left almost no margin. The box's redesign ran the
DAC's reference line at 1.25 uA over 17 units, and the trim bench of step 4 then gave
a reach of 5.03 mV at ss, -40 °C and 1.62 V with resistors and capacitors high, against
the 5.03 mV of 4 σ + 0.5 mV (review finding R6-8). Two mirrors lose current. The DAC's
line sink sits under a cascode at 0.25 V while the beta multiplier's diode sits at its
VGS, and each unit sits at the top folding node's VSD of about 0.22 V while the DAC's
reference diode sits at its VSG of about 0.48 V. In weak inversion each loses about
3 % at tt. The sizing now counts both shares from the device study (`dac_share`) and
runs the reference line over 15 units, so the LSB is drawn at 83.3 nA. Section "Trim"
holds the reach at every CI corner against the sizing.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 V to 1.98 V |
| `vss` | supply | ground, also the substrate tie |
| `inp`, `inn` | input | 0 V to VDD |
| `out` | output | into 5 pF in parallel with 15 kOhm to VDD/2 |
| `trim0` to `trim5` | input | trim code, `trim5` is the MSB, code 32 is no correction |

The subcircuit declares the ports in this order.

## Benches

Each bench is an ngspice deck under `benches/opamp/`. It instantiates `opamp` by
name, takes the supply from `{vdd}` and prints its figures as `name = number`, and
`signoff` supplies the models, the temperature and the cell. Every bench loads the
op-amp's output with 5 pF in parallel with 15 kOhm to VDD/2 and runs at trim code 32,
except the offset bench, whose code is a parameter. Most run the op-amp as a
follower. The loop and gm benches step the input common mode over the whole range,
the swing bench drives the input to either rail, and the others hold it at VDD/2.

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| `dc` | operating point | `iq_ua` | `iq` |
| `startup` | operating point, then a transient with VDD ramped from 0 V in `ramp_us` and held for 50 us | `bias_ua`, `settle_us`, `current_pct` three times | `bias_op`, `startup`, `startup_currents` |
| `dip` | operating point, then a transient from it with VDD at 0.8 V for 1 us | `bias_ua`, `current_pct` three times, `recover_us` | none in `signoff`, judged by `make crossings` |
| `loop` | at each of 37 common-mode steps, an operating point and two AC runs from 1 mHz to 1 GHz | `gbw_min_mhz`, `gbw_spread_pct`, `pm_min_deg`, `dc_gain_db`, and each step's `gbw_mhz_K`, `pm_deg_K`, `dc_gain_db_K` | `gbw_min`, `gbw_spread`, `gbw_flat`, `phase_margin`, `dc_gain` |
| `gm` | at each of 37 common-mode steps, an operating point and two AC points at 100 kHz | `gm_spread_pct`, and each step's `gm_cc_mhz_K` | none, printed by `make characterise` |
| `noise` | noise analysis at 10 kHz | `vn_10k_nv` | `noise` |
| `step` | transient of a 10 mV step at VDD/2, then a swing from 2/9 to 7/9 of VDD and back | `tau_ns`, `slew_vus` | `slew`, and `tau_ns` in the GBW cross-check |
| `offset` | operating point of the follower, then a DC sweep of the open loop over 150 uV either side of the follower's input, in 10 uV steps | `offset_sweep_uv`, `offset_follower_uv` | none yet; the offset cross-check and the mismatch study |
| `cmrr` | operating point with the loop closed at DC only, then two AC points at 100 Hz, on inp alone and on both inputs | `cmrr_db` | `cmrr` |
| `psrr` | operating point of the follower, then AC points at 1 kHz on VDD and on the op-amp's VSS | `psrr_vdd_1k_db`, `psrr_vss_1k_db`, `psrr_1k_db` | `psrr` |
| `swing` | operating points of the follower with the input at 0 V and at VDD | `rail_gap_mv` | `rail_gap` |
| `trim` | one DC sweep of the follower over the 64 trim codes, then the trim-code search in its post script | `offset_uv`, `code`, `measurements`, `in_range`, `offset_untrimmed_uv`, `reach_low_uv`, `reach_high_uv`, `lsb_uv`, `step_largest_uv` | `offset_trimmed`, over 40 samples |

The `dc` bench feeds the op-amp through a source of its own, `Viq`, so `iq_ua` leaves
out the load current and the VDD/2 source.

The `startup` bench compares the bias current and both pair tails at the end of the
ramp with their values in an operating point at full VDD, and prints each share as
`current_pct`. ngspice starts that operating point from 0 V, which is the beta
multiplier's dead state, so the deck pins `nbeta` and `pbeta` near the sizing's tt
voltages with `.nodeset`. The transient starts every node at 0 V (`uic`). Because
ngspice would start it from the nodeset values otherwise, an `.ic` of 0 V sits on the
same two nodes. `bias_ua` is the operating point's bias current, and the `bias_op` row
of `signoff/opamp.toml` holds it near the sizing's range, so a dead operating point
cannot pass as a reference. `settle_us` is the time from the end of the ramp until the
bias current stays within 5 % of its final value. The time step is a thousandth of the
run, which keeps both the 10 us and the 10 ms ramp near a thousand points.

The `dip` bench starts from the same pinned operating point, with no `uic`, so the
transient begins with the op-amp running. VDD holds for 2 us, falls to 0.8 V in
100 ns, stays there for 1 us, comes back in 100 ns and is held for 50 us. The step is
10 ns, about 5,400 points. The bench prints the same three `current_pct` shares at the
end of the run, and `recover_us`, the time from VDD's return until all three currents
are within 5 % of their operating-point values and stay there.

The `offset` bench decodes its parameter `code` into the six trim bits, one DC source
a bit. The follower's error, `offset_follower_uv`, is v(inn) - v(inp). A source in the
feedback path holds the common-mode shift `vcm` - VDD/2, as on the loop bench, so the
output stays at VDD/2 at any `vcm` and the load takes no current. The open-loop sweep
then ties inn to `vcm` and finds the differential input at which the output crosses
VDD/2, `offset_sweep_uv`. Both figures read the same operating point, so with an
open-loop gain A the follower's error is minus the sweep's offset to within
(Vout - VDD/2) / A. Each operating point of this op-amp takes a gmin stepping in
ngspice, about 0.3 s, so the sweep is held to 31 points, and the deck interpolates
linearly between them. A sweep that does not cross VDD/2 exactly once, rising, and a
follower whose output sits more than 50 mV from VDD/2 fail the run with an `Error:`
line, and the missing figure is not printed.

The `cmrr` bench closes the loop through 1 GOhm and 1 F, a time constant of 1e9 s, so
the output sits at the follower's operating point while the AC runs at 100 Hz see the
open loop. The `psrr` bench reads the rejection in the closed-loop follower, where the
output's ripple over the supply's is the supply gain over the open-loop gain. Its
trim bits are tied to the op-amp's own rails, because the registers that drive them
sit on the same supply. The `swing` bench reads the output with the input at either
rail and prints the larger distance from the rail it is driven towards.

The offset cross-check in `tests/test_offset.py` runs the offset bench on the schematic
at tt and trim code 0, where the offset is several millivolts, and holds the
follower's error within 50 uV of minus the sweep's offset, signed. A copy of the bench
with `tests/faults/offset_follower_swapped.patch` applied reads the follower's error
as Vin - Vout, and the check must refuse it. `tests/test_rejection.py` holds each of the
other three benches against a second simulation at tt. The VDD rejection must agree
within 1 dB with a transient of a 10 mV, 1 kHz sine on VDD. The CMRR must agree within
3 dB with the change of the offset bench's follower error between `vcm` of VDD/2 -
50 mV and VDD/2 + 50 mV, where the output stays at VDD/2 and so the open-loop gain
drops out. The rail gap must agree within 5 mV with a DC sweep of the follower's input
from 0 V to VDD.

## Loop gain

The loop bench breaks the follower at the output with Middlebrook's probe. A voltage
injection and a current injection, in two AC runs a step, give a loop gain that holds
whatever loads either side of the break, so the input capacitance and the load stay
in place. A DC source of VCM − VDD/2 in the feedback path, in series with the probe,
keeps the output at VDD/2 while both inputs sit at VCM (DR1). These figures hold with
the output at VDD/2. A follower whose output sits near VDD has less GBW, because the
output device then leaves saturation, and at 85 °C it falls below the 5 MHz of
`gbw_min` near the top of the input range. The deck refuses a run,
with an `Error:` line that `signoff` counts as a failed run, when the output sits more
than 50 mV from VDD/2, when a step does not fall through unity exactly once, or when
the loop gain at 1 mHz is more than 10° from positive. A step without a crossing also
reads 0 MHz and 0°, so it fails the rows even without its error line.

The gm bench runs the same circuit and reads the loop gain at 100 kHz alone, where it
is that of an integrator, T = Gm / (j 2π f Cc). It prints Gm / (2π Cc), the unity-gain
frequency that the input stage and the Miller capacitors would give without the
higher poles.

The table gives the loop's figures of the first sizing on the schematic at the three
CI corners of that time. The figures of today's design over the whole box are in the
section "Characterisation" below. They come from the loop and gm runs of `make
characterise` on the working tree that became commit 86bd72e, and the sign-off run of `signoff/opamp.toml` in CI on a clean clone of
commit 21e2d7e, whose netlist and benches are the same, gave the same row figures.
A step K is at VCM = K × VDD/36.

| Corner | GBW at VDD/2 (MHz) | Least GBW (MHz) | GBW spread (%) | Least phase margin (deg) | Least DC gain (dB) | Gm / (2π Cc) at VDD/2 (MHz) | Gm spread (%) |
|---|---|---|---|---|---|---|---|
| tt | 7.13 | 6.02 at step 33 | 15.6, low at step 33 | 56.2 at step 27 | 67.1 at step 0 | 8.67 | 9.6, high at step 7 |
| ss_hot | 6.95 | 5.82 at step 34 | 16.3, low at step 34 | 56.0 at step 26 | 64.7 at step 0 | 8.55 | 8.7, high at step 8 |
| ff_cold | 7.43 | 6.27 at step 32 | 17.4, high at step 3 | 56.3 at step 28 | 69.2 at step 0 | 8.89 | 12.9, high at step 7 |
| Row | | `gbw_min`, at least 5 | `gbw_spread`, at most 25, and `gbw_flat`, at most 23 | `phase_margin`, at least 50 | `dc_gain` (stretch), at least 75 | | |

The crossing sits 12 % to 29 % below Gm / (2π Cc). The folding cascodes and the
floating class-AB control carry the signal from the folding nodes to the output
devices' gates, and they add phase and take gain near the crossing. Their gm follows
the branch current, which is least with the NMOS pair alone near VDD, so the GBW is
least there although Gm stays within 4 % of its mid-supply value. The DC gain is least
at VCM = 0 V, where the bottom folding mirror carries the PMOS pair's whole tail and
its output resistance is lowest. It misses the stretch row at every corner and stands
in `signoff/pending`.

### What the loop bench changed

The first netlist (commit b44a556) missed two binding rows at ss_hot. We found two
causes in operating points along the input range and changed the sizing in three
recorded attempts, each run with `signoff sim` of the loop bench on an edited copy of
the netlist. Two more attempts, on the Miller capacitors and on the CCDA2 count,
followed the corner crossings (section "Misses at the crossings").

| Netlist | tt: least GBW, spread, margin | ss_hot | ff_cold |
|---|---|---|---|
| Commit b44a556 | 5.03 MHz, 19.6 %, 57.0° | 4.51 MHz, 25.5 %, 56.9° | not run |
| 1: bottom folding node about 0.1 V higher (its cascode line's resistor 37 um long instead of 22.96 um) | 5.05 MHz, 22.7 %, 57.0° | 4.88 MHz, 23.4 %, 57.1° | 5.23 MHz, 23.3 %, 56.5° |
| 2: as 1, with the top folding sources widened for 5 uA more | 5.57 MHz, 15.7 %, 58.8° | 5.39 MHz, 16.3 %, 58.7° | not run |
| 3: as 2, with both Miller capacitors at 0.88 of their area | 6.10 MHz, 16.5 %, 56.8° | 5.90 MHz, 17.1 %, 56.7° | not run |
| `make sizing` with the changes below, CCDA2 at 2:34 | 5.99 MHz, 15.8 %, 56.0° | 5.78 MHz, 16.5 %, 55.9° | 6.23 MHz, 20.7 %, 56.2° |
| `make sizing` with CCDA2 at 2:32 from the targets | 6.02 MHz, 15.6 %, 56.2° | 5.82 MHz, 16.3 %, 56.0° | 6.27 MHz, 17.4 %, 56.3° |

The first cause was the bottom folding mirror. At VCM = 0 V it carries the folding
current and half the PMOS pair's tail, 60.8 uA at tt, and its drain sat at 0.149 V
against a VDSAT of 0.219 V. Its output conductance, 199 uS against the cascode's
343 uS of gm, took about a third of the PMOS pair's signal current, and the loop's DC
gain fell to 60.5 dB there. The sizing had set the bottom node at the mirror's VDSAT
at its mid-supply current. It now takes the VDSAT at the VCM = 0 V current, which puts
the node at 0.259 V at tt instead of 0.181 V.

The second cause was the branch current with the NMOS pair alone. At VCM = 3 VDD/4 the
top cascode carried 10.6 uA at tt, against 21.8 uA at VCM = 0 V, and the crossing fell
with it. The sizing's `fold_extra_ua` is now 10 uA instead of 5 uA, which costs about
10 uA of supply current.

The third change sets the Miller capacitors for a Gm / (2π Cc) of 9 MHz at tt instead
of 8 MHz, because the crossing lands well below that figure. Cc is now 6.4 pF, which
also moves the slew rate up. The sizing run also chose CCDA2's units afresh from its
input-stage runs, 2:34 instead of 2:30, because the raised bottom node changes the
PMOS pair's drains near 0 V, and the input-stage runs now see it. The crossings then
showed that count too strong at the cold corners, and the targets now give 2:32.

### Output quiescent current over the input range

The floating class-AB control holds the output devices' gates by a translinear loop,
but its own current follows the branch current, which moves with VCM. Operating points
of the loop bench's circuit (ngspice on commit 21e2d7e, at VCM = 0, VDD/4, VDD/2,
3 VDD/4 and VDD) gave this output current, drawn for 50 uA.

| Corner | 0 | VDD/4 | VDD/2 | 3 VDD/4 | VDD |
|---|---|---|---|---|---|
| tt | 45.8 uA | 49.6 uA | 56.0 uA | 59.1 uA | 67.9 uA |
| ss_hot | 48.8 uA | 51.4 uA | 59.5 uA | 65.0 uA | 72.2 uA |

At VDD/2 the sizing's class-AB loop predicts 58.7 uA at tt and 59.4 uA at ss_hot
(`doc/sizing.md`, section "Class-AB stack"), 4.9 % above and 0.3 % below these operating points.
The output branch's share of the supply current runs about 12 uA above its VDD/2
value with the input near VDD. The `iq` row is defined at VDD/2, and the loop bench holds the phase margin
over the whole range, where the output pole moves with this current.

## Noise and step response

On the first sizing the noise bench gave the input-referred noise at 10 kHz as
21.77 nV/√Hz at tt, 23.92 at ss_hot and 19.10 at ff_cold, against the 30 nV/√Hz row
(sign-off run of CI on a clean clone of commit 21e2d7e). Over the box today's design
gives at most 27.9 nV/√Hz, at ff, 1.62 V, 85 °C with resistors and capacitors high
(section "Characterisation").
The sizing's budget at tt is 21.44 nV/√Hz, 1.5 % below the bench, and `make test`
holds the two within 20 %.

On the first sizing the step bench gave a small-step time constant of 18.34 ns at tt,
18.58 ns at ss_hot and 17.89 ns at ff_cold (`make characterise`). At tt, 1 / (2π τ) is 8.68 MHz, close to
the gm bench's Gm / (2π Cc) of 8.67 MHz, because the first moment of the settling
follows the integrator and not the crossing. The loop's crossing at VDD/2 sits below
it, and `make test` holds the two within 25 % (the GBW cross-check below). The slew
rate is 5.44 V/us at tt, 6.50 V/us at ss_hot and 4.67 V/us at ff_cold (sign-off run). The falling edge is
the slower one at every corner, and at ff_cold it misses the 5 V/us stretch row,
which stands in `signoff/pending`.

The GBW cross-check in `tests/test_noise_step.py` runs the loop bench and the step bench
at tt and holds the loop's crossing at VDD/2 (step 18) within 25 % of 1 / (2π τ). A
planted copy of the loop bench, made by applying `tests/faults/loop_gain_two.patch`,
reads the frequency where the loop gain is 2 instead of 1, and the check must refuse
it. With the netlist of commit 21e2d7e, the loop bench gave 7.13 MHz at step 18, 17.8 %
below 1 / (2π τ), and the planted copy 4.01 MHz, 53.8 % below.

The gap is what a second pole gives. For a loop gain of ωu / (s (1 + s / p2)), the
follower's step settles with a first moment of 1 / ωu, while the loop crosses unity
at ωu sin(PM). With the 61.9° that the loop bench gives at step 18, that puts the
crossing at 0.88 of 1 / (2π τ), or 7.65 MHz. The op-amp has more than one pole above
the crossing, and the bench reads 7 % below that estimate.

## Offset, rejection and swing

The CI sign-off on a clean clone of commit 9cb80fe gave these figures on the schematic.
The offset bench feeds no row of the sign-off, so its column comes from `make
characterise` on the same commit, at trim code 32. `ff_hot_low_rc_high` is not among
the characterisation's corners. The characterisation of commit 03773e5, whose DAC
reference has 15 units in place of 17, stands in section "Characterisation", and its
offsets at code 32 lie within 70 uV of these.

| Corner | CMRR at 100 Hz (dB) | VDD rejection at 1 kHz (dB) | VSS rejection at 1 kHz (dB) | Rail gap (mV) | Offset at code 32 (uV) |
|---|---|---|---|---|---|
| `tt` | 116.4 | 60.5 | 61.2 | 10.8 | -1650 |
| `ss_hot` | 96.2 | 56.1 | 56.8 | 13.9 | -1537 |
| `ff_cold` | 93.4 | 66.4 | 67.0 | 8.4 | -1538 |
| `ss_cold_rc_high` | 82.9 | 59.8 | 59.7 | 10.7 | -546 |
| `ff_hot_rc_low` | 83.8 | 60.9 | 63.4 | 12.3 | -3883 |
| `ss_hot_rc_low` | 89.7 | 53.9 | 54.5 | 13.9 | -1770 |
| `ff_hot_low_rc_high` | 89.2 | 61.2 | 63.9 | 11.5 | not run |

The `cmrr` row (at least 70 dB) and the `rail_gap` row (at most 100 mV) are met at every
CI corner. The `psrr` row (at least 60 dB) is missed at `ss_hot`, `ss_cold_rc_high` and
`ss_hot_rc_low`, the least being 53.9 dB. The VDD side is the weaker one at every
corner but `ss_cold_rc_high`, and it is weakest hot at ss. The row is a stretch row,
so it gates nothing, and its miss stands in `signoff/pending`.

The schematic's offset at code 32 is negative at every named corner of the
characterisation, from -0.55 mV at `ss_cold_rc_high` to -3.88 mV at `ff_hot_rc_low`.
It is a systematic offset, since the schematic has no mismatch, and it takes its share
of the trim range before any sample's own offset does.

On the working tree that became commit 9cb80fe, the cross-checks of `make test` at tt
gave these pairs. At trim code 0 the sweep's offset was -7766.8 uV and the follower's
error +7764.5 uV, 2.4 uV apart against the 50 uV window. The planted copy that reads
Vin - Vout put the two 15.5 mV apart. The VDD rejection was 60.49 dB from the ripple
transient and 60.49 dB from the AC bench. The CMRR was 116.5 dB from the offset bench's
follower error at 0.85 V and 0.95 V and 116.4 dB from the AC bench, and the rail gap
10.81 mV from the input sweep and from the swing bench.

## Sign-off configurations

`signoff/opamp.toml` is the one that CI runs. It holds the locked limits of
`signoff/opamp.limits.toml` at their five corners, the project's two corners
`ss_hot_rc_low` (ss, 1.62 V, 85 °C, resistors and capacitors low, where the least
phase margin fell on the first sizing, R5-3) and `ff_hot_low_rc_high` (ff, 1.62 V,
85 °C, both high, where the least GBW and the largest noise fall today, R6-3), the
`dc`, `startup`, `loop`, `gm`, `noise`, `step`, `offset`, `cmrr`, `psrr` and `swing`
benches, the project's `bias_op` and `gbw_flat` rows and four faults. `signoff` runs no
bench that feeds no row, so the `gm` and `offset` benches are listed for `signoff sim`
and `make characterise` only. `signoff/opamp_crossings.toml` holds the
same limits and cell, the `dc`, `startup` and `dip` benches and the six crossing
corners below, and has no rows of its own. CI does not run it, and `make crossings`
runs it at these six corners only. `signoff/opamp_characterise.toml` adds the other
benches and four corners to it for `make characterise`.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_low` | ss | 1.62 | -40 | typical |
| `ff_hot_low` | ff | 1.62 | 85 | typical |
| `ss_hot_rc_low` | ss | 1.62 | 85 | both low |
| `ss_hot_rc_high` | ss | 1.62 | 85 | both high |
| `ff_cold_rc_low` | ff | 1.98 | -40 | both low |
| `ff_cold_rc_high` | ff | 1.98 | -40 | both high |

Each fault of `signoff/opamp.toml` applies a patch from `tests/faults/` to a copy of
the netlist and reruns one row, which must then fail. The figures below, at tt,
ss_hot and ff_cold, come from the sign-off run of CI on a clean clone of commit
21e2d7e, the first sizing, which reported all four faults caught. On commit c93e807
the sign-off run caught all four again at six corners, and a review run of the
faults there gave 30.3 to 36.1° with the Miller capacitors at a quarter and a spread
of 46.0 to 55.6 % with the CCDA ratio at 1 (review record of step 3b,
`doc/design_review.rst`).

| Fault | What the patch does | Row that must fail | Nominal | With the fault |
|---|---|---|---|---|
| `startup_removed` | deletes the start-up device | `startup_currents` | 100 % | 12 of the 15 values outside the row, the least 2e-6 % |
| `miller_quarter` | halves both Miller capacitors' width and length | `phase_margin` | 56.2, 56.0 and 56.3° | 34.5, 33.8 and 34.1° |
| `ccda_ratio` | leaves both CCDAs as many output units as diode units | `gbw_spread` | 15.6, 16.3 and 17.4 % | 47.8, 48.2 and 46.8 % |
| `ccda_ratio_flat` | the same patch | `gbw_flat` | as above | as above |

The project's `gbw_flat` row holds the same figure as `gbw_spread` to 23 %. On the
first sizing, with the sizing's margin of 5 points each side of the nominal and fault
spreads, the band ran from 22.4 to 41.8 %, and 23 % was the round figure nearest its
low end. With CCDA2 at 2:30 the nominal spread over the box is at most 19.88 %, at
ss, 1.62 V, -40 °C with both high (section "Characterisation"), so the row keeps
3.1 points of room.

## Corner crossings

`make crossings` runs `benches/opamp/crossings.py`. The script makes one `signoff sim`
run for each corner and bench on the schematic, with the startup bench once at each
ramp, which is 24 runs, three at a time and one ngspice thread each. Each run's folder
is `build/crossings/CORNER/RUN`. The script judges the printed values against the
locked `iq`, `startup` and `startup_currents` rows and the `bias_op` row. The dip's
currents are held to `startup_currents` and its bias to `bias_op`, like the startup
bench's. No row bounds `recover_us`, so it is only printed. A value past its row, or a run that `signoff sim` ends with a non-zero exit,
is written into the table as a miss, and the script then fails. A run whose output
cannot be read (an ngspice error, a missing or garbled figure) fails the script and
leaves this page alone. The table between the markers below is written by the script.

<!-- begin crossings -->
| Corner | iq (uA) | Bias (uA) | Settling, 10 us and 10 ms ramps (us) | Currents, 10 us ramp (%) | Currents, 10 ms ramp (%) | Currents after the dip (%) | Recovery (us) | Result |
|---|---|---|---|---|---|---|---|---|
| `ss_cold_low` | 153.4 | 2.326 | 0 and 0 | 100 | 100 | 100 | 0.7886 | met |
| `ff_hot_low` | 195.2 | 2.488 | 0 and 0 | 100 | 100 | 100 | 0.4901 | met |
| `ss_hot_rc_low` | 208.2 | 2.899 | 0 and 0 | 100 | 100 | 100 | 0.6263 | met |
| `ss_hot_rc_high` | 168.1 | 2.3 | 0 and 0 | 100 | 100 | 100 | 0.6855 | met |
| `ff_cold_rc_low` | 203.4 | 2.731 | 0 and 0 | 100 | 100 | 100 | 0.4197 | met |
| `ff_cold_rc_high` | 165.8 | 2.184 | 0 and 0 | 100 | 100 | 100 | 0.4962 | met |

Each figure comes from `signoff sim signoff/opamp_crossings.toml BENCH --corner CORNER --schematic`, with BENCH `dc` for iq, `startup` with `--at ramp_us=10` or `--at ramp_us=10000` for the two ramps, and `dip` for the dip. The bias column spans the operating points of the two startup runs and the dip run. The runs were made by `make crossings` on commit c93e807df6e4 (sha256 of the files read: 60297408460f0cef).
<!-- end crossings -->

On the working tree that added the crossings, `make crossings` took 44 s and 48 s in
two runs, three runs at a time on a shared eight-core machine. A dc run took 1.4 to
2.1 s, a startup run 3.0 to 6.0 s and a dip run 9.8 to 13.1 s.

The dip does not show that the start-up device works. With
`tests/faults/startup_removed.patch` applied to a copy of the netlist, the dip bench
(`signoff sim` on a copy of `signoff/opamp_crossings.toml` that names that netlist, at
tt, `ss_cold_low` and `ff_cold_rc_high`) still ended with every current between
99.997 % and 100 % of its operating-point value. The bias keeps running through the
microsecond at 0.8 V and never falls into its dead state, so the dip shows only that
the operating point comes back. The start-up device is covered by the startup bench's
fault.

The supply current is the figure with the least room. It follows the beta multiplier,
which runs higher with low resistors and at 85 °C, and it rises with VDD. We ran the
dc bench past the six corners above with `signoff sim signoff/opamp_crossings.toml dc
--corner ss_hot_rc_low,ff_cold_rc_low --schematic --at vdd=1.62,1.98 --at
temp=-40,85` on commit 21e2d7e. At 85 °C with low resistors and
capacitors, iq passed the 250 uA row in all four runs. It was 252.7 uA at ss and
1.62 V, 276.3 uA at ss and 1.98 V, 265.0 uA at ff and 1.62 V and 288.5 uA at ff and
1.98 V. With typical resistors and capacitors, `signoff sim
signoff/opamp_crossings.toml dc --corner tt,ss_hot,ff_hot_low --schematic --at
vdd=1.98 --at temp=85` gave 234.4, 230.6 and 242.6 uA. The heavier folding branches
of step 3a added about 10 uA everywhere, and at ss, 85 °C and 1.62 V with low
resistors the crossing itself now misses the row.

<!-- begin characterise -->
## Characterisation

`make characterise` runs `benches/opamp/characterise.py`, which simulates the op-amp's schematic over the specification's operating box and at the named corners of `signoff/opamp_characterise.toml`, judges every row that its benches feed, and writes this section and its plot.

The box spans VDD 1.62 V and 1.98 V, -40 °C and 85 °C, process tt, ss and ff, and the kit's resistors and capacitors both low, both typical or both high, which makes 36 extreme corners. The `dc`, `noise`, `psrr`, `cmrr` and `swing` benches run at all of them, and the `loop` bench at the 24 with both passives low or both high. Each process and passive setting is run from one base corner of the configurations, whose supply and temperature `--at vdd=1.62,1.98 --at temp=-40,85` replaces, so that one `signoff sim` run makes its four box corners. The table of box corners names the base of each.

The `gm`, `step`, `offset` and `startup` (with a 10 us ramp) benches run at every named corner, and the `loop` bench also at `tt`, `ss_hot` and `ff_cold` for the plot. The configuration includes the locked limits and `signoff/opamp_crossings.toml`, which brings the cell, the `dc` and `startup` benches and the crossing corners. It adds the other benches, each process at the other supply, and the base corners that the box lacked. The locked and the configuration's own corners are `tt_low`, `tt`, `tt_rc_low`, `tt_rc_high`, `tt_high`, `ss_hot`, `ss_cold_rc_high`, `ss_hot_high`, `ff_cold_low`, `ff_cold` and `ff_hot_rc_low`, and the crossing corners `ss_cold_low`, `ff_hot_low`, `ss_hot_rc_low`, `ss_hot_rc_high`, `ff_cold_rc_low` and `ff_cold_rc_high` follow them.

That is 122 `signoff sim` runs making 275 simulations, 3 at a time with one ngspice thread each, in `build/characterise/CORNER/RUN` for the named corners and `build/characterise/box/BASE/RUN` for the box.

A run that fails, a figure that is missing or a line that cannot be read fails the command and leaves this section alone. So does a box run whose folders or decks are not at the corners asked for, and a run whose exit disagrees with our own judgement of the locked rows. A binding row that is missed is written into the table, and the command then fails.

### Rows

The worst value of a row is the one with the least room to its nearer bound, over every run of its bench, at the box corners and the named corners alike.

| Row | Kind | Figure | Limit | Worst | Where | Result |
|---|---|---|---|---|---|---|
| `iq` | binding | `dc.iq_ua` | at most 250 uA | 239.9 uA | ff, 1.98 V, 85 °C, R and C low | met |
| `gbw_min` | binding | `loop.gbw_min_mhz` | at least 5 MHz | 5.177 MHz | ff, 1.62 V, 85 °C, R and C high | met |
| `gbw_spread` | binding | `loop.gbw_spread_pct` | at most 25 % | 19.8 % | ss, 1.62 V, -40 °C, R and C high | met |
| `phase_margin` | binding | `loop.pm_min_deg` | at least 50 deg | 53.62 deg | ff, 1.62 V, 85 °C, R and C low | met |
| `noise` | binding | `noise.vn_10k_nv` | at most 30 nV/rtHz | 28 nV/rtHz | ff, 1.62 V, 85 °C, R and C high | met |
| `startup` | binding | `startup.settle_us` | at most 20 us | 0 us | `tt_low` | met |
| `startup_currents` | binding | `startup.current_pct`, not at ramp_us = 10000 | 95 to 105 % | 100 % | `tt_rc_low`, bias | met |
| `dc_gain` | stretch | `loop.dc_gain_db` | at least 75 dB | 54.24 dB | ff, 1.62 V, 85 °C, R and C low | missed (stretch) |
| `rail_gap` | stretch | `swing.rail_gap_mv` | at most 100 mV | 13.97 mV | ss, 1.62 V, 85 °C, R and C low | met (stretch) |
| `slew` | stretch | `step.slew_vus` | at least 5 V/us | 4.618 V/us | `ff_cold_rc_high` | missed (stretch) |
| `cmrr` | stretch | `cmrr.cmrr_db` | at least 70 dB | 78.89 dB | ss, 1.62 V, -40 °C, R and C low | met (stretch) |
| `psrr` | stretch | `psrr.psrr_1k_db` | at least 60 dB | 53.77 dB | ss, 1.62 V, 85 °C, R and C low | missed (stretch) |
| `bias_op` (`signoff/opamp.toml`) | binding | `startup.bias_ua` | 1.67 to 3.519 uA | 2.087 uA | `ss_cold_rc_high` | met |
| `gbw_flat` (`signoff/opamp.toml`) | binding | `loop.gbw_spread_pct` | at most 23 % | 19.8 % | ss, 1.62 V, -40 °C, R and C high | met |

### Box corners

The loop bench is not run with typical resistors and capacitors, so those rows have no loop figures.

| Corner | Run from | iq (uA) | Noise at 10 kHz (nV/rtHz) | GBW least (MHz) | GBW spread (%) | Phase margin least (deg) | DC gain least (dB) | PSRR at 1 kHz (dB) | CMRR at 100 Hz (dB) | Rail gap (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, -40 °C, R and C low | `tt_rc_low` | 175.2 | 19.23 | 8.608 | 14.11 | 54.95 | 68.08 | 56.41 | 89.98 | 9.476 |
| tt, 1.62 V, 85 °C, R and C low | `tt_rc_low` | 210.8 | 25.61 | 7.464 | 12.83 | 53.68 | 58.5 | 54.11 | 84.61 | 12.64 |
| tt, 1.98 V, -40 °C, R and C low | `tt_rc_low` | 201.5 | 19.03 | 9.304 | 12.82 | 55.65 | 71.81 | 62.92 | 96.99 | 9.486 |
| tt, 1.98 V, 85 °C, R and C low | `tt_rc_low` | 232.9 | 25.77 | 7.907 | 11.73 | 54.19 | 60.72 | 59.38 | 87.54 | 12.14 |
| tt, 1.62 V, -40 °C, R and C typical | `tt_low` | 156.4 | 19.93 |  |  |  |  | 58.38 | 89.74 | 9.449 |
| tt, 1.62 V, 85 °C, R and C typical | `tt_low` | 188.8 | 26.56 |  |  |  |  | 56.62 | 89.55 | 12.58 |
| tt, 1.98 V, -40 °C, R and C typical | `tt_low` | 180.5 | 19.64 |  |  |  |  | 65.15 | 93.15 | 9.478 |
| tt, 1.98 V, 85 °C, R and C typical | `tt_low` | 209.2 | 26.52 |  |  |  |  | 62.45 | 93.95 | 12.11 |
| tt, 1.62 V, -40 °C, R and C high | `tt_rc_high` | 141.3 | 20.63 | 6.17 | 17.73 | 59.25 | 70.46 | 59.94 | 89.5 | 9.427 |
| tt, 1.62 V, 85 °C, R and C high | `tt_rc_high` | 171.2 | 27.47 | 5.421 | 11.61 | 58.66 | 60.14 | 58.77 | 95.38 | 12.53 |
| tt, 1.98 V, -40 °C, R and C high | `tt_rc_high` | 163.5 | 20.26 | 6.663 | 17.32 | 59.61 | 74.44 | 66.82 | 91.25 | 9.471 |
| tt, 1.98 V, 85 °C, R and C high | `tt_rc_high` | 190.1 | 27.28 | 5.734 | 10.65 | 58.69 | 62.49 | 65.03 | 104.7 | 12.08 |
| ss, 1.62 V, -40 °C, R and C low | `ss_hot_rc_low` | 172.6 | 19.18 | 8.599 | 14.52 | 54.85 | 68.88 | 56.3 | 78.89 | 10.81 |
| ss, 1.62 V, 85 °C, R and C low | `ss_hot_rc_low` | 208.8 | 25.08 | 7.493 | 13.57 | 53.68 | 61.28 | 53.77 | 89.56 | 13.97 |
| ss, 1.98 V, -40 °C, R and C low | `ss_hot_rc_low` | 199.7 | 18.92 | 9.312 | 13.69 | 55.3 | 72.83 | 62.32 | 94.32 | 10.89 |
| ss, 1.98 V, 85 °C, R and C low | `ss_hot_rc_low` | 230.9 | 25.16 | 7.94 | 12.36 | 54.08 | 63.57 | 58.81 | 91.97 | 13.51 |
| ss, 1.62 V, -40 °C, R and C typical | `ss_hot` | 153.9 | 19.92 |  |  |  |  | 58.12 | 81.13 | 10.78 |
| ss, 1.62 V, 85 °C, R and C typical | `ss_hot` | 186.5 | 26.08 |  |  |  |  | 56.03 | 95.91 | 13.9 |
| ss, 1.98 V, -40 °C, R and C typical | `ss_hot` | 178.4 | 19.58 |  |  |  |  | 64.31 | 92.55 | 10.88 |
| ss, 1.98 V, 85 °C, R and C typical | `ss_hot` | 206.7 | 25.99 |  |  |  |  | 61.48 | 100.3 | 13.47 |
| ss, 1.62 V, -40 °C, R and C high | `ss_cold_rc_high` | 138.8 | 20.64 | 6.152 | 19.8 | 59.06 | 71.25 | 59.54 | 82.77 | 10.75 |
| ss, 1.62 V, 85 °C, R and C high | `ss_cold_rc_high` | 168.6 | 27.04 | 5.429 | 12.25 | 58.6 | 63.98 | 57.92 | 105.4 | 13.85 |
| ss, 1.98 V, -40 °C, R and C high | `ss_cold_rc_high` | 161.3 | 20.24 | 6.66 | 19.13 | 59.71 | 75.45 | 65.8 | 91.47 | 10.88 |
| ss, 1.98 V, 85 °C, R and C high | `ss_cold_rc_high` | 187.3 | 26.82 | 5.747 | 11.22 | 58.82 | 66.5 | 63.63 | 130.4 | 13.45 |
| ff, 1.62 V, -40 °C, R and C low | `ff_hot_rc_low` | 177.7 | 19.42 | 8.605 | 13.37 | 55.02 | 67 | 56.7 | 101.7 | 8.485 |
| ff, 1.62 V, 85 °C, R and C low | `ff_hot_rc_low` | 217.2 | 26.25 | 6.91 | 18.61 | 53.62 | 54.24 | 55.19 | 80.44 | 11.61 |
| ff, 1.98 V, -40 °C, R and C low | `ff_hot_rc_low` | 203.9 | 19.27 | 9.289 | 12.01 | 55.49 | 70.51 | 63.67 | 100.5 | 8.395 |
| ff, 1.98 V, 85 °C, R and C low | `ff_hot_rc_low` | 239.9 | 26.45 | 7.2 | 19.05 | 53.88 | 56.45 | 60.83 | 83.55 | 12.37 |
| ff, 1.62 V, -40 °C, R and C typical | `ff_cold_low` | 159 | 20.07 |  |  |  |  | 58.86 | 94.86 | 8.46 |
| ff, 1.62 V, 85 °C, R and C typical | `ff_cold_low` | 195.7 | 27.15 |  |  |  |  | 58.3 | 84.54 | 11.55 |
| ff, 1.98 V, -40 °C, R and C typical | `ff_cold_low` | 183 | 19.81 |  |  |  |  | 66.27 | 93.48 | 8.387 |
| ff, 1.98 V, 85 °C, R and C typical | `ff_cold_low` | 216.6 | 27.13 |  |  |  |  | 64.95 | 88.84 | 11.34 |
| ff, 1.62 V, -40 °C, R and C high | `ff_cold_rc_high` | 143.9 | 20.73 | 6.18 | 15.5 | 59.42 | 69.28 | 60.6 | 92.16 | 8.44 |
| ff, 1.62 V, 85 °C, R and C high | `ff_cold_rc_high` | 178.3 | 28 | 5.177 | 15.26 | 58.54 | 54.35 | 61.19 | 88.97 | 11.5 |
| ff, 1.98 V, -40 °C, R and C high | `ff_cold_rc_high` | 166.2 | 20.38 | 6.662 | 15.07 | 59.82 | 73.01 | 68.24 | 90.75 | 8.38 |
| ff, 1.98 V, 85 °C, R and C high | `ff_cold_rc_high` | 197.8 | 27.8 | 5.338 | 16.55 | 58.95 | 56.6 | 68.91 | 95.86 | 11 |

### Named corners

A cell with two numbers gives the least and the greatest of the values printed at that corner. The currents are the bias current and both pair tails at the end of the 10 us ramp, as a share of their operating-point values. The loop figures stand at the plot's corners only.

| Corner | Process, VDD, temperature, passives | GBW least (MHz) | GBW spread (%) | Phase margin least (deg) | DC gain least (dB) | Gm spread (%) | Slew (V/us) | Time constant (ns) | Settling (us) | Currents (%) | Offset at code 32 (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_low` | tt, 1.62 V, 27 °C, R and C typical |  |  |  |  | 7.874 | 6.405 | 16.69 | 0 | 100 | -1478 |
| `tt` | tt, 1.8 V, 27 °C, R and C typical | 6.967 | 12.01 | 56.83 | 67.07 | 7.501 | 6.241 | 16.21 | 0 | 100 | -1677 |
| `tt_rc_low` | tt, 1.8 V, 27 °C, R and C low |  |  |  |  | 8.015 | 8.27 | 12.99 | 0 | 100 | -1971 |
| `tt_rc_high` | tt, 1.8 V, 27 °C, R and C high |  |  |  |  | 9.761 | 4.859 | 19.89 | 0 | 100 | -1470 |
| `tt_high` | tt, 1.98 V, 27 °C, R and C typical |  |  |  |  | 7.374 | 6.103 | 15.78 | 0 | 100 | -1815 |
| `ss_hot` | ss, 1.62 V, 85 °C, R and C typical | 6.354 | 12.92 | 56.23 | 62.8 | 7.926 | 6.916 | 17.44 | 0 | 100 | -1563 |
| `ss_cold_rc_high` | ss, 1.62 V, -40 °C, R and C high |  |  |  |  | 16.89 | 4.839 | 18.97 | 0 | 100 | -554.1 |
| `ss_hot_high` | ss, 1.98 V, 85 °C, R and C typical |  |  |  |  | 7.366 | 6.409 | 16.59 | 0 | 100 | -1969 |
| `ff_cold_low` | ff, 1.62 V, -40 °C, R and C typical |  |  |  |  | 9.864 | 5.901 | 15.7 | 0 | 100 | -1292 |
| `ff_cold` | ff, 1.98 V, -40 °C, R and C typical | 7.831 | 12.9 | 57.96 | 71.96 | 8.956 | 5.871 | 14.69 | 0 | 100 | -1561 |
| `ff_hot_rc_low` | ff, 1.98 V, 85 °C, R and C low |  |  |  |  | 21.67 | 8.516 | 13.63 | 0 | 100 | -3948 |
| `ss_cold_low` | ss, 1.62 V, -40 °C, R and C typical |  |  |  |  | 14.39 | 6.272 | 15.39 | 0 | 100 | -608.1 |
| `ff_hot_low` | ff, 1.62 V, 85 °C, R and C typical |  |  |  |  | 19.54 | 6.452 | 17.81 | 0 | 100 | -3122 |
| `ss_hot_rc_low` | ss, 1.62 V, 85 °C, R and C low |  |  |  |  | 7.962 | 9.368 | 13.96 | 0 | 100 | -1802 |
| `ss_hot_rc_high` | ss, 1.62 V, 85 °C, R and C high |  |  |  |  | 9.942 | 5.298 | 21.41 | 0 | 100 | -1388 |
| `ff_cold_rc_low` | ff, 1.98 V, -40 °C, R and C low |  |  |  |  | 8.665 | 7.671 | 11.78 | 0 | 100 | -1848 |
| `ff_cold_rc_high` | ff, 1.98 V, -40 °C, R and C high |  |  |  |  | 11.05 | 4.618 | 18.02 | 0 | 100 | -1366 |

### Gm and GBW against input common mode

![Gm and GBW against input common mode](opamp/gm_gbw_vcm.png)

The upper plots give the `gm` bench's Gm / (2 pi Cc) and the `loop` bench's unity-gain frequency at every common-mode step, at `tt`, `ss_hot` and `ff_cold`. The lower plots give both as a share of their value at VDD/2. The study's plain input stage is not plotted, because no `--study` folder was given.

Every figure in this section comes from `make characterise` with `signoff/opamp_characterise.toml`, each run `signoff sim signoff/opamp_characterise.toml BENCH --corner CORNER --schematic -j 1`, with `--at vdd=1.62,1.98 --at temp=-40,85` for the box and `--at ramp_us=10` for the startup bench, on commit 03773e5dc6b8 (sha256 of the files read: 6dd05a37bf5734f4). The 122 runs took 769 s, 3 at a time.
<!-- end characterise -->

### Misses at the crossings on the first sizing

This section keeps the record of the first sizing (commits 86bd72e to e2a5e2d). The
three CI corners of that time held every binding row, but two figures miss at crossings that CI
does not run, and each stands in `signoff/pending`. The supply current passes 250 uA
at 85 °C with low resistors, as above. The least GBW falls to 4.75 MHz with high
resistors and capacitors at ss and 85 °C, because Gm follows the beta multiplier's
resistor and Cc follows the capacitors. A smaller Cc raises it, at the cost of phase
margin, whose least, 53.4°, is at the low resistors and capacitors. We tried both
Miller capacitors at 0.9 of their area (37.81 um square, with CCDA2 at 2:34) with
`signoff sim` of the loop bench on a copy of the repository. The least GBW became
5.09 MHz with both high, and the least phase margin 51.8° at ss and 52.3° at ff with
both low, and 54.8° at ff_cold. `make sizing` with a target of 10.1 MHz, which gives
5.7 pF, refused that Cc at 21 of its 27 corners, because the output pole then sits
below 3.75 times the predicted GBW (DR6). That run took the output devices at their
drawn current. The sizing now solves the class-AB loop for it, which raises the
least output pole over GBW at 6.4 pF to 4.07 (ss, -40 °C, 1.62 V). Since the GBW
scales with 1 / Cc, 0.9 of the area would give about 3.66 there, still short of
3.75. We kept 6.4 pF, so the miss stands.

With CCDA2 at 2:34, as the sizing's search chose it, the GBW spread reached 25.4 % at
ss, -40 °C and 1.62 V, past both `gbw_spread` and `gbw_flat`. There the count lifted
the PMOS pair's Gm 22 % above its mid-supply value below about 0.45 V. The search
balances that corner against ff, 85 °C and 1.62 V, where the same pair's Gm at 0 V is
21 % below its mid-supply value, because its VSG is small and the raised bottom
folding node leaves it little VDS (R4-1). It balances the input stage's Gm spread,
though, while the loop's GBW spread at ff, 85 °C and 1.62 V was only 15.8 %. We
removed two output units from a copy of the netlist and ran the loop bench at every
corner of `make characterise` but the four at the other supply. The largest spread
was 22.5 %, so the targets now give CCDA2 as 2:32, and `make sizing` keeps the search
only for its table. On the resized netlist the largest spread over every corner is
22.1 %, at ss, -40 °C and 1.62 V (section "Characterisation").

## Mismatch at tt

The untrimmed offset and the loop's figures over 40 mismatch samples with fixed seeds.
The table, the histogram and the per-sample figures below are written by
`benches/opamp/mismatch.py`.

<!-- begin mismatch -->

`make mismatch` runs `benches/opamp/mismatch.py`, and `make characterise` runs it after the corners. It simulates the offset and loop benches on the schematic at tt over 40 mismatch samples with the fixed seeds 1 to 40, at trim code 32, and holds the spread of the untrimmed offset against the sizing's σ(Vos). A measured σ outside 0.7 to 1.4 of the prediction fails the run, and so does any sample whose offset is past the trim reach that the sizing predicts at tt.

| Figure | Value |
|---|---|
| Offset without mismatch | -1677 uV |
| Mean over the samples | -1382 uV |
| σ over the samples | 1097 uV |
| σ(Vos) of the sizing | 1083 uV |
| Ratio, held to 0.7 to 1.4 | 1.013 |
| Largest offset | -3998 uV (sample 39) |
| Trim reach of the sizing | ±6708 uV |
| Samples past the reach | none |

![Untrimmed offset over 40 samples](opamp/offset_samples.png)

The same samples on the loop bench give the spread of the loop's figures under mismatch.

| Figure | Without mismatch | Mean | σ | Least (sample) | Largest (sample) |
|---|---|---|---|---|---|
| least GBW (MHz) | 6.97 | 6.98 | 0.127 | 6.8 (4) | 7.33 (21) |
| GBW spread (%) | 12 | 12 | 0.669 | 10.6 (22) | 13.8 (4) |
| least phase margin (deg) | 56.8 | 56.8 | 0.281 | 56.1 (19) | 57.4 (20) |
| least DC gain (dB) | 67.1 | 67.2 | 0.981 | 65.4 (31) | 69.3 (2) |

<details><summary>Each sample</summary>

| Sample | Offset (uV) | Least GBW (MHz) | GBW spread (%) | Least PM (deg) |
|---|---|---|---|---|
| 1 | -550 | 7.049 | 11.50 | 56.50 |
| 2 | 131 | 6.944 | 12.59 | 57.26 |
| 3 | -491 | 7.095 | 12.23 | 56.90 |
| 4 | 600 | 6.804 | 13.82 | 56.70 |
| 5 | -1555 | 6.893 | 12.10 | 57.05 |
| 6 | -2225 | 7.070 | 12.01 | 56.39 |
| 7 | -472 | 7.157 | 11.22 | 56.87 |
| 8 | 40 | 6.888 | 12.69 | 56.36 |
| 9 | -3116 | 6.905 | 12.18 | 56.83 |
| 10 | -2400 | 6.925 | 12.02 | 56.76 |
| 11 | -982 | 7.191 | 12.22 | 56.84 |
| 12 | -2216 | 6.846 | 11.02 | 56.81 |
| 13 | -1525 | 6.909 | 12.12 | 56.80 |
| 14 | -1020 | 6.866 | 12.69 | 57.05 |
| 15 | -1273 | 6.865 | 12.21 | 56.92 |
| 16 | 412 | 7.093 | 11.85 | 56.71 |
| 17 | -846 | 6.942 | 12.50 | 57.31 |
| 18 | -475 | 7.082 | 11.56 | 57.07 |
| 19 | 563 | 7.216 | 11.02 | 56.05 |
| 20 | -1321 | 7.136 | 11.49 | 57.44 |
| 21 | -2331 | 7.333 | 11.02 | 56.74 |
| 22 | -969 | 7.060 | 10.56 | 56.46 |
| 23 | -1954 | 6.969 | 11.93 | 56.71 |
| 24 | -2883 | 6.844 | 10.79 | 56.95 |
| 25 | -1341 | 6.965 | 12.21 | 57.20 |
| 26 | -1586 | 7.065 | 11.48 | 56.92 |
| 27 | -1107 | 7.086 | 11.84 | 56.58 |
| 28 | -3038 | 6.979 | 12.29 | 56.39 |
| 29 | -2353 | 6.833 | 12.74 | 57.03 |
| 30 | -696 | 6.893 | 12.63 | 57.21 |
| 31 | -89 | 6.820 | 12.07 | 56.91 |
| 32 | -2330 | 6.836 | 12.81 | 56.97 |
| 33 | -1940 | 6.824 | 11.30 | 56.86 |
| 34 | -1095 | 6.915 | 12.43 | 56.70 |
| 35 | -763 | 6.897 | 11.90 | 57.12 |
| 36 | -1474 | 6.839 | 13.16 | 56.85 |
| 37 | -3180 | 7.015 | 12.10 | 56.85 |
| 38 | -2384 | 6.981 | 12.16 | 56.83 |
| 39 | -3998 | 7.093 | 11.64 | 57.01 |
| 40 | -1061 | 6.885 | 12.66 | 56.58 |

</details>

Every figure in this section comes from `signoff sim signoff/opamp_characterise.toml BENCH --corner tt --schematic --samples 40` with BENCH `offset` and `loop`, and the same without `--samples` for the figures without mismatch, run by `benches/opamp/mismatch.py` on commit 03773e5dc6b8 (sha256 of the files read: 624f25c082960601). The four runs took 735 s.
<!-- end mismatch -->

## Trim

The trim bench sweeps one DC source, `Vcode`, from 0 to 63 in a single `.dc` run, and
six behavioural sources decode it into the bit levels, `trim5` being the MSB. The
op-amp follows VDD/2 into the usual load, and each point's offset is v(inp) - v(out),
in the sense of the offset bench's `offset_sweep_uv`. The deck writes the 64 offsets to
`trim_table.txt`, and its post script, `benches/opamp/trim.py`, runs
`tilemint.calibrate.search_table` on them. A sample costs one sweep of 64 points,
about 21 s on one core at tt.

The search is the plan's. It measures codes 0 and 63 first. Where both leave an offset
of one sign the sample is out of range, and it returns the end with the smaller
offset and says so. Otherwise it runs a successive approximation over the six bits,
keeping a bit while the offset keeps the sign it has at code 0, and then compares the
codes on both sides of the crossing. It also measures code 31 when the MSB is kept,
so that a step back at the MSB is seen, and it returns the least offset of all the
codes it measured. It never takes more than 10 measurements. Where each half of the
codes is monotonic it lands on the best code, or it says that the offset crosses zero
twice. The two cases of `tests/test_calibrate.py` that it misses, a step back at
`trim4` and noise over half an LSB, are listed in `tests/misses.txt`.

The search must run at the supply and temperature of use, for example at power-up and
again when the temperature has moved, because the offset at code 32 moves with both. A
code found at 27 °C and 1.8 V and held at 85 °C or -40 °C fails the 0.5 mV row.

The post script prints `offset_uv`, the magnitude at the chosen code, which the
`offset_trimmed` row holds to 500 uV in each of 40 samples. It also prints the code,
the count of measurements, the untrimmed offset at code 32, the reach from code 32 to
either end, the mean LSB and the largest step between neighbouring codes. The fault
`trim_msb_open` of `signoff/opamp.toml` drains the MSB switch into a node of its own,
so that codes 32 to 63 trim like codes 0 to 31, and `spec:offset_trimmed` must fail.

`tests/test_trim.py` runs the search on written tables just past and inside the row.
On one mismatch sample of the schematic at tt, seed 2, it compares the search's offset
at its code with a run of the offset bench at that code, within 50 uV, and the trim
table's offset at code 32 with the offset bench's. Both decks draw the same devices
from one seed, so signoff's samples of the two benches agree sample by sample.

<!-- begin trim -->

`make trim` runs `benches/opamp/trim_study.py`. It runs the trim bench without mismatch at every corner of `signoff/opamp.toml` and over the 40 samples of the `offset_trimmed` row at tt. It holds the lesser side of the measured reach against the sizing's prediction, within 3 %. It also holds what the trim range leaves for a sample's own offset against the trim budget of 4 σ(Vos) + 0.5 mV, which is the sizing's own and not a row. The offset at code 32 takes its share of the range first, so a sample's own offset is left the distance from zero to the offset at the nearer end code. Where the lesser reach lies on the side that cancels the offset at code 32, this is the lesser reach less that offset's magnitude.

| Corner | Lesser reach (uV) | Sizing's reach (uV) | Sizing high by | Offset at code 32 (uV) | Left for a sample (uV) | Needed, 4 σ + 0.5 mV (uV) | Room (uV) | LSB (uV) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 6703 | 6708 | +0.1 % | -1676 | 5027 | 4833 | 194 | 216.2 |
| `ss_hot` | 7405 | 7440 | +0.5 % | -1563 | 5843 | 4890 | 953 | 238.4 |
| `ff_cold` | 5854 | 5826 | -0.5 % | -1560 | 4294 | 4843 | -549 | 188.9 |
| `ss_cold_rc_high` | 5695 | 5584 | -1.9 % | -554 | 5141 | 5030 | 111 | 183.6 |
| `ff_hot_rc_low` | 7497 | 7742 | +3.3 % | -3946 | 3551 | 4732 | -1181 | 241.8 |
| `ss_hot_rc_low` | 7459 | 7583 | +1.7 % | -1801 | 5658 | 4847 | 811 | 239.8 |
| `ff_hot_low_rc_high` | 7319 | 7481 | +2.2 % | -2815 | 4504 | 4847 | -342 | 236.1 |

Counted this way, the range falls short of the budget at `ff_cold`, `ff_hot_rc_low` and `ff_hot_low_rc_high`, by up to 1181 uV at `ff_hot_rc_low`, so a sample far enough out on the side that cancels the offset at code 32 cannot be trimmed within the `offset_trimmed` row there. The sizing's reach is farthest from the bench's at `ff_hot_rc_low`, +3.3 %.

Over the 40 samples the trimmed offset is at most 106.1 uV (sample 1) against the row's 500 uV, and 0 samples miss it. No sample is out of range. The search took 8 to 10 measurements a sample, and the mean trimmed offset is 49.1 uV.

![Offset against trim code](opamp/trim_codes.png)

<details><summary>Each sample</summary>

| Sample | Code | Offset before (uV) | Offset after (uV) | Measurements |
|---|---|---|---|---|
| 1 | 34 | -550 | 106.1 | 10 |
| 2 | 31 | 131 | 53.9 | 9 |
| 3 | 34 | -491 | 51.7 | 10 |
| 4 | 29 | 600 | 23.9 | 9 |
| 5 | 39 | -1555 | 61.7 | 9 |
| 6 | 42 | -2224 | 100.7 | 10 |
| 7 | 34 | -471 | 38.3 | 10 |
| 8 | 32 | 40 | 40.2 | 8 |
| 9 | 46 | -3115 | 83.2 | 10 |
| 10 | 43 | -2399 | 46.4 | 9 |
| 11 | 36 | -982 | 89.0 | 10 |
| 12 | 42 | -2216 | 42.9 | 9 |
| 13 | 39 | -1525 | 16.6 | 9 |
| 14 | 37 | -1020 | 56.7 | 10 |
| 15 | 38 | -1273 | 6.4 | 9 |
| 16 | 30 | 411 | 68.5 | 8 |
| 17 | 36 | -846 | 32.8 | 9 |
| 18 | 34 | -475 | 54.1 | 10 |
| 19 | 30 | 563 | 30.1 | 8 |
| 20 | 38 | -1321 | 58.4 | 10 |
| 21 | 43 | -2330 | 48.9 | 10 |
| 22 | 36 | -969 | 77.0 | 10 |
| 23 | 41 | -1953 | 48.1 | 9 |
| 24 | 45 | -2882 | 52.8 | 9 |
| 25 | 38 | -1341 | 7.9 | 9 |
| 26 | 39 | -1586 | 28.6 | 9 |
| 27 | 37 | -1106 | 14.4 | 9 |
| 28 | 45 | -3038 | 83.5 | 9 |
| 29 | 43 | -2352 | 11.3 | 10 |
| 30 | 35 | -696 | 46.1 | 9 |
| 31 | 32 | -89 | 88.8 | 9 |
| 32 | 43 | -2330 | 12.0 | 9 |
| 33 | 41 | -1939 | 96.9 | 10 |
| 34 | 37 | -1095 | 37.4 | 9 |
| 35 | 36 | -763 | 77.6 | 9 |
| 36 | 39 | -1473 | 69.3 | 10 |
| 37 | 47 | -3179 | 36.1 | 10 |
| 38 | 43 | -2383 | 8.6 | 10 |
| 39 | 50 | -3996 | 2.6 | 10 |
| 40 | 37 | -1061 | 53.4 | 9 |

</details>

Every figure in this section comes from `signoff sim signoff/opamp.toml trim --schematic --samples 0` and `signoff sim signoff/opamp.toml trim --corner tt --schematic --samples 40`, run by `benches/opamp/trim_study.py` on commit 987926eb8deb (sha256 of the files read: 8632538371e32e9c). The two runs took 372 s.
<!-- end trim -->

## The operating box

The first sizing held every binding row at the three process corners but not over the
specification's whole operating box. At ss, 1.62 V, -40 °C with resistors and
capacitors high its least GBW was 4.45 MHz, and at ff, 1.98 V, 85 °C with both low its
supply current was 288.5 uA. Both ends follow the beta multiplier. Its current sets
every branch, and with a constant-gm bias Gm follows its resistor, while the GBW
follows Gm / Cc. The figure that couples the two ends is the least GBW over the
largest supply current across the box, 0.0154 MHz/uA on the first sizing, against
0.020 for the rows alone and 0.0229 for the sizing's budgets (R5-1). This section
gives what each lever was measured to be worth and the three attempts that followed.
The box's worst corner of every row on today's design is in the section
"Characterisation" above, and the supply current branch by branch in the section
"Supply current over the box" below. `make characterise` ran on commit c93e807, whose
netlist and benches are today's. The next commit changed only the sizing's
predictions (its device study now runs below 0.3 V) and added a CI corner.

### Levers

Each lever was applied to a copy of the netlist outside the repository and run with `signoff sim` on
the schematic: the dc bench at the 36 extreme corners of the box, and the loop bench
at ss, tt and ff at 1.62 V with resistors and capacitors high at -40 °C and 85 °C, and
with both low at 85 °C at 1.62 V and 1.98 V for ss and ff. To save time these loop runs
used a copy of the loop bench with 21 of its 37 steps (every even step and steps 32 to
36). Its least GBW and spread agree with the full bench within 0.004 MHz and
0.01 points, but its phase margin reads up to 1.5° high (review finding R6-7), so the
table quotes no phase margin from it and names only the changes it showed on the same
bench. The least GBW is the least over the runs with both passives high, and the
largest iq the largest over the 36 corners.

| Lever | Netlist | Least GBW (MHz) | Largest iq (uA) | GBW per current (MHz/uA) | Worth |
|---|---|---|---|---|---|
| none, the first sizing | commit e2a5e2d | 4.445, ss, -40 °C | 288.5, ff, 1.98 V, 85 °C | 0.0154 | 1 |
| beta resistor `res_generic_nd` 2 um wide in place of `res_xhigh_po` | e2a5e2d | 4.667, ss, 85 °C | 241.3 | 0.0193 | 1.26 |
| Cc at 0.92 of its capacitance | e2a5e2d | 4.711 | 288.5 | 0.0163 | 1.06, phase margin about 1° less with both low |
| all eleven bias lines at half their current | e2a5e2d | 4.467 | 270.5 | 0.0165 | 1.07, phase margin about 2° less with both low |
| floating devices and their stack diodes at L = 1 um | e2a5e2d | 4.374 | 277.4 | 0.0158 | 1.02, phase margin about 3° less with both low |
| class-AB stack diodes one output finger each (R4-9) | e2a5e2d | 4.463 | 304.2 | 0.0147 | 0.95, the output current rises to the loop's prediction |
| Cc at 0.92 | n-diffusion bias | 4.953 | 241.3 | 0.0205 | 1.06 |
| Cc at 0.85 | n-diffusion bias | 5.234 | 241.3 | 0.0217 | 1.12, phase margin about 2.4° less with both low |
| the five mirror lines at half their current | n-diffusion bias | 4.674 | 233.6 | 0.0200 | 1.04, phase margin unchanged |
| output devices 1.4 times wider (output gm per current) | n-diffusion bias | 4.666 | 249.3 | 0.0187 | 0.97 |
| folding branches 4 uA more | n-diffusion bias | 4.776 | 243.9 | 0.0196 | 1.01 |
| CCDA1 at 8:32 | n-diffusion bias | 4.726 | 241.3 | 0.0196 | 1.01 |
| CCDA2 at 2:30 | n-diffusion bias | 4.607 | 241.3 | 0.0191 | 0.99, spread at ss, -40 °C, 1.62 V with both high 20.9 % against 24.3 % |
| NMOS pair 1.5 times wider (Gm per current) | n-diffusion bias | 4.723 | 241.3 | 0.0196 | 1.01 |
| PMOS pair 1.5 times wider (Gm per current) | n-diffusion bias | 4.670 | 241.4 | 0.0193 | 1.00, spread 34.5 % until the CCDAs are solved again |

The supply and temperature coefficients are measured by `make supply`. On the first
sizing (its run on commit c0ef106) the whole supply current rose 29.5 %/V with the
supply at tt, and the output current 57.8 %/V, 23 % from 1.62 V to 1.98 V. Over the box
the output current's supply share was 1.245 and its temperature share 1.520, against
1.118 and 1.419 for the whole current. An output current held flat against the supply
would have taken 17.8 uA off the 90.6 uA of the output at ff, 1.98 V, 85 °C with both
low, a worth of 1.07. The only lever we found for it, longer floating devices, cost
3° of phase margin, so it was not pulled.

Three things stand out. The resistor of the beta multiplier is worth more than all the
rest together. In this kit's model as ngspice runs it, `res_xhigh_po` has no
temperature coefficient and moves 15 % over the resistor corners, so the bias current
rose with temperature as the MOS devices made it and spanned 2.03 times over the box.
The n-diffusion resistor moves 10 % and rises with temperature, and the multiplier's
span falls to 1.48 times. The price is that Gm no longer rises at 85 °C, so the least
GBW and the largest noise move there. Cc is worth 1.06 to 1.12 but is held by the
output-pole budget with capacitors low (DR6). Gm per current of the pairs is worth
little, because the least GBW falls at the ends of the input range, where one pair
runs alone and the crossing's share of Gm / (2π Cc) drops with the branch current.

### Attempts

Each attempt changed `design/opamp/targets.toml`, ran the sizing over the box and typed
out the netlist. The first two were run with the shortened loop bench at the corners
above and the dc bench at the 36 corners. The third is today's design, commit c93e807,
run by `make characterise` with the full loop bench at the 24 corners with both
passives low or high.

| Attempt | What changed | Least GBW (MHz) | Largest iq (uA) | GBW per current (MHz/uA) | Rows |
|---|---|---|---|---|---|
| 1 | n-diffusion beta resistor, the six mirror lines at 1.25 uA, class-AB stack diodes one output finger | 4.652, tt, 1.62 V, 85 °C, both high | 246.1, ff, 1.98 V, 85 °C, both low | 0.0189 | `gbw_min` missed at 85 °C with both high |
| 2 | as 1, with Cc for 9.8 MHz, output devices at gm/ID 10 and 18, folding branches 4 uA more, CCDA2 at 2:30 | 5.055, ff, 1.62 V, 85 °C, both high | 262.1 | 0.0193 | `iq` missed |
| 2b | as 2, with the beta multiplier at 2.5 uA and the output drawn for 45 uA | 5.057 | 246.8 | 0.0205 | met at the corners run, budgets missed |
| 3 | as 2b, with the cascode lines at 1.25 uA and a bypass capacitor on each cascode gate, Cc for 10.2 MHz | 5.173, ff, 1.62 V, 85 °C, both high | 239.4, ff, 1.98 V, 85 °C, both low | 0.0216 | every binding row met over the box |

Attempt 3 meets every binding row at every corner of the box on the schematic, with
4 % to spare on `gbw_min` and 4 % on `iq`. It misses the sizing's own budgets, which
ask for 10 % more: the least GBW of 5.5 MHz (5.17 MHz measured), the least GBW over
largest iq of 0.0229 MHz/uA (0.0216 measured), the noise of 24 nV/√Hz at 85 °C, and
the output pole at 3.75 times Gm / (2π Cc) at seven corners with capacitors low.
Analysis shows why more is out of reach with this bias. At 85 °C the least GBW falls
1.34 times at ff and 1.38 times at ss from both passives low to both high, because Gm
follows the bias resistor and Cc the capacitors, while the supply current at 1.98 V
rises 1.21 times from both high to both low. The least GBW and the largest current
therefore fall at opposite passive corners, and the coupled figure over the box,
0.0216 MHz/uA, is 0.57 of its value at tt, 1.8 V, 27 °C (6.947 MHz over 185.0 uA,
0.0376 MHz/uA). Closing the remaining 6 % needs a bias whose current does not follow
its resistor, which the plan does not hold, or a lower Cc, which the output-pole
budget refuses. The refused budgets stand in
`signoff/pending` with these figures.

## Supply current over the box

<!-- begin supply -->
`make supply` runs `benches/opamp/supply.py`, which shows where the supply current goes, what moves it over the box of the specification (VDD 1.62 V to 1.98 V, -40 °C to 85 °C, process ss, tt and ff, resistors and capacitors low, typical and high), how it follows the supply, what sets the least GBW, and how the sizing's class-AB output current holds against the measured one. The script writes this section, and fails, leaving the page alone, when a run fails, a figure is missing or a line cannot be read.

Every run is a `signoff sim` run on the schematic, with the configuration `build/supply/supply.toml` that the script writes. It includes `signoff/opamp.limits.toml`, names the cell and the study's benches, and adds the base corners that the lock lacks. The benches run under names of their own, so that no row judges them, and a non-zero exit of `signoff sim` is a failed run. The study's two decks are written from the dc bench (`benches/opamp/dc.sp`): one prints the drain current of every MOS after the operating point, and the other sweeps VDD in one `.dc` run.

### Where the current goes

The table gives the supply current line by line in the operating point of the dc bench's circuit (follower at VDD/2, trim code 32, into 5 pF and 15 kOhm to VDD/2) at `tt` and at `ff_hot_rc_low`, the lock's corner of the largest supply current. The script flattens the netlist itself and gives every device that touches `vdd` to one line, by its instance path. It stops with a message when such a device belongs to no line or to two.

| Part | Line | `tt` (uA) | `tt` (%) | `ff_hot_rc_low` (uA) | `ff_hot_rc_low` (%) | Measured as |
|---|---|---|---|---|---|---|
| Bias | Beta multiplier | 4.96 | 2.7 | 5.79 | 2.4 | drain currents of `xbias.xmp_beta_*` |
|  | Start-up chain | 0.73 | 0.4 | 1.06 | 0.4 | drain current of the `xbias.xmp_startup_pull_*` device on vdd |
|  | NMOS lines fed from pbeta | 2.48 | 1.3 | 2.92 | 1.2 | drain currents of the `xbias.xmp_line_*` that feed no cascode diode |
|  | PMOS line diodes | 3.64 | 2.0 | 4.31 | 1.8 | drain currents of `xbias.xmp_*_diode` |
|  | Cascode lines | 6.12 | 3.3 | 7.22 | 3.0 | drain currents of the `xbias.xmp_line_*` that feed a cascode diode, and the currents of the resistors on vdd, each read as the drain current of the one MOS in series with it, and the bypass capacitors `xbias.xcascode_bypass_p_*`, whose drain, source and body are all on vdd |
|  | Trim DAC's reference line | 1.21 | 0.7 | 1.44 | 0.6 | drain currents of `xbias.xdac_reference_*` |
|  | Bias, together | 19.14 | 10.3 | 22.73 | 9.5 |  |
| Input stage | NMOS pair and its tail | 19.70 | 10.7 | 22.92 | 9.6 | drain currents of `xinput.xmn_in_*`, drawn through the top folding sources |
|  | PMOS pair and its tail | 19.34 | 10.5 | 23.36 | 9.8 | drain current of `xinput.xmp_tail` |
|  | Replicas and their tails | 9.74 | 5.3 | 11.56 | 4.8 | drain currents of `xinput.xmp_rep_tail` and of CCDA2's sense diode `xinput.xccda2_sense`, through which the NMOS replica draws its current |
|  | CCDA1 | 4.05 | 2.2 | 4.82 | 2.0 | drain current of `xinput.xccda1_ref` |
|  | CCDA2 | 4.08 | 2.2 | 5.11 | 2.1 | drain currents of `xinput.xccda2_copy`, `_diode_*` and `_out_*` |
|  | Input stage, together | 56.91 | 30.8 | 67.76 | 28.3 |  |
| Summing | Folding branches | 38.19 | 20.6 | 44.52 | 18.6 | drain currents of the top cascodes `xsum.xmp_fold_cascode_*`, less what the trim DAC feeds into the folding nodes |
|  | Class-AB stacks | 5.63 | 3.0 | 6.74 | 2.8 | drain currents of `xclassab.xmp_stack_out` and `xclassab.xmp_stack_source` |
|  | Summing, together | 43.81 | 23.7 | 51.26 | 21.4 |  |
| Output | Output stage | 58.41 | 31.6 | 89.17 | 37.2 | drain current of `xout.xmp_out` |
| Trim | Trim DAC | 6.69 | 3.6 | 8.47 | 3.5 | drain currents of the unit sources `xdac.xdac_*_unit_*` and the inverters, the current they feed into the folding nodes included |
|  | Sum of the lines | 184.97 | 100.00 | 239.39 | 100.00 |  |
|  | `iq_ua` of the dc bench | 184.97 | 100 | 239.39 | 100 | `benches/opamp/dc.sp`, the current through `Viq` |

A MOS with its source on `vdd` draws its drain current from it. A device that touches `vdd` only with its body draws junction leakage alone, which is not read and counts as zero. The NMOS pair draws its current through the top folding sources `xsum.xmp_fold_*`, so their current is split in two. The pair's line is the pair devices' drain currents, and the folding line is the top cascodes' current less what the trim DAC feeds into the folding nodes, because the DAC's line already holds that current. The folding line also holds the floating class-AB control, which sits under the top cascode of branch a. In the same way the NMOS replica draws its current through CCDA2's sense diode, so that device stands in the replicas' line. The lines add up to the dc bench's `iq_ua` within 0.0019 uA at both corners, and the script fails when the lines of any operating point it reads are more than 1 % from its `iq_ua`.

The start-up chain draws 0.73 uA at `tt`, 29.1 % of the 2.50 uA bias current in `xbias.xmn_beta_diode`, and the sizing's budget has no line for it. From `tt` to `ff_hot_rc_low` the supply current rises by 54.4 uA, 29 %, and the lines that grow most are the output stage (+30.8 uA), the folding branches (+6.3 uA) and the PMOS pair and its tail (+4.0 uA).

From `signoff sim build/supply/supply.toml supply_dc supply_branches --corner tt,ff_hot_rc_low --schematic -j 3 --out build/supply/runs/table`, run by `make supply` on commit 3719135eb99d (sha256 of the files read: 4a969b3804ddeee2).

### What moves the current

The box has 36 extreme corners, each process with each passive setting, both supplies and both temperatures. The resistors and capacitors move together, both low, both typical or both high. We run each process with each passive setting as a base corner, with `--at vdd=1.62,1.98 --at temp=-40,85`.

A factor's share of the spread is the geometric mean, over every combination of the other factors' levels, of the current at the factor's high-current end over the current at its low-current end. The ends of process are ss and ff and those of the passives are low and high, with tt and typical taken among the other factors' levels. So temperature's and supply's shares are means of 18 ratios, and process's and the passives' of 12. The high-current end is the one with the larger mean, so a factor that lowers the current has its low end as its high-current end. The product of the four shares equals the largest over the least current only where the factors act independently, each scaling the current by its own ratio whatever the others are. Where the two columns differ, the factors interact.

| Current | Temperature | Supply | Resistors and capacitors | Process | Product of the shares | Largest over least | Largest | Least |
|---|---|---|---|---|---|---|---|---|
| Beta multiplier (`xbias.xmn_beta_diode`) | 1.087, high at 85 °C | 1.058, high at 1.98 V | 1.255, high at R and C low | 1.028, high at ss | 1.484 | 1.484 | 3.04 uA at ss, 1.98 V, 85 °C, R and C low | 2.05 uA at ff, 1.62 V, -40 °C, R and C high |
| Output stage (`xout.xmp_out`) | 1.382, high at 85 °C | 1.275, high at 1.98 V | 1.217, high at R and C low | 1.171, high at ff | 2.510 | 2.526 | 89.17 uA at ff, 1.98 V, 85 °C, R and C low | 35.30 uA at ss, 1.62 V, -40 °C, R and C high |
| Whole supply current (`iq_ua`) | 1.192, high at 85 °C | 1.131, high at 1.98 V | 1.231, high at R and C low | 1.039, high at ff | 1.726 | 1.730 | 239.39 uA at ff, 1.98 V, 85 °C, R and C low | 138.35 uA at ss, 1.62 V, -40 °C, R and C high |

Over the 36 corners the whole supply current runs from 138.3 uA to 239.4 uA, and 0 of them are past the 250 uA of the `iq` row.

From `signoff sim build/supply/supply.toml supply_branches --corner ss_rc_low,ss_hot,ss_cold_rc_high,tt_rc_low,tt,tt_rc_high,ff_hot_rc_low,ff_cold,ff_rc_high --schematic -j 3 --out build/supply/runs/box --at vdd=1.62,1.98 --at temp=-40,85`, run by `make supply` on commit 3719135eb99d (sha256 of the files read: 4a969b3804ddeee2).

### Output current against the sizing

The sizing's class-AB loop predicts the output stage's quiescent current at `tt` and at the 36 corners of the box (`design/opamp/sizing.toml` [classab], `output_ua_` and the corner's name). We compare each with the drain current of `xout.xmp_out` in the operating point of the dc bench's circuit, from the box's runs above and, at `tt`, from the branch table's run. The error is the prediction over the measured current, less one, and the prediction must hold within 3 % at every corner. The corners go by the sizing's names. The table gives the 10 corners of the largest |error|, and the largest error of each sign where it is not among them.

| Corner | Where | Sizing (uA) | Measured (uA) | Error (%) |
|---|---|---|---|---|
| `ff_m40_1v62_rc_high` | ff, 1.62 V, -40 °C, R and C high | 43.83 | 41.37 | +5.93 |
| `ss_85_1v98_rc_low` | ss, 1.98 V, 85 °C, R and C low | 71.99 | 76.32 | -5.67 |
| `ff_m40_1v62` | ff, 1.62 V, -40 °C | 48.00 | 45.53 | +5.43 |
| `ss_85_1v98` | ss, 1.98 V, 85 °C | 65.15 | 68.74 | -5.22 |
| `ss_85_1v98_rc_high` | ss, 1.98 V, 85 °C, R and C high | 59.67 | 62.77 | -4.95 |
| `ss_m40_1v98_rc_low` | ss, 1.98 V, -40 °C, R and C low | 56.82 | 59.43 | -4.39 |
| `ff_m40_1v62_rc_low` | ff, 1.62 V, -40 °C, R and C low | 53.02 | 50.80 | +4.37 |
| `ss_m40_1v98` | ss, 1.98 V, -40 °C | 51.10 | 53.36 | -4.24 |
| `ss_hot_rc_low` | ss, 1.62 V, 85 °C, R and C low | 60.14 | 62.78 | -4.20 |
| `ss_m40_1v98_rc_high` | ss, 1.98 V, -40 °C, R and C high | 46.59 | 48.54 | -4.02 |

The largest |error| is +5.93 % at `ff_m40_1v62_rc_high` (ff, 1.62 V, -40 °C, R and C high). Of the errors, the largest positive error is +5.93 % at `ff_m40_1v62_rc_high` and the most negative -5.67 % at `ss_85_1v98_rc_low`. 12 of the 37 corners are past 3 %, `ff_m40_1v62_rc_high`, `ss_85_1v98_rc_low`, `ff_m40_1v62`, `ss_85_1v98`, `ss_85_1v98_rc_high`, `ss_m40_1v98_rc_low`, `ff_m40_1v62_rc_low`, `ss_m40_1v98`, `ss_hot_rc_low`, `ss_m40_1v98_rc_high`, `ss_hot`, `ss_hot_rc_high`, so `make supply` fails after writing this section.

From `signoff sim build/supply/supply.toml supply_branches --corner ss_rc_low,ss_hot,ss_cold_rc_high,tt_rc_low,tt,tt_rc_high,ff_hot_rc_low,ff_cold,ff_rc_high --schematic -j 3 --out build/supply/runs/box --at vdd=1.62,1.98 --at temp=-40,85` and, at `tt`, `signoff sim build/supply/supply.toml supply_dc supply_branches --corner tt,ff_hot_rc_low --schematic -j 3 --out build/supply/runs/table`, run by `make supply` on commit 3719135eb99d (sha256 of the files read: 4a969b3804ddeee2).

### Supply coefficient

The supply coefficient is dI/dVDD / I, from the operating points at 1.62 V and 1.98 V at `tt` and 27 °C, as their difference over 0.36 V and over the mean of both currents.

| Current | At 1.62 V (uA) | At 1.98 V (uA) | Supply coefficient (%/V) |
|---|---|---|---|
| Whole supply current (`iq_ua`) | 174.15 | 195.82 | 32.54 |
| Output stage (`xout.xmp_out`) | 51.83 | 65.11 | 63.12 |

A DC sweep of VDD from 1.62 V to 1.98 V in steps of 10 mV, in one `.dc` run of the dc bench's circuit with its VDD/2 sources following the sweep, checks the first figure. Between the same two ends it rises by 60.19 uA/V, against 60.19 uA/V from the operating points, +0.000 % apart, and the script fails past 5 %. Its local slope is 60.10 uA/V over the first step and 60.50 uA/V over the last.

From `signoff sim build/supply/supply.toml supply_branches --corner tt --schematic -j 3 --out build/supply/runs/coefficient --at vdd=1.62,1.98`, run by `make supply` on commit 3719135eb99d (sha256 of the files read: 4a969b3804ddeee2), and the sweep from `signoff sim build/supply/supply.toml supply_sweep --corner tt --schematic -j 3 --out build/supply/runs/sweep`.

### The least GBW

At `ss_cold_rc_high`, the lock's slow corner, the loop bench's least GBW is 6.134 MHz, at step 27 (VCM = 27 VDD/36). At `ff_hot_low_rc_high` (ff, 1.62 V, 85 °C, R and C high), the box's slowest corner as the sizing predicts it (`design/opamp/sizing.toml` [box] slowest), it is 5.173 MHz, at step 0. The study runs that corner as a base corner of its own, `supply_box_slowest`. The table splits both into Gm, Cc and the crossing's share of Gm / (2π Cc), each beside `tt` at the same step. Gm / (2π Cc) is the gm bench's, and Cc comes from the kit's MIM parameters `sw_cap_mim_ca` and `sw_cap_mim_dw` of the file that each run's deck includes (`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice`), with 2 capacitors drawn 37.265 um by 37.265 um (`design/opamp/sizing.toml` [capacitor.cc], the netlist checked against it). Gm is then (Gm / 2π Cc) × 2π Cc, and the crossing's share is the loop's GBW over Gm / (2π Cc). The columns "On the GBW" give each figure's effect on the GBW against `tt`, Cc as tt's over the corner's because the GBW falls as Cc grows. The first three multiply to the GBW's ratio, and the first two to that of Gm / (2π Cc).

| Figure | `tt`, step 27 | `ss_cold_rc_high`, step 27 | On the GBW, against `tt` | `tt`, step 0 | `ff_hot_low_rc_high`, step 0 | On the GBW, against `tt` |
|---|---|---|---|---|---|---|
| Gm (uS) | 337.3 | 320.0 | 0.949 | 358.5 | 231.5 | 0.646 |
| Cc, both Miller capacitors (pF) | 5.600 | 6.275 | 0.892 | 5.600 | 6.275 | 0.892 |
| Crossing's share of Gm / (2π Cc) | 0.752 | 0.756 | 1.005 | 0.831 | 0.881 | 1.061 |
| Gm / (2π Cc) (MHz), from the gm bench | 9.586 | 8.115 | 0.847 | 10.188 | 5.871 | 0.576 |
| GBW (MHz), from the loop bench | 7.210 | 6.134 | 0.851 | 8.463 | 5.173 | 0.611 |

So the fall from 7.21 MHz to 6.13 MHz at `ss_cold_rc_high` splits into Gm 0.949, Cc 0.892 and the crossing's share 1.005, and the fall from 8.46 MHz to 5.17 MHz at `ff_hot_low_rc_high` splits into Gm 0.646, Cc 0.892 and the crossing's share 1.061.

The sizing predicts the least GBW at each corner as Gm / (2π Cc) at VDD/2 times the crossing's share, `crossing_share` in `design/opamp/targets.toml` [budget], 0.69. The targets take that share against the sizing's own Gm / (2π Cc), whose device study can sit a few per cent from the gm bench (review finding R6-6). The table gives the share against the gm bench, the loop bench's least GBW, at whatever step it falls, over the gm bench's Gm / (2π Cc) at step 18 (VCM = VDD/2).

| Corner | Least GBW (MHz) | At step | Gm / (2π Cc) at step 18 (MHz) | Crossing's measured share |
|---|---|---|---|---|
| `tt` | 6.947 | 33 | 9.810 | 0.708 |
| `ss_cold_rc_high` | 6.134 | 27 | 8.346 | 0.735 |
| `ff_hot_low_rc_high` | 5.173 | 0 | 7.289 | 0.710 |

At the box's slowest corner the share against the gm bench is 0.710, against the sizing's 0.69 taken against its own Gm / (2π Cc). Applied to the gm bench's Gm / (2π Cc), the sizing's share would put the least GBW -2.8 % off the loop bench's there.

From `signoff sim build/supply/supply.toml supply_loop supply_gm --corner tt,ss_cold_rc_high,supply_box_slowest --schematic -j 3 --out build/supply/runs/gbw`, run by `make supply` on commit 3719135eb99d (sha256 of the files read: 4a969b3804ddeee2).

The 49 runs took 127 s, at most 3 at a time.
<!-- end supply -->
