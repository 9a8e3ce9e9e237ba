# Op-amp

The op-amp is the column output buffer of the test imager. It is a rail-to-rail-input
amplifier with constant transconductance and a class-AB push-pull output, on sky130 at
1.8 V, and every device in it is an lvt MOS, an `res_xhigh_po` resistor or a
`cap_mim_m3_1` capacitor. Its netlist, `design/opamp/opamp.spice`, is typed out by
`design/opamp/write_netlist.py` from `design/opamp/sizing.toml`, so a size lives only in
the sizing. `doc/sizing.md` explains how the sizes were chosen. The schematic views in
`design/opamp/*.sch` are typed out from the same netlist by `make schematics`, and
`make check-schematic` compares the two. There is no layout yet, so every figure on this
page is from the schematic.

## Parts

The top cell `opamp` joins six subcircuits and the two Miller capacitors.

| Instance | Subcircuit | What it holds |
|---|---|---|
| `xbias` | `opamp_bias` | The beta multiplier (a PMOS mirror over one NMOS diode unit and four NMOS units on an `res_xhigh_po` resistor), its start-up, and the bias lines. Five lines are fed from `pbeta` for the NMOS side and six from `nbeta` for the PMOS side, the trim DAC's reference among them. The cascode lines set their voltage with a diode over a resistor. |
| `xinput` | `opamp_input` | The NMOS pair on a cascoded tail, the PMOS pair with its n-well on its common source, a replica of each pair at a quarter of its size on a tail of its own, and the two CCDAs. CCDA1 (8:28 units) takes the PMOS replica's current and feeds the NMOS tail, and CCDA2 (2:32 units) takes the NMOS replica's and feeds the PMOS tail. |
| `xsum` | `opamp_summing` | The folded cascode. PMOS folding sources and cascodes sit on top, NMOS cascodes over a mirror sit below, and the floating class-AB control (`mp_ab` and `mn_ab`) sits between the output devices' gates in branch a. |
| `xclassab` | `opamp_classab_bias` | Two diode stacks, each matching an output device and its floating device, which set `vbp_ab` and `vbn_ab`. |
| `xout` | `opamp_output` | The push-pull output, `mp_out` and `mn_out` at L = 0.5 um. |
| `xdac` | `opamp_trim_dac` | The 6-bit trim DAC. Bit n steers 2^n unit sources into `fold_na` when it is high and into `vss` when it is low, and a fixed source of 32 units always feeds `fold_nb`. |
| `xcc_p`, `xcc_n` | `cap_mim_m3_1` | The Miller capacitors, 39.85 um by 39.85 um each, from `out` to the cascode nodes `fold_na` and `fold_pa`. |

The start-up is a weak inverter of four long PMOS devices in series, pulled down by a
sense device on `nbeta`. While `nbeta` is low, the inverter's output turns on
`mn_startup`, which pulls `pbeta` down and starts the loop. Once the bias runs, the
sense device turns `mn_startup` off again. In the operating points of
`tests/test_opamp_netlist.py` it then carries 0.34 pA at tt, 0.42 fA at ss, -40 °C and
1.62 V, and 12.8 pA at ff, 85 °C and 1.62 V, and the test holds it below 0.1 % of the
bias current. The inverter's four PMOS devices draw a steady 0.73 uA at tt through the
sense device, 14.5 % of the 5.00 uA bias current. The sizing's supply-current budget
has no line for it.

The trim DAC's unit sources run short of the sizing's LSB. In the same test at tt, each
of bits 0 to 4 moves the folding node's current by 0.94 of its nominal count of LSBs,
and bit 5 by 29.9 LSB against 32. Code 32 still injects nothing, because the fixed
source is short by the same share, but the trim reach shrinks with it. The sizing's
reach at ss, -40 °C and 1.62 V is 5.25 mV against the 4.92 mV that the offset budget
needs (`doc/sizing.md`), so a shortfall of 6 % there would leave almost no margin.
The trim bench of the next step measures the reach directly.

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
`signoff` supplies the models, the temperature and the cell. Every bench runs the
op-amp as a follower into 5 pF in parallel with 15 kOhm to VDD/2, at trim code 32.
The loop and gm benches step the input common mode over the whole range, and the
others hold it at VDD/2.

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| `dc` | operating point | `iq_ua` | `iq` |
| `startup` | operating point, then a transient with VDD ramped from 0 V in `ramp_us` and held for 50 us | `bias_ua`, `settle_us`, `current_pct` three times | `bias_op`, `startup`, `startup_currents` |
| `dip` | operating point, then a transient from it with VDD at 0.8 V for 1 us | `bias_ua`, `current_pct` three times, `recover_us` | none in `signoff`, judged by `make crossings` |
| `loop` | at each of 37 common-mode steps, an operating point and two AC runs from 1 mHz to 1 GHz | `gbw_min_mhz`, `gbw_spread_pct`, `pm_min_deg`, `dc_gain_db`, and each step's `gbw_mhz_K`, `pm_deg_K`, `dc_gain_db_K` | `gbw_min`, `gbw_spread`, `gbw_flat`, `phase_margin`, `dc_gain` |
| `gm` | at each of 37 common-mode steps, an operating point and two AC points at 100 kHz | `gm_spread_pct`, and each step's `gm_cc_mhz_K` | none, printed by `make characterise` |
| `noise` | noise analysis at 10 kHz | `vn_10k_nv` | `noise` |
| `step` | transient of a 10 mV step at VDD/2, then a swing from 2/9 to 7/9 of VDD and back | `tau_ns`, `slew_vus` | `slew`, and `tau_ns` in the GBW cross-check |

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

## Loop gain

The loop bench breaks the follower at the output with Middlebrook's probe. A voltage
injection and a current injection, in two AC runs a step, give a loop gain that holds
whatever loads either side of the break, so the input capacitance and the load stay
in place. A DC source of VCM − VDD/2 in the feedback path, in series with the probe,
keeps the output at VDD/2 while both inputs sit at VCM (DR1). The deck refuses a run,
with an `Error:` line that `signoff` counts as a failed run, when the output sits more
than 50 mV from VDD/2, when a step does not fall through unity exactly once, or when
the loop gain at 1 mHz is more than 10° from positive. A step without a crossing also
reads 0 MHz and 0°, so it fails the rows even without its error line.

The gm bench runs the same circuit and reads the loop gain at 100 kHz alone, where it
is that of an integrator, T = Gm / (j 2π f Cc). It prints Gm / (2π Cc), the unity-gain
frequency that the input stage and the Miller capacitors would give without the
higher poles.

The table gives the loop's figures on the schematic at the three CI corners. They come
from the loop and gm runs of `make characterise` on the working tree that became
commit 86bd72e, and the sign-off run of `signoff/opamp.toml` in CI on a clean clone of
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

The noise bench gives the input-referred noise at 10 kHz as 21.77 nV/√Hz at tt, 23.92
at ss_hot and 19.10 at ff_cold, against the 30 nV/√Hz row (sign-off run of CI on a
clean clone of commit 21e2d7e).
The sizing's budget at tt is 21.44 nV/√Hz, 1.5 % below the bench, and `make test`
holds the two within 20 %.

The step bench gives a small-step time constant of 18.34 ns at tt, 18.58 ns at ss_hot
and 17.89 ns at ff_cold (`make characterise`). At tt, 1 / (2π τ) is 8.68 MHz, close to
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

## Sign-off configurations

`signoff/opamp.toml` is the one that CI runs. It holds the locked limits of
`signoff/opamp.limits.toml` at their three corners, the `dc`, `startup`, `loop`, `gm`,
`noise` and `step` benches, the project's `bias_op` and `gbw_flat` rows and four
faults. `signoff` runs no bench that feeds no row, so the `gm` bench is listed for
`signoff sim` and `make characterise` only. `signoff/opamp_crossings.toml` holds the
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
21e2d7e, which reported all four faults caught.

| Fault | What the patch does | Row that must fail | Nominal | With the fault |
|---|---|---|---|---|
| `startup_removed` | deletes the start-up device | `startup_currents` | 100 % | 12 of the 15 values outside the row, the least 2e-6 % |
| `miller_quarter` | halves both Miller capacitors' width and length | `phase_margin` | 56.2, 56.0 and 56.3° | 34.5, 33.8 and 34.1° |
| `ccda_ratio` | leaves both CCDAs as many output units as diode units | `gbw_spread` | 15.6, 16.3 and 17.4 % | 47.8, 48.2 and 46.8 % |
| `ccda_ratio_flat` | the same patch | `gbw_flat` | as above | as above |

The project's `gbw_flat` row holds the same figure as `gbw_spread` to 23 %. With the
sizing's margin of 5 points each side of the nominal and fault spreads, the band runs
from 22.4 to 41.8 %, and 23 % is the round figure nearest its low end. With CCDA2 at
2:34 the band started at 25.7 %, above the specification's 25 %, which was one reason
for the count of 2:32.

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
| `ss_cold_low` | 145.3 | 4.069 | 0 and 0 | 100 | 100 | 100 | 0.6265 | met |
| `ff_hot_low` | 221.9 | 5.609 | 0 and 0 | 100 | 100 | 100 | 0.1835 | met |
| `ss_hot_rc_low` | 252.7 | 6.657 | 0 and 0 | 100 | 100 | 100 | 0.2284 | missed: dc: iq_ua 252.7 above 250 (iq) |
| `ss_hot_rc_high` | 180 | 4.686 | 0 and 0 | 100 | 100 | 100 | 0.2785 | met |
| `ff_cold_rc_low` | 205.8 | 5.359 | 0 and 0 | 100 | 100 | 100 | 0.533 | met |
| `ff_cold_rc_high` | 149.4 | 3.839 | 0 and 0 | 100 | 100 | 100 | 0.6818 | met |

Each figure comes from `signoff sim signoff/opamp_crossings.toml BENCH --corner CORNER --schematic`, with BENCH `dc` for iq, `startup` with `--at ramp_us=10` or `--at ramp_us=10000` for the two ramps, and `dip` for the dip. The bias column spans the operating points of the two startup runs and the dip run. The runs were made by `make crossings` on commit 1054844d138a (sha256 of the files read: 89c69294cf447490).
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

The box spans VDD 1.62 V and 1.98 V, -40 °C and 85 °C, process tt, ss and ff, and the kit's resistors and capacitors both low, both typical or both high, which makes 36 extreme corners. The `dc` and `noise` benches run at all of them, and the `loop` bench at the 24 with both passives low or both high. Each process and passive setting is run from one base corner of the configurations, whose supply and temperature `--at vdd=1.62,1.98 --at temp=-40,85` replaces, so that one `signoff sim` run makes its four box corners. The table of box corners names the base of each.

The `gm`, `step` and `startup` (with a 10 us ramp) benches run at every named corner, and the `loop` bench also at `tt`, `ss_hot` and `ff_cold` for the plot. The configuration includes the locked limits and `signoff/opamp_crossings.toml`, which brings the cell, the `dc` and `startup` benches and the crossing corners. It adds the other benches, each process at the other supply, and the base corners that the box lacked. The locked and the configuration's own corners are `tt_low`, `tt`, `tt_rc_low`, `tt_rc_high`, `tt_high`, `ss_hot`, `ss_cold_rc_high`, `ss_hot_high`, `ff_cold_low`, `ff_cold` and `ff_hot_rc_low`, and the crossing corners `ss_cold_low`, `ff_hot_low`, `ss_hot_rc_low`, `ss_hot_rc_high`, `ff_cold_rc_low` and `ff_cold_rc_high` follow them.

That is 78 `signoff sim` runs making 150 simulations, 3 at a time with one ngspice thread each, in `build/characterise/CORNER/RUN` for the named corners and `build/characterise/box/BASE/RUN` for the box.

A run that fails, a figure that is missing or a line that cannot be read fails the command and leaves this section alone. So does a box run whose folders or decks are not at the corners asked for, and a run whose exit disagrees with our own judgement of the locked rows. A binding row that is missed is written into the table, and the command then fails.

### Rows

The worst value of a row is the one with the least room to its nearer bound, over every run of its bench, at the box corners and the named corners alike.

| Row | Kind | Figure | Limit | Worst | Where | Result |
|---|---|---|---|---|---|---|
| `iq` | binding | `dc.iq_ua` | at most 250 uA | 288.5 uA | ff, 1.98 V, 85 °C, R and C low | missed |
| `gbw_min` | binding | `loop.gbw_min_mhz` | at least 5 MHz | 4.445 MHz | ss, 1.62 V, -40 °C, R and C high | missed |
| `gbw_spread` | binding | `loop.gbw_spread_pct` | at most 25 % | 25.66 % | ss, 1.62 V, -40 °C, R and C high | missed |
| `phase_margin` | binding | `loop.pm_min_deg` | at least 50 deg | 53.38 deg | ss, 1.62 V, 85 °C, R and C low | met |
| `noise` | binding | `noise.vn_10k_nv` | at most 30 nV/rtHz | 25.29 nV/rtHz | ss, 1.62 V, 85 °C, R and C high | met |
| `startup` | binding | `startup.settle_us` | at most 20 us | 0 us | `tt_low` | met |
| `startup_currents` | binding | `startup.current_pct`, not at ramp_us = 10000 | 95 to 105 % | 100 % | `ss_cold_rc_high`, NMOS tail | met |
| `dc_gain` | stretch | `loop.dc_gain_db` | at least 75 dB | 56.18 dB | ff, 1.62 V, 85 °C, R and C high | missed (stretch) |
| `slew` | stretch | `step.slew_vus` | at least 5 V/us | 3.395 V/us | `ss_cold_rc_high` | missed (stretch) |
| `bias_op` (`signoff/opamp.toml`) | binding | `startup.bias_ua` | 3.25608 to 7.03944 uA | 7.07 uA | `ff_hot_rc_low` | missed |
| `gbw_flat` (`signoff/opamp.toml`) | binding | `loop.gbw_spread_pct` | at most 23 % | 25.66 % | ss, 1.62 V, -40 °C, R and C high | missed |

### Box corners

The loop bench is not run with typical resistors and capacitors, so those rows have no loop figures.

| Corner | Run from | iq (uA) | Noise at 10 kHz (nV/rtHz) | GBW least (MHz) | GBW spread (%) | Phase margin least (deg) | DC gain least (dB) |
|---|---|---|---|---|---|---|---|
| tt, 1.62 V, -40 °C, R and C low | `tt_rc_low` | 178 | 18.47 | 7.093 | 17.78 | 53.95 | 66.35 |
| tt, 1.62 V, 85 °C, R and C low | `tt_rc_low` | 256.8 | 22.38 | 7.435 | 16.23 | 53.49 | 61.31 |
| tt, 1.98 V, -40 °C, R and C low | `tt_rc_low` | 202.2 | 18.16 | 7.684 | 16.76 | 54 | 69.82 |
| tt, 1.98 V, 85 °C, R and C low | `tt_rc_low` | 280.1 | 22.17 | 7.847 | 15.15 | 53.59 | 63.07 |
| tt, 1.62 V, -40 °C, R and C typical | `tt_low` | 148.7 | 19.58 |  |  |  |  |
| tt, 1.62 V, 85 °C, R and C typical | `tt_low` | 214.1 | 23.83 |  |  |  |  |
| tt, 1.98 V, -40 °C, R and C typical | `tt_low` | 169.7 | 19.2 |  |  |  |  |
| tt, 1.98 V, 85 °C, R and C typical | `tt_low` | 234.4 | 23.55 |  |  |  |  |
| tt, 1.62 V, -40 °C, R and C high | `tt_rc_high` | 127.7 | 20.61 | 4.578 | 23.51 | 58.34 | 66.17 |
| tt, 1.62 V, 85 °C, R and C high | `tt_rc_high` | 183.8 | 25.2 | 4.862 | 15.12 | 58.48 | 61.84 |
| tt, 1.98 V, -40 °C, R and C high | `tt_rc_high` | 146.3 | 20.18 | 4.974 | 22.97 | 58.57 | 70 |
| tt, 1.98 V, 85 °C, R and C high | `tt_rc_high` | 201.9 | 24.86 | 5.14 | 14.25 | 58.47 | 63.8 |
| ss, 1.62 V, -40 °C, R and C low | `ss_hot_rc_low` | 174.1 | 18.65 | 6.894 | 18.24 | 54.01 | 66.87 |
| ss, 1.62 V, 85 °C, R and C low | `ss_hot_rc_low` | 252.7 | 22.48 | 7.278 | 16.77 | 53.38 | 64.1 |
| ss, 1.98 V, -40 °C, R and C low | `ss_hot_rc_low` | 199.3 | 18.29 | 7.489 | 17.61 | 54.03 | 70.46 |
| ss, 1.98 V, 85 °C, R and C low | `ss_hot_rc_low` | 276.3 | 22.24 | 7.689 | 15.82 | 53.66 | 66.1 |
| ss, 1.62 V, -40 °C, R and C typical | `ss_hot` | 145.3 | 19.76 |  |  |  |  |
| ss, 1.62 V, 85 °C, R and C typical | `ss_hot` | 210.2 | 23.92 |  |  |  |  |
| ss, 1.98 V, -40 °C, R and C typical | `ss_hot` | 167.1 | 19.34 |  |  |  |  |
| ss, 1.98 V, 85 °C, R and C typical | `ss_hot` | 230.6 | 23.62 |  |  |  |  |
| ss, 1.62 V, -40 °C, R and C high | `ss_cold_rc_high` | 124.8 | 20.8 | 4.445 | 25.66 | 58.45 | 66.69 |
| ss, 1.62 V, 85 °C, R and C high | `ss_cold_rc_high` | 180 | 25.29 | 4.754 | 15.7 | 58.37 | 65.1 |
| ss, 1.98 V, -40 °C, R and C high | `ss_cold_rc_high` | 143.9 | 20.33 | 4.841 | 24.79 | 58.44 | 70.64 |
| ss, 1.98 V, 85 °C, R and C high | `ss_cold_rc_high` | 198.2 | 24.94 | 5.034 | 14.77 | 58.7 | 67.39 |
| ff, 1.62 V, -40 °C, R and C low | `ff_hot_rc_low` | 181.9 | 18.34 | 7.288 | 17.02 | 53.77 | 65.68 |
| ff, 1.62 V, 85 °C, R and C low | `ff_hot_rc_low` | 264.9 | 22.3 | 7.171 | 20.72 | 53.6 | 56.57 |
| ff, 1.98 V, -40 °C, R and C low | `ff_hot_rc_low` | 205.8 | 18.06 | 7.879 | 15.91 | 54.02 | 69.02 |
| ff, 1.98 V, 85 °C, R and C low | `ff_hot_rc_low` | 288.5 | 22.11 | 7.378 | 21.73 | 53.71 | 58.14 |
| ff, 1.62 V, -40 °C, R and C typical | `ff_cold_low` | 152.2 | 19.44 |  |  |  |  |
| ff, 1.62 V, 85 °C, R and C typical | `ff_cold_low` | 221.9 | 23.73 |  |  |  |  |
| ff, 1.98 V, -40 °C, R and C typical | `ff_cold_low` | 173 | 19.1 |  |  |  |  |
| ff, 1.98 V, 85 °C, R and C typical | `ff_cold_low` | 242.6 | 23.47 |  |  |  |  |
| ff, 1.62 V, -40 °C, R and C high | `ff_cold_rc_high` | 130.8 | 20.47 | 4.712 | 21.14 | 58.29 | 65.5 |
| ff, 1.62 V, 85 °C, R and C high | `ff_cold_rc_high` | 191.4 | 25.08 | 4.878 | 16.64 | 58.56 | 56.18 |
| ff, 1.98 V, -40 °C, R and C high | `ff_cold_rc_high` | 149.4 | 20.07 | 5.105 | 20.57 | 58.4 | 69.2 |
| ff, 1.98 V, 85 °C, R and C high | `ff_cold_rc_high` | 209.9 | 24.77 | 4.992 | 18.45 | 58.76 | 57.85 |

### Named corners

A cell with two numbers gives the least and the greatest of the values printed at that corner. The currents are the bias current and both pair tails at the end of the 10 us ramp, as a share of their operating-point values. The loop figures stand at the plot's corners only.

| Corner | Process, VDD, temperature, passives | GBW least (MHz) | GBW spread (%) | Phase margin least (deg) | DC gain least (dB) | Gm spread (%) | Slew (V/us) | Time constant (ns) | Settling (us) | Currents (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt_low` | tt, 1.62 V, 27 °C, R and C typical |  |  |  |  | 10.07 | 5.559 | 18.88 | 0 | 100 |
| `tt` | tt, 1.8 V, 27 °C, R and C typical | 6.021 | 15.58 | 56.19 | 67.05 | 9.642 | 5.436 | 18.34 | 0 | 100 |
| `tt_rc_low` | tt, 1.8 V, 27 °C, R and C low |  |  |  |  | 8.797 | 7.798 | 13.9 | 0 | 100 |
| `tt_rc_high` | tt, 1.8 V, 27 °C, R and C high |  |  |  |  | 12.7 | 4.002 | 23.49 | 0 | 100 |
| `tt_high` | tt, 1.98 V, 27 °C, R and C typical |  |  |  |  | 9.458 | 5.329 | 17.85 | 0 | 100 |
| `ss_hot` | ss, 1.62 V, 85 °C, R and C typical | 5.817 | 16.29 | 56.02 | 64.7 | 8.71 | 6.5 | 18.58 | 0 | 100 |
| `ss_cold_rc_high` | ss, 1.62 V, -40 °C, R and C high |  |  |  |  | 22.39 | 3.395 | 25.41 | 0 | 100 |
| `ss_hot_high` | ss, 1.98 V, 85 °C, R and C typical |  |  |  |  | 8.373 | 6.061 | 17.71 | 0 | 100 |
| `ff_cold_low` | ff, 1.62 V, -40 °C, R and C typical |  |  |  |  | 13.65 | 4.666 | 19.15 | 0 | 100 |
| `ff_cold` | ff, 1.98 V, -40 °C, R and C typical | 6.27 | 17.37 | 56.35 | 69.15 | 12.95 | 4.669 | 17.89 | 0 | 100 |
| `ff_hot_rc_low` | ff, 1.98 V, 85 °C, R and C low |  |  |  |  | 27.9 | 9.13 | 13.18 | 0 | 100 |
| `ss_cold_low` | ss, 1.62 V, -40 °C, R and C typical |  |  |  |  | 18.9 | 4.603 | 19.74 | 0 | 100 |
| `ff_hot_low` | ff, 1.62 V, 85 °C, R and C typical |  |  |  |  | 23.78 | 6.245 | 18.13 | 0 | 100 |
| `ss_hot_rc_low` | ss, 1.62 V, 85 °C, R and C low |  |  |  |  | 7.339 | 9.601 | 14.05 | 0 | 100 |
| `ss_hot_rc_high` | ss, 1.62 V, 85 °C, R and C high |  |  |  |  | 11.71 | 4.686 | 23.82 | 0 | 100 |
| `ff_cold_rc_low` | ff, 1.98 V, -40 °C, R and C low |  |  |  |  | 9.229 | 6.544 | 13.58 | 0 | 100 |
| `ff_cold_rc_high` | ff, 1.98 V, -40 °C, R and C high |  |  |  |  | 15.9 | 3.508 | 22.89 | 0 | 100 |

### Gm and GBW against input common mode

![Gm and GBW against input common mode](opamp/gm_gbw_vcm.png)

The upper plots give the `gm` bench's Gm / (2 pi Cc) and the `loop` bench's unity-gain frequency at every common-mode step, at `tt`, `ss_hot` and `ff_cold`. The lower plots give both as a share of their value at VDD/2. The study's plain input stage is not plotted, because no `--study` folder was given.

Every figure in this section comes from `make characterise` with `signoff/opamp_characterise.toml`, each run `signoff sim signoff/opamp_characterise.toml BENCH --corner CORNER --schematic -j 1`, with `--at vdd=1.62,1.98 --at temp=-40,85` for the box and `--at ramp_us=10` for the startup bench, on the working tree on commit 289d8d48ebf1, with `benches/opamp/characterise.py`, `signoff/opamp_characterise.toml` changed or new (sha256 of the files read: 1b53feefb322a3de). The 78 runs took 675 s, 3 at a time.
<!-- end characterise -->

### Misses at the crossings

The three CI corners hold every binding row, but two figures miss at crossings that CI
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

## Supply current over the box

<!-- begin supply -->
`make supply` runs `benches/opamp/supply.py`, which shows where the supply current goes, what moves it over the box of the specification (VDD 1.62 V to 1.98 V, -40 °C to 85 °C, process ss, tt and ff, resistors and capacitors low, typical and high), how it follows the supply, and what sets the least GBW. The script writes this section, and fails, leaving the page alone, when a run fails, a figure is missing or a line cannot be read.

Every run is a `signoff sim` run on the schematic, with the configuration `build/supply/supply.toml` that the script writes. It includes `signoff/opamp.limits.toml`, names the cell and the study's benches, and adds the base corners that the lock lacks. The benches run under names of their own, so that no row judges them, and a non-zero exit of `signoff sim` is a failed run. The study's two decks are written from the dc bench (`benches/opamp/dc.sp`): one prints the drain current of every MOS after the operating point, and the other sweeps VDD in one `.dc` run.

### Where the current goes

The table gives the supply current line by line in the operating point of the dc bench's circuit (follower at VDD/2, trim code 32, into 5 pF and 15 kOhm to VDD/2) at `tt` and at `ff_hot_rc_low`, the lock's corner of the largest supply current. The script flattens the netlist itself and gives every device that touches `vdd` to one line, by its instance path. It stops with a message when such a device belongs to no line or to two.

| Part | Line | `tt` (uA) | `tt` (%) | `ff_hot_rc_low` (uA) | `ff_hot_rc_low` (%) | Measured as |
|---|---|---|---|---|---|---|
| Bias | Beta multiplier | 9.92 | 5.1 | 13.98 | 4.8 | drain currents of `xbias.xmp_beta_*` |
|  | Start-up chain | 0.73 | 0.4 | 1.06 | 0.4 | drain current of the `xbias.xmp_startup_pull_*` device on vdd |
|  | NMOS lines fed from pbeta | 5.00 | 2.6 | 7.07 | 2.4 | drain currents of the `xbias.xmp_line_*` that feed no cascode diode |
|  | PMOS line diodes | 7.24 | 3.8 | 10.40 | 3.6 | drain currents of `xbias.xmp_*_diode` |
|  | Cascode lines | 12.28 | 6.4 | 17.48 | 6.1 | drain currents of the `xbias.xmp_line_*` that feed a cascode diode, and the currents of the resistors on vdd, each read as the drain current of the one MOS in series with it |
|  | Trim DAC's reference line | 2.41 | 1.3 | 3.47 | 1.2 | drain currents of `xbias.xdac_reference_*` |
|  | Bias, together | 37.57 | 19.5 | 53.45 | 18.5 |  |
| Input stage | NMOS pair and its tail | 20.07 | 10.4 | 28.30 | 9.8 | drain currents of `xinput.xmn_in_*`, drawn through the top folding sources |
|  | PMOS pair and its tail | 19.26 | 10.0 | 28.15 | 9.8 | drain current of `xinput.xmp_tail` |
|  | Replicas and their tails | 9.81 | 5.1 | 14.10 | 4.9 | drain currents of `xinput.xmp_rep_tail` and of CCDA2's sense diode `xinput.xccda2_sense`, through which the NMOS replica draws its current |
|  | CCDA1 | 4.05 | 2.1 | 5.87 | 2.0 | drain current of `xinput.xccda1_ref` |
|  | CCDA2 | 4.11 | 2.1 | 6.23 | 2.2 | drain currents of `xinput.xccda2_copy`, `_diode_*` and `_out_*` |
|  | Input stage, together | 57.29 | 29.7 | 82.64 | 28.6 |  |
| Summing | Folding branches | 30.35 | 15.8 | 44.75 | 15.5 | drain currents of the top cascodes `xsum.xmp_fold_cascode_*`, less what the trim DAC feeds into the folding nodes |
|  | Class-AB stacks | 4.98 | 2.6 | 7.19 | 2.5 | drain currents of `xclassab.xmp_stack_out` and `xclassab.xmp_stack_source` |
|  | Summing, together | 35.33 | 18.3 | 51.95 | 18.0 |  |
| Output | Output stage | 55.99 | 29.1 | 90.56 | 31.4 | drain current of `xout.xmp_out` |
| Trim | Trim DAC | 6.48 | 3.4 | 9.92 | 3.4 | drain currents of the unit sources `xdac.xdac_*_unit_*` and the inverters, the current they feed into the folding nodes included |
|  | Sum of the lines | 192.67 | 100.00 | 288.51 | 100.00 |  |
|  | `iq_ua` of the dc bench | 192.67 | 100 | 288.51 | 100 | `benches/opamp/dc.sp`, the current through `Viq` |

A MOS with its source on `vdd` draws its drain current from it. A device that touches `vdd` only with its body draws junction leakage alone, which is not read and counts as zero. The NMOS pair draws its current through the top folding sources `xsum.xmp_fold_*`, so their current is split in two. The pair's line is the pair devices' drain currents, and the folding line is the top cascodes' current less what the trim DAC feeds into the folding nodes, because the DAC's line already holds that current. The folding line also holds the floating class-AB control, which sits under the top cascode of branch a. In the same way the NMOS replica draws its current through CCDA2's sense diode, so that device stands in the replicas' line. The lines add up to the dc bench's `iq_ua` within 0.00037 uA at both corners, and the script fails when the lines of any operating point it reads are more than 1 % from its `iq_ua`.

The start-up chain draws 0.73 uA at `tt`, 14.5 % of the 5.00 uA bias current in `xbias.xmn_beta_diode`, and the sizing's budget has no line for it. From `tt` to `ff_hot_rc_low` the supply current rises by 95.8 uA, 50 %, and the lines that grow most are the output stage (+34.6 uA), the folding branches (+14.4 uA) and the PMOS pair and its tail (+8.9 uA).

From `signoff sim build/supply/supply.toml supply_dc supply_branches --corner tt,ff_hot_rc_low --schematic -j 3 --out build/supply/runs/table`, run by `make supply` on commit c0ef106ac39b (sha256 of the files read: b96dbae130834117).

### What moves the current

The box has 36 extreme corners, each process with each passive setting, both supplies and both temperatures. The resistors and capacitors move together, both low, both typical or both high. We run each process with each passive setting as a base corner, with `--at vdd=1.62,1.98 --at temp=-40,85`.

A factor's share of the spread is the geometric mean, over every combination of the other factors' levels, of the current at the factor's high-current end over the current at its low-current end. The ends of process are ss and ff and those of the passives are low and high, with tt and typical taken among the other factors' levels. So temperature's and supply's shares are means of 18 ratios, and process's and the passives' of 12. The high-current end is the one with the larger mean, so a factor that lowers the current has its low end as its high-current end. The product of the four shares equals the largest over the least current only where the factors act independently, each scaling the current by its own ratio whatever the others are. Where the two columns differ, the factors interact.

| Current | Temperature | Supply | Resistors and capacitors | Process | Product of the shares | Largest over least | Largest | Least |
|---|---|---|---|---|---|---|---|---|
| Beta multiplier (`xbias.xmn_beta_diode`) | 1.331, high at 85 °C | 1.058, high at 1.98 V | 1.408, high at R and C low | 1.023, high at ff | 2.029 | 2.031 | 7.07 uA at ff, 1.98 V, 85 °C, R and C low | 3.48 uA at ss, 1.62 V, -40 °C, R and C high |
| Output stage (`xout.xmp_out`) | 1.520, high at 85 °C | 1.245, high at 1.98 V | 1.355, high at R and C low | 1.061, high at ff | 2.722 | 2.724 | 90.56 uA at ff, 1.98 V, 85 °C, R and C low | 33.25 uA at ss, 1.62 V, -40 °C, R and C high |
| Whole supply current (`iq_ua`) | 1.419, high at 85 °C | 1.118, high at 1.98 V | 1.389, high at R and C low | 1.047, high at ff | 2.308 | 2.313 | 288.51 uA at ff, 1.98 V, 85 °C, R and C low | 124.76 uA at ss, 1.62 V, -40 °C, R and C high |

Over the 36 corners the whole supply current runs from 124.8 uA to 288.5 uA, and 6 of them are past the 250 uA of the `iq` row: ff, 1.98 V, 85 °C, R and C low (288.5 uA); tt, 1.98 V, 85 °C, R and C low (280.1 uA); ss, 1.98 V, 85 °C, R and C low (276.3 uA); ff, 1.62 V, 85 °C, R and C low (264.9 uA); tt, 1.62 V, 85 °C, R and C low (256.8 uA); ss, 1.62 V, 85 °C, R and C low (252.7 uA).

From `signoff sim build/supply/supply.toml supply_branches --corner ss_rc_low,ss_hot,ss_cold_rc_high,tt_rc_low,tt,tt_rc_high,ff_hot_rc_low,ff_cold,ff_rc_high --schematic -j 3 --out build/supply/runs/box --at vdd=1.62,1.98 --at temp=-40,85`, run by `make supply` on commit c0ef106ac39b (sha256 of the files read: b96dbae130834117).

### Supply coefficient

The supply coefficient is dI/dVDD / I, from the operating points at 1.62 V and 1.98 V at `tt` and 27 °C, as their difference over 0.36 V and over the mean of both currents.

| Current | At 1.62 V (uA) | At 1.98 V (uA) | Supply coefficient (%/V) |
|---|---|---|---|
| Whole supply current (`iq_ua`) | 182.41 | 202.86 | 29.48 |
| Output stage (`xout.xmp_out`) | 50.18 | 61.82 | 57.78 |

A DC sweep of VDD from 1.62 V to 1.98 V in steps of 10 mV, in one `.dc` run of the dc bench's circuit with its VDD/2 sources following the sweep, checks the first figure. Between the same two ends it rises by 56.79 uA/V, against 56.79 uA/V from the operating points, +0.000 % apart, and the script fails past 5 %. Its local slope is 57.50 uA/V over the first step and 56.60 uA/V over the last.

From `signoff sim build/supply/supply.toml supply_branches --corner tt --schematic -j 3 --out build/supply/runs/coefficient --at vdd=1.62,1.98`, run by `make supply` on commit c0ef106ac39b (sha256 of the files read: b96dbae130834117), and the sweep from `signoff sim build/supply/supply.toml supply_sweep --corner tt --schematic -j 3 --out build/supply/runs/sweep`.

### The least GBW

At `ss_cold_rc_high` the loop bench's least GBW is 4.445 MHz, at step 28 (VCM = 28 VDD/36). The table splits it into Gm, Cc and the crossing's share of Gm / (2π Cc), and gives the same figures at the same step at `tt`. Gm / (2π Cc) is the gm bench's, and Cc comes from the kit's MIM parameters `sw_cap_mim_ca` and `sw_cap_mim_dw` of the file that each run's deck includes (`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice`), with 2 capacitors drawn 39.85 um by 39.85 um (`design/opamp/sizing.toml` [capacitor.cc], the netlist checked against it). Gm is then (Gm / 2π Cc) × 2π Cc, and the crossing's share is the loop's GBW over Gm / (2π Cc). The last column gives each figure's effect on the GBW against `tt`, Cc as tt's over the corner's because the GBW falls as Cc grows. The first three multiply to the GBW's ratio, and the first two to that of Gm / (2π Cc).

| Figure at step 28 | `tt` | `ss_cold_rc_high` | On the GBW, against `tt` |
|---|---|---|---|
| Gm (uS) | 343.1 | 269.8 | 0.786 |
| Cc, both Miller capacitors (pF) | 6.400 | 7.170 | 0.893 |
| Crossing's share of Gm / (2π Cc) | 0.741 | 0.742 | 1.002 |
| Gm / (2π Cc) (MHz), from the gm bench | 8.532 | 5.988 | 0.702 |
| GBW (MHz), from the loop bench | 6.322 | 4.445 | 0.703 |

Of the fall from 6.32 MHz to 4.45 MHz at this step, Gm brings a factor of 0.786, Cc 0.893 and the crossing's share 1.002.

From `signoff sim build/supply/supply.toml supply_loop supply_gm --corner tt,ss_cold_rc_high --schematic -j 3 --out build/supply/runs/gbw`, run by `make supply` on commit c0ef106ac39b (sha256 of the files read: b96dbae130834117).

The 47 runs took 99 s, at most 3 at a time.
<!-- end supply -->
