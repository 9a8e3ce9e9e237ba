# Op-amp sizing

This page explains how the op-amp's sizes were chosen and what they are predicted to
do at every corner. The circuit is the plan's rail-to-rail constant-gm op-amp. It
has complementary `nfet_01v8_lvt` and `pfet_01v8_lvt` input pairs, replica current
switches on tails of their own, two cascoded current differential amplifiers (CCDAs),
a folded cascode, a class-AB control and an lvt push-pull output. The design
equations follow the reference op-amp paper ("A 3 nV/√Hz rail-to-rail operational
amplifier in silicon-on-sapphire with constant transconductance", sections 3 to 7),
but every number is recomputed for sky130 at 1.8 V.

## How the sizes are made

Three commands make everything on this page.

| Command | What it runs | What it writes |
|---|---|---|
| `make study` | `tilemint.study`, two ngspice runs per device model and corner, nine corners | `build/study/*.csv`, gm/ID, VGS, VDSAT, gds, noise against current density |
| `make sizing` | `tilemint.sizing`, the design equations over the study, the beta multiplier at 81 corners, then the input-stage sweeps at 27 corners | `design/opamp/sizing.toml` and the tables on this page between the `begin` and `end` markers |
| `make input-stage` | `tilemint.input_stage`, the study benches of the input stage at the three CI corners | `doc/sizing/gm_vcm.png`, `doc/sizing/ramp.png` and the tables it prints |

Our design choices live in `design/opamp/targets.toml`. Each device group there
gives a model, a length and an inversion level as gm/ID at tt and 27 °C. The
sizing code finds the width from the study and evaluates the fixed sizes at
every corner. The budgets are the plan's, and each one refuses a sizing with a
message that names it. A refused budget is written under `[refused]` in
`sizing.toml`, and the tests require a row for it in `signoff/pending`.

The corner grid is tt, ss and ff at -40, 27 and 85 °C, each at 1.62, 1.8 and 1.98 V,
which is 27 corners. The specification's operating box also moves the kit's resistors
and capacitors from low to high, so the sizing runs every budget at each of these
with the passives typical, low and high, 81 corners in all. The passives reach the
sizing in two ways only. They set the beta multiplier's current, which every current
follows, and they set the Miller capacitance. So the device study and the input-stage
runs cover the 27 corners with typical passives, and a corner with low or high
passives takes its transistors' figures from its typical twin. A corner with low or
high passives is named after that twin with `_rc_low` or `_rc_high` added, unless it
is a named corner.

The named corners are the six corners that CI runs (`tt`; `ss_hot` at ss, 85 °C,
1.62 V; `ff_cold` at ff, -40 °C, 1.98 V; the lock's `ss_cold_rc_high` at ss, -40 °C,
1.62 V with both passives high and `ff_hot_rc_low` at ff, 85 °C, 1.98 V with both low;
and the project's `ss_hot_rc_low` at ss, 85 °C, 1.62 V with both low) and five
crossings (`ss_cold_low` at ss, -40 °C, 1.62 V; `ff_hot_low` at ff, 85 °C, 1.62 V;
`ss_hot_rc_high`, `ff_cold_rc_low` and `ff_cold_rc_high`). Every table below comes
from the last `make sizing` unless it says otherwise.

## Device study

The study measures `nfet_01v8_lvt` and `pfet_01v8_lvt` at L of 0.5, 1, 2, 4 and 8 um,
at |VDS| of 0.1, 0.15, 0.2, 0.3, 0.5, 0.81 and 0.99 V, and, for the NMOS device, at source-to-body
voltages from 0 to 1.5 V. The NMOS pair sits in the substrate, so at the top of the
input range its source rides about 1.3 V above its body. Current density runs from
1 nA/um to 100 uA/um at eight points a decade. Noise is the drain-current noise
divided by gm squared, at 10 kHz and at 10 MHz (the thermal floor). The sizing reads
devices near a rail at |VDS| = 0.3 V and the rest at VDD/2. The points below 0.3 V
and at 0.5 V serve the class-AB loop, whose floating devices and stack diodes run
there (section "Class-AB stack"). The tables keep only the densities that every VDS
reaches, so with the 0.1 V point they end lower than before, near VGS = 0.87 V for an
NMOS device of L = 2 um at tt. The sizing reads every device of the op-amp inside
the tables at all 81 corners, so none is cut off. No
standard-VT device is kept, so none is studied.

## Devices

<!-- begin devices -->
| Device | Model | W (um) | L (um) | Fingers | Count | ID (uA) | gm/ID at tt (1/V) | VGS at tt (V) | VDSAT at tt (V) |
|---|---|---|---|---|---|---|---|---|---|
| `mn_in` | nfet_01v8_lvt | 73.8 | 2 | 40 | 2 | 10 | 22.0 | 0.534 | 0.064 |
| `mp_in` | pfet_01v8_lvt | 51.68 | 1 | 32 | 2 | 10 | 14.0 | 0.471 | 0.094 |
| `mn_tail` | nfet_01v8_lvt | 170.71 | 4 | 86 | 1 | 20 | 20.0 | 0.475 | 0.072 |
| `mn_tail_cascode` | nfet_01v8_lvt | 12.915 | 0.5 | 7 | 1 | 20 | 18.0 | 0.575 | 0.088 |
| `mp_tail` | pfet_01v8_lvt | 1722 | 8 | 861 | 1 | 20 | 16.0 | 0.466 | 0.075 |
| `mn_rep` | nfet_01v8_lvt | 18.45 | 2 | 10 | 2 | 2.5 | 21.5 | 0.456 | 0.057 |
| `mp_rep` | pfet_01v8_lvt | 12.92 | 1 | 8 | 2 | 2.5 | 14.0 | 0.471 | 0.094 |
| `mn_rep_tail` | nfet_01v8_lvt | 42.68 | 4 | 22 | 1 | 5 | 20.0 | 0.475 | 0.072 |
| `mn_rep_tail_cascode` | nfet_01v8_lvt | 3.23 | 0.5 | 2 | 1 | 5 | 18.0 | 0.575 | 0.088 |
| `mp_rep_tail` | pfet_01v8_lvt | 430 | 8 | 215 | 1 | 5 | 16.0 | 0.466 | 0.075 |
| `ccda1_sense` | nfet_01v8_lvt | 94.32 | 2 | 48 | 1 | 5 | 24.0 | 0.421 | 0.048 |
| `ccda1_copy` | nfet_01v8_lvt | 94.32 | 2 | 48 | 1 | 5 | 24.0 | 0.421 | 0.048 |
| `ccda1_ref` | pfet_01v8_lvt | 98.5 | 8 | 50 | 1 | 4.25 | 12.0 | 0.559 | 0.122 |
| `ccda1_unit` | nfet_01v8_lvt | 0.42 | 2 | 1 | 36 | 0.5312 | 12.3 | 0.594 | 0.129 |
| `ccda1_cascode` | nfet_01v8_lvt | 9.625 | 0.5 | 5 | 1 | 14.88 | 18.0 | 0.575 | 0.088 |
| `ccda1_ref_cascode` | pfet_01v8_lvt | 12.985 | 0.5 | 7 | 1 | 4.25 | 14.0 | 0.414 | 0.101 |
| `ccda2_sense` | pfet_01v8_lvt | 654.36 | 2 | 328 | 1 | 5 | 19.0 | 0.341 | 0.048 |
| `ccda2_copy` | pfet_01v8_lvt | 654.36 | 2 | 328 | 1 | 5 | 19.0 | 0.341 | 0.048 |
| `ccda2_ref` | nfet_01v8_lvt | 12.705 | 8 | 7 | 1 | 4.25 | 12.0 | 0.579 | 0.140 |
| `ccda2_unit` | pfet_01v8_lvt | 4.02 | 2 | 3 | 32 | 2.125 | 8.0 | 0.653 | 0.206 |
| `ccda2_cascode` | pfet_01v8_lvt | 195.02 | 0.5 | 98 | 1 | 63.75 | 14.0 | 0.413 | 0.101 |
| `ccda2_ref_cascode` | nfet_01v8_lvt | 2.75 | 0.5 | 2 | 1 | 4.25 | 18.0 | 0.575 | 0.088 |
| `mp_fold` | pfet_01v8_lvt | 161.19 | 4 | 81 | 2 | 31.44 | 9.0 | 0.626 | 0.175 |
| `mp_fold_cascode` | pfet_01v8_lvt | 156.025 | 0.5 | 79 | 2 | 21.44 | 16.0 | 0.356 | 0.075 |
| `mn_fold` | nfet_01v8_lvt | 90 | 8 | 45 | 2 | 31.44 | 11.8 | 0.583 | 0.143 |
| `mn_fold_cascode` | nfet_01v8_lvt | 13.86 | 0.5 | 7 | 2 | 21.44 | 18.0 | 0.575 | 0.088 |
| `mp_out` | pfet_01v8_lvt | 33.915 | 0.5 | 17 | 1 | 45 | 10.0 | 0.504 | 0.159 |
| `mn_out` | nfet_01v8_lvt | 29.325 | 0.5 | 15 | 1 | 45 | 18.0 | 0.567 | 0.084 |
| `mp_ab` | pfet_01v8_lvt | 257.355 | 0.5 | 129 | 1 | 10.72 | 18.0 | 0.286 | 0.055 |
| `mn_ab` | nfet_01v8_lvt | 59.4 | 0.5 | 30 | 1 | 10.72 | 23.1 | 0.472 | 0.051 |
| `mp_stack_out` | pfet_01v8_lvt | 1.995 | 0.5 | 1 | 1 | 2.647 | 10.0 | 0.504 | 0.159 |
| `mp_stack_ab` | pfet_01v8_lvt | 63.52 | 0.5 | 32 | 1 | 2.647 | 18.0 | 0.286 | 0.055 |
| `mn_stack_out` | nfet_01v8_lvt | 1.955 | 0.5 | 1 | 1 | 3 | 18.0 | 0.567 | 0.084 |
| `mn_stack_ab` | nfet_01v8_lvt | 16.64 | 0.5 | 8 | 1 | 3 | 23.1 | 0.472 | 0.051 |
| `mn_stack_source` | nfet_01v8_lvt | 7.92 | 8 | 4 | 1 | 2.647 | 12.0 | 0.579 | 0.140 |
| `mp_stack_source` | pfet_01v8_lvt | 69.475 | 8 | 35 | 1 | 3 | 12.0 | 0.560 | 0.122 |
| `dac_unit` | pfet_01v8_lvt | 2 | 4 | 1 | 95 | 0.08333 | 14.2 | 0.491 | 0.093 |
| `mn_beta_unit` | nfet_01v8_lvt | 26.25 | 8 | 14 | 5 | 2.5 | 18.0 | 0.494 | 0.085 |
| `mp_beta` | pfet_01v8_lvt | 57.855 | 8 | 29 | 2 | 2.5 | 12.0 | 0.560 | 0.122 |
| `mp_line` | pfet_01v8_lvt | 28.91 | 8 | 14 | 2 | 1.25 | 12.0 | 0.560 | 0.122 |
| `mp_cascode_line` | pfet_01v8_lvt | 28.91 | 8 | 14 | 3 | 1.25 | 12.0 | 0.560 | 0.122 |
| `mn_line` | nfet_01v8_lvt | 13.125 | 8 | 7 | 4 | 1.25 | 18.0 | 0.494 | 0.085 |
| `mn_cascode_line` | nfet_01v8_lvt | 13.125 | 8 | 7 | 2 | 1.25 | 18.0 | 0.494 | 0.085 |
| `mn_tail_reference` | nfet_01v8_lvt | 10.675 | 4 | 5 | 1 | 1.25 | 20.0 | 0.475 | 0.072 |
| `mn_tail_reference_cascode` | nfet_01v8_lvt | 0.805 | 0.5 | 1 | 1 | 1.25 | 18.0 | 0.575 | 0.088 |
| `mn_source_diode` | nfet_01v8_lvt | 3.74 | 8 | 2 | 1 | 1.25 | 12.0 | 0.579 | 0.140 |
| `mp_tail_diode` | pfet_01v8_lvt | 107.73 | 8 | 54 | 1 | 1.25 | 16.0 | 0.466 | 0.075 |
| `mp_source_diode` | pfet_01v8_lvt | 28.95 | 8 | 15 | 1 | 1.25 | 12.0 | 0.559 | 0.122 |
| `mp_fold_diode` | pfet_01v8_lvt | 6.405 | 4 | 3 | 1 | 1.25 | 9.0 | 0.626 | 0.175 |
| `tail_ncascode_diode` | nfet_01v8_lvt | 0.805 | 0.5 | 1 | 1 | 1.25 | 18.0 | 0.575 | 0.088 |
| `ccda_ncascode_diode` | nfet_01v8_lvt | 0.81 | 0.5 | 1 | 1 | 1.25 | 18.0 | 0.575 | 0.088 |
| `fold_ncascode_diode` | nfet_01v8_lvt | 0.81 | 0.5 | 1 | 1 | 1.25 | 18.0 | 0.575 | 0.088 |
| `ccda_pcascode_diode` | pfet_01v8_lvt | 3.82 | 0.5 | 2 | 1 | 1.25 | 14.0 | 0.414 | 0.101 |
| `fold_pcascode_diode` | pfet_01v8_lvt | 9.1 | 0.5 | 5 | 1 | 1.25 | 16.0 | 0.356 | 0.075 |
| `mn_line_cascode` | nfet_01v8_lvt | 0.81 | 0.5 | 1 | 4 | 1.25 | 18.0 | 0.575 | 0.088 |
| `mn_cascode_line_cascode` | nfet_01v8_lvt | 0.81 | 0.5 | 1 | 2 | 1.25 | 18.0 | 0.575 | 0.088 |
| `cascode_bypass_n` | nfet_01v8_lvt | 10 | 10 | 1 | 3 | 0 | switch |  |  |
| `cascode_bypass_p` | pfet_01v8_lvt | 10 | 10 | 1 | 2 | 0 | switch |  |  |
| `mn_startup` | nfet_01v8_lvt | 1 | 2 | 1 | 1 | 0 | switch |  |  |
| `mn_startup_sense` | nfet_01v8_lvt | 8 | 0.5 | 4 | 1 | 0 | switch |  |  |
| `mp_startup_pull` | pfet_01v8_lvt | 0.42 | 8 | 1 | 4 | 0 | switch |  |  |
| `dac_switch` | pfet_01v8_lvt | 1 | 0.5 | 1 | 13 | 0 | switch |  |  |
| `dac_inverter_n` | nfet_01v8_lvt | 0.42 | 0.15 | 1 | 6 | 0 | switch |  |  |
| `dac_inverter_p` | pfet_01v8_lvt | 0.84 | 0.35 | 1 | 6 | 0 | switch |  |  |
<!-- end devices -->

The pairs, replicas and tails are drawn in units that the layout step can split into
common-centroid quads. The replicas are a quarter of their pairs at the same
density, so they turn off at the same common mode. The beta multiplier, the bias
lines and the start-up are step 2's, and `mn_beta_unit` with `[resistor.beta]` only
fixes the reference's scale.

Note the size of the PMOS tails. `mp_tail` is 1722 um wide at L = 8 um, because it
must stay within 5 % of I0 with only 0.15 V across it at VDD/2 at ss, -40 °C and
1.62 V, and still not pass its ceiling with 1.1 V across it at VCM = 0 V. Together
with its replica's tail it holds about 17,000 um² of gate, about half of all the
gate area (section "Area").

The bottom folding devices `mn_fold` are sized at their largest current, which flows
at VCM = 0 V, where each takes the folding current and half the PMOS pair's whole
tail, (1 + K2) I0 / 2 (`fold_bottom_largest_ua`, 71 uA). At mid-supply they carry
27 uA (`fold_ua`).

Each folding node sits 50 mV (`cascode_margin_v`) past the VDSAT of its folding
device. The top node is set at the VDSAT of `mp_fold`, 0.225 V below VDD at tt
(`fold_top_v`). The bottom node is held by its cascode at one voltage over the whole
input range, so it is set at the VDSAT of `mn_fold` at its largest current, which
puts it at 0.259 V at tt (`fold_bottom_v`). Set at the mid-supply VDSAT, it left the
mirror out of saturation at VCM = 0 V on the loop bench (doc/opamp.md, section "What
the loop bench changed").

## Constant gm

With both pairs on, Gm = gmn(I0) + gmp(I0). Once a pair turns off, its replica
turns off too, and a CCDA adds K I0 to the other pair's tail. Constant Gm needs
gm((1 + K) I0) = gmn(I0) + gmp(I0). In weak inversion that gives K = 1, and in
square law K = 3 (both are unit tests of `constant_gm_k`). The table gives K solved
from the study at every corner, for the NMOS pair at VCM = VDD (K1) and the PMOS
pair at VCM = 0 V (K2). K1 is below one because the NMOS pair carries the larger
share of Gm (about 220 uS against 140 uS at tt), so it needs less help on its own,
and K2 is above two for the same reason.

<!-- begin constant-gm -->
| Corner | Process | Temp (C) | VDD (V) | K for the NMOS pair | K for the PMOS pair |
|---|---|---|---|---|---|
| tt_m40_1v62 | tt | -40 | 1.62 | 0.716 | 2.397 |
| tt_m40_1v80 | tt | -40 | 1.8 | 0.708 | 2.399 |
| tt_m40_1v98 | tt | -40 | 1.98 | 0.701 | 2.401 |
| tt_27_1v62 | tt | 27 | 1.62 | 0.726 | 2.509 |
| tt | tt | 27 | 1.8 | 0.719 | 2.513 |
| tt_27_1v98 | tt | 27 | 1.98 | 0.711 | 2.517 |
| tt_85_1v62 | tt | 85 | 1.62 | 0.737 | 2.473 |
| tt_85_1v80 | tt | 85 | 1.8 | 0.730 | 2.477 |
| tt_85_1v98 | tt | 85 | 1.98 | 0.722 | 2.482 |
| ss_cold_low | ss | -40 | 1.62 | 0.734 | 2.303 |
| ss_m40_1v80 | ss | -40 | 1.8 | 0.725 | 2.305 |
| ss_m40_1v98 | ss | -40 | 1.98 | 0.718 | 2.307 |
| ss_27_1v62 | ss | 27 | 1.62 | 0.745 | 2.421 |
| ss_27_1v80 | ss | 27 | 1.8 | 0.737 | 2.425 |
| ss_27_1v98 | ss | 27 | 1.98 | 0.729 | 2.429 |
| ss_hot | ss | 85 | 1.62 | 0.754 | 2.392 |
| ss_85_1v80 | ss | 85 | 1.8 | 0.747 | 2.397 |
| ss_85_1v98 | ss | 85 | 1.98 | 0.740 | 2.401 |
| ff_m40_1v62 | ff | -40 | 1.62 | 0.696 | 2.515 |
| ff_m40_1v80 | ff | -40 | 1.8 | 0.689 | 2.517 |
| ff_cold | ff | -40 | 1.98 | 0.682 | 2.519 |
| ff_27_1v62 | ff | 27 | 1.62 | 0.707 | 2.616 |
| ff_27_1v80 | ff | 27 | 1.8 | 0.700 | 2.620 |
| ff_27_1v98 | ff | 27 | 1.98 | 0.693 | 2.624 |
| ff_hot_low | ff | 85 | 1.62 | 0.719 | 2.570 |
| ff_85_1v80 | ff | 85 | 1.8 | 0.712 | 2.574 |
| ff_85_1v98 | ff | 85 | 1.98 | 0.705 | 2.578 |

Chosen: K1 = 0.744 (8:28 units at a replica fraction of 0.25), K2 = 3.188 (2:30). Minimax values before rounding to units: 0.720 and 2.460.
<!-- end constant-gm -->

The study's gm does not see a pair that leaves saturation near its rail, as the
lvt PMOS pair does at VCM = 0 V at ff and 85 °C. So `make sizing` tries output
counts around the rounded minimax on the input stage at every corner, with the
folding nodes that each corner's bias gives, and keeps the count with the least
worst spread on each CCDA's side of VDD/2. CCDA1 keeps the search's count, 8:28.
CCDA2's count is given by the targets (`ccda2_units`, 2:30), and the search still
runs for its rows, with the count taken in the row `targets`. On the first sizing the
search picked 2:34, which on the loop bench left a GBW spread of 25.4 % at ss, -40 °C
and 1.62 V, and the targets gave 2:32. Over the box the count is chosen on the loop
bench at the lock's two passive corners (R5-2): with the n-diffusion bias, 2:32 left
24.3 % at ss, -40 °C and 1.62 V with resistors and capacitors high, and 2:30 leaves
19.9 %, the largest over the box (doc/opamp.md, section "Characterisation"). The
search runs on the sizes and folding nodes of the sizing at the minimax counts, so
its figures differ a little from the final runs' in the Gm spread section.

<!-- begin units -->
| Try | CCDA1 M:N | Worst spread above VDD/2 (%) | CCDA2 M:N | Worst spread below VDD/2 (%) |
|---|---|---|---|---|
| try_0_0 | 8:25 | 5.1 | 2:21 | 36.4 |
| try_0_1 | 8:26 | 4.0 | 2:22 | 34.9 |
| try_0_2 | 8:27 | 3.9 | 2:23 | 33.4 |
| try_0_3 | 8:28 | 3.8 | 2:24 | 32.0 |
| try_0_4 | 8:29 | 4.2 | 2:25 | 30.6 |
| try_0_5 | 8:30 | 5.5 | 2:26 | 29.1 |
| try_1_0 | 8:23 | 7.5 | 2:27 | 27.8 |
| try_1_1 | 8:24 | 6.3 | 2:28 | 26.4 |
| try_1_2 | 8:25 | 5.1 | 2:29 | 25.0 |
| try_1_3 | 8:26 | 4.0 | 2:30 | 23.7 |
| try_1_4 | 8:27 | 3.9 | 2:31 | 22.4 |
| try_1_5 | 8:28 | 3.8 | 2:32 | 21.1 |
| try_2_0 | 8:23 | 7.5 | 2:33 | 19.8 |
| try_2_1 | 8:24 | 6.3 | 2:34 | 19.5 |
| try_2_2 | 8:25 | 5.1 | 2:35 | 21.2 |
| try_2_3 | 8:26 | 4.0 | 2:36 | 22.8 |
| try_2_4 | 8:27 | 3.9 | 2:37 | 24.5 |
| try_2_5 | 8:28 | 3.8 | 2:38 | 26.2 |
| targets | 8:28 |  | 2:30 |  |

Chosen: CCDA1 8:28, CCDA2 2:30.
<!-- end units -->

Each CCDA compares its replica's drain current with a reference. The reference sits
15 % below the replica's current (`ccda_dead_band`), so that the subtractor's own
mirror errors, multiplied by N/M, cannot reach a tail while both pairs run. A
CCDA's gain is therefore (1 - 0.15) f N/M, with f = 0.25 the replica fraction. The
unit counts M:N are never both odd, so the two groups can share one centroid in a
row.

## Input overlap

The NMOS pair runs above VGSn plus what its cascoded tail needs, the lower
device's VDS (`tail_vds_v`, 0.12 V) and the cascode's VDSAT. VGSn is read at that
source-to-body voltage. The PMOS pair runs below VDD - VSGp - VDSAT of its tail. The
worst case is the ss, -40 °C, 1.62 V crossing, with 155 mV of overlap.

<!-- begin overlap -->
| Corner | NMOS pair runs above (V) | PMOS pair runs below (V) | Overlap (mV) |
|---|---|---|---|
| tt_m40_1v62 | 0.724 | 0.968 | 243 |
| tt_m40_1v80 | 0.726 | 1.146 | 420 |
| tt_m40_1v98 | 0.727 | 1.325 | 598 |
| tt_27_1v62 | 0.700 | 1.075 | 375 |
| tt | 0.702 | 1.254 | 552 |
| tt_27_1v98 | 0.703 | 1.433 | 729 |
| tt_85_1v62 | 0.684 | 1.162 | 479 |
| tt_85_1v80 | 0.685 | 1.341 | 656 |
| tt_85_1v98 | 0.687 | 1.520 | 833 |
| ss_cold_low | 0.747 | 0.883 | 135 |
| ss_m40_1v80 | 0.749 | 1.061 | 312 |
| ss_m40_1v98 | 0.751 | 1.240 | 489 |
| ss_27_1v62 | 0.725 | 0.990 | 266 |
| ss_27_1v80 | 0.726 | 1.169 | 443 |
| ss_27_1v98 | 0.728 | 1.347 | 620 |
| ss_hot | 0.709 | 1.077 | 368 |
| ss_85_1v80 | 0.710 | 1.256 | 546 |
| ss_85_1v98 | 0.712 | 1.435 | 723 |
| ff_m40_1v62 | 0.701 | 1.052 | 351 |
| ff_m40_1v80 | 0.703 | 1.230 | 528 |
| ff_cold | 0.704 | 1.409 | 705 |
| ff_27_1v62 | 0.676 | 1.160 | 484 |
| ff_27_1v80 | 0.678 | 1.339 | 661 |
| ff_27_1v98 | 0.679 | 1.517 | 838 |
| ff_hot_low | 0.659 | 1.247 | 588 |
| ff_85_1v80 | 0.661 | 1.426 | 765 |
| ff_85_1v98 | 0.662 | 1.604 | 943 |
<!-- end overlap -->

## Tail currents

The replicas remove the positive loop of R2-1. No CCDA output reaches a switch, so
each tail is bounded by its own source plus K I0. The sizing runs the input stage
(`tilemint.input_stage`, transistor pairs, replicas and CCDAs with ideal references
that collapse with the supply) at every corner. It sweeps the common mode from 0 V
to VDD in steps of VDD/36 and sweeps the supply from 0.8 V to VDD with the inputs at
mid-supply. A tail may never pass (1 + K) I0. It must be within 5 % of I0 at VDD/2,
and it must be no lower than that where its pair runs, meaning where its replica
still carries 99 % of its mid-supply current.

<!-- begin tails -->
| Corner | NMOS tail at VDD/2 (uA) | PMOS tail at VDD/2 (uA) | Largest tail / I0 |
|---|---|---|---|
| tt_m40_1v62 | 19.95 | 19.51 | 3.885 |
| tt_m40_1v80 | 19.97 | 19.69 | 3.901 |
| tt_m40_1v98 | 19.99 | 19.81 | 3.916 |
| tt_27_1v62 | 19.96 | 19.88 | 3.922 |
| tt | 19.98 | 19.98 | 3.938 |
| tt_27_1v98 | 20.00 | 20.06 | 3.953 |
| tt_85_1v62 | 19.96 | 20.16 | 3.901 |
| tt_85_1v80 | 19.99 | 20.24 | 3.917 |
| tt_85_1v98 | 20.01 | 20.30 | 3.932 |
| ss_cold_low | 19.94 | 19.00 | 3.852 |
| ss_m40_1v80 | 19.96 | 19.44 | 3.869 |
| ss_m40_1v98 | 19.98 | 19.61 | 3.884 |
| ss_27_1v62 | 19.94 | 19.67 | 3.895 |
| ss_27_1v80 | 19.97 | 19.81 | 3.911 |
| ss_27_1v98 | 19.99 | 19.91 | 3.926 |
| ss_hot | 19.95 | 19.94 | 3.907 |
| ss_85_1v80 | 19.98 | 20.03 | 3.923 |
| ss_85_1v98 | 20.00 | 20.10 | 3.938 |
| ff_m40_1v62 | 19.96 | 19.76 | 3.915 |
| ff_m40_1v80 | 19.98 | 19.88 | 3.931 |
| ff_cold | 19.99 | 19.98 | 3.946 |
| ff_27_1v62 | 19.97 | 20.08 | 3.941 |
| ff_27_1v80 | 19.99 | 20.16 | 3.957 |
| ff_27_1v98 | 20.00 | 20.23 | 3.972 |
| ff_hot_low | 19.98 | 20.59 | 3.735 |
| ff_85_1v80 | 20.00 | 20.66 | 3.749 |
| ff_85_1v98 | 20.02 | 20.72 | 3.763 |
<!-- end tails -->

The table gives each tail as the input-stage run found it, with its reference at the
sizing's I0. In the op-amp every current follows the beta multiplier, so the
`tail_mid_n_ua` and `tail_mid_p_ua` of each `[predicted.CORNER]` table in `sizing.toml`
hold the same tails scaled by that corner's bias current over its tt value. At ss_hot,
for example, the NMOS tail reads 19.95 uA here and 21.94 uA there.

The budget holds at every corner, but it took most of the design work. The kit's
`nfet_01v8_lvt` changes its current by 10 to 15 % a volt at any length, and the NMOS
tail sees from 0.24 V (VDD/2 at ss, -40 °C, 1.62 V) to 1.3 V (VCM = VDD). The NMOS
tails are therefore cascoded, with a wide-swing reference that holds both lower
devices at 0.12 V. The PMOS tail has no room for a cascode, because it sees only
0.15 V at VDD/2 at the same crossing. It is instead long and near weak inversion,
where the kit's `pfet_01v8_lvt` is much stiffer. Even so it sits on the edge there,
at 19.00 uA against a floor of 19.00 uA, so this crossing is the first place to look
when a later step moves the PMOS pair.

Each CCDA is a current subtractor whose error is multiplied by N/M. Four choices
keep that error out of the tails. The reference sits 15 % below the replica's
current (the dead band), so that the output stays off while both pairs run. The
references are cascoded. The output units run at a VDS of 0.25 V behind their
cascode, below the diode's VGS at every corner, so that the mirror error lowers K
rather than raising it. The units are in strong inversion, so that the node X diode
does not conduct at the small VSG that it sees at ff and 85 °C. They are 2 um long
rather than 8 um, so that node X2 charges quickly. In a scratch run before run 15
below, of a common-mode step from 0.9 V to 0.1 V at tt, the PMOS tail reached 90 %
of its step 0.63 us after it (0.69 us at ss_hot), against about 1.1 us with 8 um
units.

These were the runs of `make sizing` that led here, each on the targets of its row
(run 1 is `make input-stage` on the first sizes).

| Run | Change | Refusals |
|---|---|---|
| 1 | subtractor without dead band, fixed cascode gates (study bench on the first sizes) | tails 9 to 18 % high at VDD/2 |
| 2 | dead band of 10 %, cascode gates that track the corner | 39 |
| 3 | cascoded CCDA references, tails at L = 8 um | 10 |
| 4 | dead band of 15 %, output units at a VDS of 0.2 V, NMOS tail at gm/ID 18 | 10 |
| 5 | CCDA units at L = 1 um, NMOS tail at gm/ID 22 | 30 |
| 6 | output units at 0.12 to 0.15 V, NMOS tail at gm/ID 20, NMOS pair at gm/ID 22 | 5, with a CCDA2 sense device 4980 um wide |
| 7 | practical widths for the CCDA2 sense devices and the PMOS cascodes | 10 |
| 8 | cascoded NMOS tails, long CCDA units in strong inversion, output units at 0.25 V | none, but a Gm spread of 39 % at ff, 85 °C |
| 9 | a Gm spread budget of 25 % at every corner, PMOS pair at gm/ID 13, bottom folding devices at gm/ID 10 | 2, the PMOS tail at ss, -40 °C, 1.62 V |
| 10 | PMOS tail reference held at a VDS of 0.12 V | 50 |
| 11 | PMOS pair at gm/ID 14, diode reference again | 2 |
| 12 | PMOS tail at gm/ID 16 and L = 8 um | none |
| 13 | the same PMOS tail at L = 4 um | 2, so L = 8 um stays |
| 14 | folding nodes of each corner in the input-stage runs, `mn_fold` sized at its VCM = 0 V current, CCDA units 2 um long, output counts chosen from the runs | none |
| 15 | bottom folding node at the VDSAT of `mn_fold` at its VCM = 0 V current, `fold_extra_ua` of 10 uA, Cc for 9 MHz, CCDA2 at 2:34 from the runs | none |
| 16 | CCDA2 given as 2:32 by the targets (`ccda2_units`) after the loop bench, the search kept for its table | none |
| 17 | output quiescent current from the class-AB loop in the headroom, output pole and supply-current budget, sizes unchanged | none, with 0.8 uA left in the supply-current budget at tt |
| 18 | budgets over the box's 81 corners, n-diffusion beta resistor at 2.5 uA, lines at 1.25 uA with bypassed cascode gates, stack diodes one output finger, output at gm/ID 10 and 18 for 45 uA, Cc for 10.2 MHz, `fold_extra_ua` 14, CCDA2 at 2:30 (doc/opamp.md, the operating box) | 31: least GBW at 4 corners, GBW per current, noise at 19 corners at 85 °C, output pole at 7 corners with capacitors low |

## Class-AB stack

The class-AB control sets the output current by a translinear loop. The stack that
must fit under the supply is the VGS of a diode matching the output device, the VGS of
a diode matching the floating device, and the VDSAT of the current source under them
(R2-2). Both the output and the control are lvt devices. The PMOS stack's diodes sit
in n-wells tied to their sources. The NMOS floating device sees the body effect of
its source at the output device's VGS, and the study reads it there.

The same loop sets the output quiescent current. Around the PMOS side,
VSG(mp_out) + VSG(mp_ab) = VSG(mp_stack_out) + VSG(mp_stack_ab), the NMOS side is its
mirror image, and mp_ab and mn_ab share the branch current. `class_ab_loop` solves
the two loops by bisection, with each device read at its own VDS: the output devices
at VDD/2, where the follower holds the output, the stack diodes at their VGS, and the
floating devices at the voltage between the two output gates. The stack's diodes are
scaled copies of the loop's devices, so at one VDS the loop would give back the drawn
current. At L = 0.5 um the kit's devices carry noticeably more current at a higher
VDS, and the output and floating devices run at a higher VDS than their diodes, so
the output current sits above the drawn current at most corners, and most at 1.98 V
and 85 °C. The PMOS side gains more than the NMOS side, so mp_ab takes more than half
of the branch. The headroom, the output gm and pole and the supply current all use
this current, and the compensation table below gives it per corner.

Each stack diode that matches an output device is one finger of that device, at the
output current over its finger count: `mp_stack_out` is one 1.995 um finger of the
17 of `mp_out` at 2.65 uA, and `mn_stack_out` one 1.955 um finger of the 15 of
`mn_out` at 3.0 uA. The first sizing drew them as single fingers of 0.97 um and
0.78 um at 2.5 uA, which the kit's model puts in other bins than the output's 1.94 um
fingers, with a lower VSG at the same density, and the loop then predicted the output
current 4.9 % high at tt and 12.8 % high at ff_cold (R4-9). In one bin the error left
is the study's. `make supply` holds the loop's current against the op-amp's operating
point at tt and at the 36 extreme corners of the box, within 3 % (doc/opamp.md), and
`tests/test_classab.py` holds the output current and the floating devices' currents
at tt.

<!-- begin stack -->
| Corner | PMOS stack (V) | NMOS stack (V) | VDD - 0.1 V |
|---|---|---|---|
| tt_m40_1v62 | 1.150 | 1.310 | 1.52 |
| tt_m40_1v80 | 1.153 | 1.314 | 1.70 |
| tt_m40_1v98 | 1.156 | 1.317 | 1.88 |
| tt_27_1v62 | 0.927 | 1.246 | 1.52 |
| tt | 0.930 | 1.249 | 1.70 |
| tt_27_1v98 | 0.932 | 1.252 | 1.88 |
| tt_85_1v62 | 0.744 | 1.196 | 1.52 |
| tt_85_1v80 | 0.746 | 1.199 | 1.70 |
| tt_85_1v98 | 0.749 | 1.202 | 1.88 |
| ss_cold_low | 1.339 | 1.361 | 1.52 |
| ss_m40_1v80 | 1.342 | 1.365 | 1.70 |
| ss_m40_1v98 | 1.345 | 1.368 | 1.88 |
| ss_27_1v62 | 1.118 | 1.298 | 1.52 |
| ss_27_1v80 | 1.121 | 1.301 | 1.70 |
| ss_27_1v98 | 1.123 | 1.304 | 1.88 |
| ss_hot | 0.936 | 1.249 | 1.52 |
| ss_85_1v80 | 0.939 | 1.252 | 1.70 |
| ss_85_1v98 | 0.942 | 1.255 | 1.88 |
| ff_m40_1v62 | 0.962 | 1.260 | 1.52 |
| ff_m40_1v80 | 0.965 | 1.263 | 1.70 |
| ff_cold | 0.967 | 1.266 | 1.88 |
| ff_27_1v62 | 0.737 | 1.195 | 1.52 |
| ff_27_1v80 | 0.739 | 1.198 | 1.70 |
| ff_27_1v98 | 0.741 | 1.201 | 1.88 |
| ff_hot_low | 0.552 | 1.145 | 1.52 |
| ff_85_1v80 | 0.554 | 1.148 | 1.70 |
| ff_85_1v98 | 0.556 | 1.151 | 1.88 |
<!-- end stack -->

## Output headroom

The VSG of the output PMOS must leave room for the top folding source and its
cascode, plus 50 mV (R3-1), and likewise on the NMOS side. The output PMOS runs at
gm/ID 8, higher in density than the first plan's, so that its VSG at ff and 85 °C
still clears both VDSATs.

The PMOS side takes the top folding source's VDSAT at its mid-supply current, the
op-amp's operating point at VDD/2. The NMOS side takes the VDSAT that sets the bottom
folding node at each corner, which is the mirror's VDSAT at its largest current, at
VCM = 0 V (`bottom_fold_vdsat`, see Devices). That node is held by its cascode at one
voltage over the whole input range, so this is where it really sits. At tt it is 72 mV
above the mid-supply VDSAT, and the NMOS side is that much smaller than a reading at
mid-supply would give. Both sides take the cascode's VDSAT at its mid-supply current.

Note that the table below comes from a `make sizing` run before this rule, when the
NMOS side still read the mirror's VDSAT at mid-supply. The next run brings it up to date.

<!-- begin headroom -->
| Corner | PMOS side (mV) | NMOS side (mV) |
|---|---|---|
| tt_m40_1v62 | 420 | 374 |
| tt_m40_1v80 | 426 | 377 |
| tt_m40_1v98 | 431 | 379 |
| tt_27_1v62 | 275 | 283 |
| tt | 280 | 285 |
| tt_27_1v98 | 286 | 286 |
| tt_85_1v62 | 157 | 209 |
| tt_85_1v80 | 163 | 211 |
| tt_85_1v98 | 168 | 212 |
| ss_cold_low | 511 | 391 |
| ss_m40_1v80 | 517 | 393 |
| ss_m40_1v98 | 523 | 395 |
| ss_27_1v62 | 366 | 298 |
| ss_27_1v80 | 371 | 300 |
| ss_27_1v98 | 377 | 302 |
| ss_hot | 246 | 221 |
| ss_85_1v80 | 251 | 223 |
| ss_85_1v98 | 256 | 225 |
| ff_m40_1v62 | 329 | 358 |
| ff_m40_1v80 | 335 | 360 |
| ff_cold | 340 | 362 |
| ff_27_1v62 | 187 | 269 |
| ff_27_1v80 | 192 | 271 |
| ff_27_1v98 | 197 | 272 |
| ff_hot_low | 76 | 199 |
| ff_85_1v80 | 81 | 201 |
| ff_85_1v98 | 85 | 202 |
<!-- end headroom -->

The output device's VSG is read at the class-AB loop's current. Before the sizing
solved that loop it took the drawn 50 uA, scaled with the bias, and gave 112 mV at ff,
85 °C and 1.62 V, while the op-amp's operating point there gives 136 mV. With the loop's
68.0 uA the sizing gives 142 mV, and `tests/test_opamp_netlist.py` holds the two
within 10 %.

## Noise

The input-referred noise at 10 kHz and VDD/2 is sqrt(Σ gm_i² S_i) / Gm. It sums
both devices of each input pair, both top folding sources, both bottom folding
devices, and the trim DAC's two 32-LSB groups at code 32, each with its thermal and
flicker noise from the study (S_i is the study's noise density over the device's
width). Three things are left out. The cascodes are degenerated by the folding
devices under them. The tails are common mode. The CCDAs carry no current at VDD/2.
The class-AB control and the output stage lie behind the first stage's gain.

The bottom folding devices dominate, because the kit's `nfet_01v8_lvt` flicker
noise is high. They run at L = 8 um, at gm/ID 8 at their largest current and 11.8 at
mid-supply (DR3). The NMOS pair runs at L = 2 um for the same reason. A lower gm/ID
for them would cut their noise but raise the bottom folding node, which the PMOS pair
needs low at VCM = 0 V (see the Gm spread below).

The budget of 24 nV/√Hz is passed at 85 °C. The n-diffusion beta resistor holds the
bias current nearly flat with temperature (section "Bias"), so Gm falls at 85 °C
where it rose before, and 4 uA more in each folding branch raised the bottom folding
devices' gm. At ff, 85 °C and 1.62 V with resistors high the sizing gives
26.1 nV/√Hz, of which the bottom folding devices bring 17 nV/√Hz, each input pair
about 11.6 and the top folding sources 10.4. The refusals stand in `signoff/pending`.
The specification's row is 30 nV/√Hz, and the noise bench's figures are in
doc/opamp.md.

<!-- begin noise-offset -->
| Corner | Gm (uS) | Noise at 10 kHz (nV/rtHz) | sigma(Vos) (mV) | Trim reach (mV) | LSB (mV) |
|---|---|---|---|---|---|
| tt_m40_1v62 | 381 | 19.5 | 1.11 | 5.72 | 0.184 |
| tt_m40_1v80 | 392 | 19.3 | 1.10 | 5.74 | 0.185 |
| tt_m40_1v98 | 403 | 19.1 | 1.10 | 5.76 | 0.186 |
| tt_27_1v62 | 351 | 22.4 | 1.09 | 6.69 | 0.216 |
| tt | 359 | 22.2 | 1.08 | 6.71 | 0.216 |
| tt_27_1v98 | 368 | 22.1 | 1.08 | 6.73 | 0.217 |
| tt_85_1v62 | 329 | 25.1 | 1.09 | 7.50 | 0.242 |
| tt_85_1v80 | 336 | 24.9 | 1.08 | 7.53 | 0.243 |
| tt_85_1v98 | 343 | 24.7 | 1.08 | 7.55 | 0.243 |
| ss_cold_low | 386 | 19.6 | 1.12 | 5.66 | 0.182 |
| ss_m40_1v80 | 397 | 19.4 | 1.12 | 5.68 | 0.183 |
| ss_m40_1v98 | 409 | 19.2 | 1.11 | 5.71 | 0.184 |
| ss_27_1v62 | 356 | 22.4 | 1.10 | 6.64 | 0.214 |
| ss_27_1v80 | 365 | 22.3 | 1.09 | 6.66 | 0.215 |
| ss_27_1v98 | 374 | 22.1 | 1.09 | 6.69 | 0.216 |
| ss_hot | 334 | 25.0 | 1.10 | 7.44 | 0.240 |
| ss_85_1v80 | 341 | 24.8 | 1.09 | 7.47 | 0.241 |
| ss_85_1v98 | 348 | 24.7 | 1.09 | 7.49 | 0.242 |
| ff_m40_1v62 | 376 | 19.4 | 1.09 | 5.78 | 0.186 |
| ff_m40_1v80 | 386 | 19.2 | 1.09 | 5.80 | 0.187 |
| ff_cold | 397 | 19.1 | 1.09 | 5.83 | 0.188 |
| ff_27_1v62 | 345 | 22.4 | 1.08 | 6.76 | 0.218 |
| ff_27_1v80 | 354 | 22.2 | 1.07 | 6.78 | 0.219 |
| ff_27_1v98 | 362 | 22.1 | 1.07 | 6.80 | 0.219 |
| ff_hot_low | 324 | 25.1 | 1.08 | 7.57 | 0.244 |
| ff_85_1v80 | 331 | 24.9 | 1.07 | 7.59 | 0.245 |
| ff_85_1v98 | 337 | 24.7 | 1.07 | 7.61 | 0.246 |
<!-- end noise-offset -->

## Offset and trim

σ(Vos) at VDD/2 sums, in quadrature, each matched pair's threshold mismatch
referred to the input by its gm over Gm. The pairs counted are the two input pairs,
the top folding sources, the bottom folding devices and the trim DAC's two 32-unit
groups, with A_VT read from the kit's `sw_mm_vth0` parameters (5.456 mV·um for
`nfet_01v8_lvt`, 10.89 mV·um for `pfet_01v8_lvt`). At code 32 the bit-5 group of 32
`dac_unit` devices feeds `fold_na` and the fixed group of 32 feeds `fold_nb`, so the
two groups form a matched pair. Each group is counted as one device of W = 32 w and
L = l at 32 LSB, and its gm over Gm refers its mismatch to the input. With the drawn
unit of 2 um by 4 um, for example, each group's σ(VT) is 10.89 mV·um / 16 um, or 0.68 mV.

The trim DAC's binary array spans 0 to 63 LSB against a fixed 32 LSB, so the shorter
side reaches 31 LSB. The LSB current is set so that this reach is at least
4 σ + 0.5 mV at the corner of largest Gm, with a tenth to spare for the units' own
mismatch. The LSB is sized before the DAC exists, so the σ it is sized on leaves out
the DAC's groups. The reach is then checked at every corner against the σ with them
counted. A unit carries less than the reference line's current over the reference's
unit count, because the line's sink sits under a cascode at `ccda_cascode_vds_v` while
the beta multiplier's diode sits at its VGS, and each unit sits at the top folding
node's VSD, `fold_top_v`, while the reference diode sits at its VSG. `dac_share` reads
both mirrors' currents from the study at the diode's VGS and each output's VDS, about
0.93 of the drawn LSB at tt. The reference therefore takes as few units as keep the
least share over the corner grid at the LSB asked for, 15 today, and the reach and
LSB in the table count the share at each corner. The table above gives σ, the reach and the LSB in millivolts at every corner.
The LSB stays far below 0.6 mV everywhere. Note that its σ column comes from a
`make sizing` run before the DAC's groups were counted, and the next run adds them.

## Compensation and output pole

Cc = Gm / (2π GBW) at tt for 10.2 MHz, 5.6 pF, split into two `cap_mim_m3_1`
capacitors, one on each cascode node. The target stands well above the
specification's 5 MHz because the loop bench's unity-gain crossing lands well below
Gm / (2π Cc), about 0.71 of it at the box's slowest corner, and because resistors
and capacitors high take another third off Gm / (2π Cc) there (section "Operating
box"). The capacitance follows the kit's MIM corner, 0.886 of its typical value with
capacitors low and 1.120 with them high, and the GBW column below is at each
corner's capacitance. The output pole is gm_out / (2π (CL + gate load)), with gm_out
the sum of both output devices' gm at the output current of the class-AB loop and
the gate load their gate capacitance from the study. The pole must sit above
3 × 1.25 × GBW at every corner (DR6). With capacitors low it does not at seven
corners, the least ratio being 3.27 at ss, -40 °C and 1.62 V, and `signoff/pending`
says so. The slew rate is 2 I0 / Cc, with I0 scaled by each corner's bias current.

<!-- begin compensation -->
| Corner | GBW (MHz) | Output current (uA) | Output gm (uS) | Output pole (MHz) | Pole / GBW | Slew (V/us) |
|---|---|---|---|---|---|---|
| tt_m40_1v62 | 10.83 | 43.1 | 1411 | 43.8 | 4.05 | 6.57 |
| tt_m40_1v80 | 11.15 | 49.5 | 1567 | 48.6 | 4.36 | 6.80 |
| tt_m40_1v98 | 11.46 | 56.0 | 1718 | 53.3 | 4.65 | 7.03 |
| tt_27_1v62 | 9.97 | 51.7 | 1401 | 43.4 | 4.35 | 6.95 |
| tt | 10.21 | 57.5 | 1514 | 46.9 | 4.59 | 7.14 |
| tt_27_1v98 | 10.45 | 63.7 | 1631 | 50.5 | 4.83 | 7.33 |
| tt_85_1v62 | 9.35 | 59.6 | 1400 | 43.4 | 4.64 | 7.21 |
| tt_85_1v80 | 9.55 | 65.4 | 1499 | 46.4 | 4.86 | 7.38 |
| tt_85_1v98 | 9.74 | 71.3 | 1595 | 49.4 | 5.07 | 7.55 |
| ss_cold_low | 10.96 | 38.7 | 1304 | 40.5 | 3.69 | 6.64 |
| ss_m40_1v80 | 11.30 | 44.9 | 1460 | 45.3 | 4.01 | 6.88 |
| ss_m40_1v98 | 11.62 | 51.1 | 1608 | 49.9 | 4.29 | 7.12 |
| ss_27_1v62 | 10.12 | 47.4 | 1313 | 40.7 | 4.03 | 7.05 |
| ss_27_1v80 | 10.37 | 53.1 | 1430 | 44.3 | 4.28 | 7.26 |
| ss_27_1v98 | 10.62 | 59.1 | 1545 | 47.9 | 4.51 | 7.45 |
| ss_hot | 9.50 | 54.0 | 1304 | 40.4 | 4.26 | 7.33 |
| ss_85_1v80 | 9.70 | 59.5 | 1400 | 43.4 | 4.47 | 7.51 |
| ss_85_1v98 | 9.90 | 65.2 | 1496 | 46.3 | 4.68 | 7.68 |
| ff_m40_1v62 | 10.68 | 48.0 | 1526 | 47.3 | 4.43 | 6.50 |
| ff_m40_1v80 | 10.98 | 54.4 | 1676 | 52.0 | 4.73 | 6.72 |
| ff_cold | 11.28 | 61.4 | 1832 | 56.8 | 5.03 | 6.93 |
| ff_27_1v62 | 9.81 | 57.3 | 1506 | 46.6 | 4.75 | 6.85 |
| ff_27_1v80 | 10.05 | 63.5 | 1624 | 50.3 | 5.01 | 7.03 |
| ff_27_1v98 | 10.28 | 69.7 | 1739 | 53.8 | 5.24 | 7.22 |
| ff_hot_low | 9.21 | 68.5 | 1546 | 47.8 | 5.19 | 7.11 |
| ff_85_1v80 | 9.40 | 74.9 | 1649 | 51.0 | 5.43 | 7.27 |
| ff_85_1v98 | 9.59 | 80.6 | 1737 | 53.7 | 5.60 | 7.44 |
<!-- end compensation -->

## Bias

A beta multiplier sets every current. One `mn_beta_unit` runs as a diode, four more
sit over an n-diffusion resistor (`res_generic_nd`, 2 um wide), and a PMOS pair
mirrors them at 2.5 uA (`reference_ua`). `make sizing` trims the resistor's length
in three runs of the multiplier with its start-up at tt, with the kit's resistor as
drawn, until it carries `reference_ua`. It then runs the multiplier at all 81
corners, each with its own resistor and capacitor corner, and writes the current,
the two gate voltages and the start-up inverter's current to the `[bias]` table of
`sizing.toml`. Every current of the op-amp follows the multiplier's, so the sizing
evaluates each corner with its currents scaled by that corner's bias current.

The resistor sets how far the currents move over the box. The first sizing used
`res_xhigh_po`, which moves 15 % either way over the kit's resistor corners and, in
this kit's model as ngspice runs it, not at all with temperature, so the multiplier's
current rose with temperature as the MOS devices made it, and spanned 2.03 times over
the box. The n-diffusion resistor moves 10 % either way, and its resistance rises by
about 0.14 % a kelvin, which holds the current nearly flat with temperature. The
multiplier's current now runs from 2.05 uA to 3.04 uA over the box, 1.48 times. Its
width shifts with the process corner's active-area bias, which moves the current by
about 2 % at 2 um (11 % at 0.42 um). With a constant-gm bias, Gm follows the
resistor, so Gm no longer rises with temperature, and the least GBW and the noise
now fall at 85 °C (sections "Noise" and "Operating box").

From the multiplier's two gates, eleven lines feed the rest. Six are mirror lines of
`line_ua` (1.25 uA), each a diode of the same length and density as the devices it
biases, the trim DAC's reference among them. The NMOS tails get a wide-swing
reference, whose lower device sits at `tail_vds_v` like the tails' own. Five are
cascode lines of `cascode_bias_ua` (1.25 uA), each the diode of its cascode's density
standing on a `res_xhigh_po` resistor of VDS over the line current, which sets the
VDS under the cascodes it feeds. Each cascode line's gate has a MOS capacitor of
10 um by 10 um to its rail, because at half the first sizing's 2.5 uA the lines'
higher impedance took 2° of phase margin at 85 °C with the passives low, and the
capacitors gave it back with 1.5° to spare (doc/opamp.md). The NMOS sinks that feed
the PMOS lines sit under cascodes of their own, because they see about a volt
against the beta diode's half volt. Note that the cascode lines' resistors stay
`res_xhigh_po`, so a line's voltage, its current times that resistor, follows the
ratio of the two resistor kinds over temperature and the resistor corners.

A start-up device pulls the PMOS gate down while the NMOS gate is low. Its gate is
driven by an inverter of four long PMOS devices in series over a wide NMOS whose
gate is the multiplier's NMOS gate, so it lets go as soon as the bias runs.

## Current budget

<!-- begin current -->
| Part | Current at tt (uA) |
|---|---|
| folding sources (two) | 62.9 |
| PMOS pair tail | 20.0 |
| replica tails and CCDA branches | 18.5 |
| output stage | 57.5 |
| class-AB stacks (two) | 5.6 |
| cascode bias (five lines) | 6.2 |
| beta multiplier (two branches) | 5.0 |
| start-up inverter | 0.7 |
| mirror bias lines (six, the trim DAC's among them) | 7.5 |
| trim DAC units | 7.9 |
| Total | 191.9 |
<!-- end current -->

The total stays under the 200 uA budget at tt. The output stage's line is the
class-AB loop's current, the start-up inverter's line comes from the bias runs, and
the trim DAC's line counts all 95 units, because the 63 units of the binary array
run at every code, into `fold_na` or into `vss`, beside the fixed 32. The supply
current at every corner of the box is the same sum at that corner's bias and loop
current, and its budget of 240 uA is held at all 81 corners (section "Operating
box"). `make supply` measures the same lines in the op-amp's operating points
(doc/opamp.md). The folding branches carry (1 + K1) I0 / 2 plus 14 uA
(`fold_extra_ua`), so that the NMOS pair at its largest tail still leaves 14 uA in
each branch. That current sets the gm of the cascodes and
of the class-AB control, whose poles lie near the loop's crossing, and at 5 uA the
crossing fell too far with the NMOS pair alone (doc/opamp.md, section "What the loop
bench changed").

Note that the branch current, and with it the class-AB control's current, moves
with the input common mode. It ranges from 14 uA with the NMOS pair carrying
(1 + K1) I0 to the full folding current with the NMOS pair off. The translinear
loop turns that into an output quiescent current that changes with common mode.
This sizing does not compute that change. Operating points of the loop bench's
circuit measure it (doc/opamp.md, section "Output quiescent current over the input
range").

## Area

The sizing prints the area that its devices predict, against the specification's
0.03 mm² stretch row. Each MOS device is drawn as the library's unit MOS primitive of
its size, with its fingers, shorted dummies and closed guard ring, and its bounding
box is counted as often as the device is repeated. The library draws an even finger
count, so a device with an odd count is drawn with one finger more. That is the
overhead the primitives measure today, and it is large, because every device gets a
ring of its own. It is an upper bound for a layout whose matched groups share rings.
The Miller capacitors' plates and the resistors' bodies are counted as drawn, because
no capacitor or resistor primitive exists yet to measure theirs.

<!-- begin area -->
| Part | Drawn (um2) | With the primitives' overhead (um2) |
|---|---|---|
| MOS gates | 32861 | 126751 |
| Miller capacitors | 2777 | 2777 |
| Resistors | 1025 | 1025 |
| Total | 36663 | 130554 |
<!-- end area -->

## Predicted figures

These are the `[predicted.CORNER]` tables of `sizing.toml`, with each corner's
currents scaled by its bias current. The Gm spreads and tail maxima come from the
input-stage runs at the design currents, and the rest comes from the study.

<!-- begin predicted -->
| Figure | tt | ss_hot | ff_cold | ss_cold_rc_high | ff_hot_rc_low | ss_hot_rc_low | ff_hot_low_rc_high | ss_cold_low | ff_hot_low | ss_hot_rc_high | ff_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iq_ua | 191.9 | 191.5 | 192.6 | 147.2 | 246 | 215.5 | 183.1 | 163.5 | 202.1 | 172.7 | 215.1 | 174.5 |
| gm_us | 359.3 | 334.1 | 397 | 350.9 | 372.9 | 370.3 | 295.8 | 385.7 | 324.1 | 304.6 | 439.2 | 362.3 |
| gbw_mhz | 10.21 | 9.496 | 11.28 | 8.898 | 11.97 | 11.89 | 7.501 | 10.96 | 9.21 | 7.724 | 14.1 | 9.188 |
| output_quiescent_ua | 57.51 | 54.02 | 61.43 | 35.11 | 88.13 | 60.14 | 62.96 | 38.73 | 68.46 | 49.29 | 67.67 | 56.33 |
| output_pole_mhz | 46.92 | 40.41 | 56.78 | 37.51 | 57.21 | 43.69 | 45 | 40.5 | 47.83 | 37.74 | 60.9 | 53.29 |
| noise_10k_nv | 22.24 | 25.04 | 19.05 | 20.34 | 23.68 | 23.97 | 26.14 | 19.61 | 25.12 | 26.03 | 18.35 | 19.74 |
| offset_sigma_mv | 1.083 | 1.098 | 1.086 | 1.132 | 1.058 | 1.087 | 1.087 | 1.123 | 1.076 | 1.108 | 1.075 | 1.095 |
| trim_reach_mv | 6.708 | 7.44 | 5.827 | 5.584 | 7.742 | 7.583 | 7.481 | 5.655 | 7.573 | 7.333 | 5.946 | 5.754 |
| gm_spread_pct | 7.311 | 8.39 | 8.289 | 12.81 | 23.23 | 8.39 | 23.27 | 12.81 | 23.27 | 8.39 | 8.289 | 8.289 |
| gm_spread_k1_pct | 54.72 | 55.5 | 53.54 | 52.49 | 69.08 | 55.5 | 69.18 | 52.49 | 69.18 | 55.5 | 53.54 | 53.54 |
| tail_max_ratio | 3.938 | 3.907 | 3.946 | 3.852 | 3.763 | 3.907 | 3.735 | 3.852 | 3.735 | 3.907 | 3.946 | 3.946 |
| classab_stack_v | 1.249 | 1.249 | 1.266 | 1.348 | 1.172 | 1.271 | 1.126 | 1.361 | 1.145 | 1.23 | 1.282 | 1.252 |
| output_headroom_mv | 280.4 | 221.5 | 339.9 | 396.5 | 83.8 | 209.5 | 76.81 | 390.9 | 75.68 | 232.6 | 339.2 | 340.4 |
| cc_pf | 5.6 | 5.6 | 5.6 | 6.276 | 4.959 | 4.959 | 6.276 | 5.6 | 5.6 | 6.276 | 4.959 | 6.276 |
| least_gbw_mhz | 7.046 | 6.552 | 7.785 | 6.14 | 8.259 | 8.201 | 5.176 | 7.563 | 6.355 | 5.33 | 9.726 | 6.34 |
<!-- end predicted -->

## Operating box

The specification's rows hold over the whole operating box, which the sizing covers
with its 81 corners. Three budgets of the plan belong to the box. The supply current
must stay under 240 uA at every corner and 200 uA at tt. The loop's least GBW must
stay above 5.5 MHz at every corner, 10 % above the row. And the least GBW over the
largest supply current across the box must reach 0.0229 MHz/uA (R5-1), because the
two figures fall at opposite ends of the box. The sizing predicts the least GBW as
Gm / (2π Cc) at VDD/2, with Cc at the corner's capacitor setting, times the
crossing's measured share of it (`crossing_share` in the targets), which the loop and
gm benches measure at the slowest corner (doc/opamp.md, section "Supply current over
the box"). The table gives the 36 extreme corners of the box, both supplies and both
temperature ends at every process and passive setting.

With the constant-gm bias, Gm follows the bias resistor and Cc the MIM corner, so
Gm / (2π Cc) falls by about a third from resistors and capacitors typical to both
high. The least GBW therefore falls at 85 °C with both high, where Gm is least, and
the largest current at 85 °C and 1.98 V with both low. In this sizing the least GBW
misses 5.5 MHz at eight corners, all at 85 °C with both high, the supply current
misses 240 uA at ff, 1.98 V, 85 °C with both low (244.9 uA, against 239.4 uA on the
dc bench), and the GBW per current misses 0.0229 MHz/uA. The refusals stand in
`signoff/pending` with the three recorded attempts of doc/opamp.md, section "The
operating box".

<!-- begin box -->
| Corner | Process | VDD (V) | Temp (C) | R and C | Bias (uA) | iq (uA) | Output (uA) | Cc (pF) | Gm / (2 pi Cc) (MHz) | Least GBW (MHz) | Pole / GBW | Noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_1v62 | tt | 1.62 | -40 | typical | 2.30 | 166.7 | 43.1 | 5.60 | 10.83 | 7.47 | 4.05 | 19.5 |
| tt_m40_1v98 | tt | 1.98 | -40 | typical | 2.46 | 188.6 | 56.0 | 5.60 | 11.46 | 7.91 | 4.65 | 19.1 |
| tt_85_1v62 | tt | 1.62 | 85 | typical | 2.52 | 195.1 | 59.6 | 5.60 | 9.35 | 6.45 | 4.64 | 25.1 |
| tt_85_1v98 | tt | 1.98 | 85 | typical | 2.64 | 213.5 | 71.3 | 5.60 | 9.74 | 6.72 | 5.07 | 24.7 |
| ss_cold_low | ss | 1.62 | -40 | typical | 2.33 | 163.5 | 38.7 | 5.60 | 10.96 | 7.56 | 3.69 | 19.6 |
| ss_m40_1v98 | ss | 1.98 | -40 | typical | 2.49 | 185.1 | 51.1 | 5.60 | 11.62 | 8.02 | 4.29 | 19.2 |
| ss_hot | ss | 1.62 | 85 | typical | 2.57 | 191.5 | 54.0 | 5.60 | 9.50 | 6.55 | 4.26 | 25.0 |
| ss_85_1v98 | ss | 1.98 | 85 | typical | 2.69 | 209.6 | 65.2 | 5.60 | 9.90 | 6.83 | 4.68 | 24.7 |
| ff_m40_1v62 | ff | 1.62 | -40 | typical | 2.28 | 170.4 | 48.0 | 5.60 | 10.68 | 7.37 | 4.43 | 19.4 |
| ff_cold | ff | 1.98 | -40 | typical | 2.43 | 192.6 | 61.4 | 5.60 | 11.28 | 7.79 | 5.03 | 19.1 |
| ff_hot_low | ff | 1.62 | 85 | typical | 2.49 | 202.1 | 68.5 | 5.60 | 9.21 | 6.35 | 5.19 | 25.1 |
| ff_85_1v98 | ff | 1.98 | 85 | typical | 2.60 | 220.8 | 80.6 | 5.60 | 9.59 | 6.62 | 5.60 | 24.7 |
| tt_m40_1v62_rc_low | tt | 1.62 | -40 | low | 2.60 | 187.2 | 47.8 | 4.96 | 13.56 | 9.35 | 3.50 | 18.8 |
| tt_m40_1v98_rc_low | tt | 1.98 | -40 | low | 2.77 | 211.2 | 62.0 | 4.96 | 14.33 | 9.89 | 4.01 | 18.4 |
| tt_85_1v62_rc_low | tt | 1.62 | 85 | low | 2.85 | 218.5 | 65.7 | 4.96 | 11.69 | 8.07 | 3.98 | 24.0 |
| tt_85_1v98_rc_low | tt | 1.98 | 85 | low | 2.98 | 238.6 | 78.3 | 4.96 | 12.17 | 8.40 | 4.33 | 23.6 |
| ss_cold_low_rc_low | ss | 1.62 | -40 | low | 2.63 | 184.0 | 43.2 | 4.96 | 13.74 | 9.48 | 3.20 | 18.9 |
| ss_m40_1v98_rc_low | ss | 1.98 | -40 | low | 2.81 | 207.8 | 56.8 | 4.96 | 14.55 | 10.04 | 3.71 | 18.5 |
| ss_hot_rc_low | ss | 1.62 | 85 | low | 2.90 | 215.5 | 60.1 | 4.96 | 11.89 | 8.20 | 3.68 | 24.0 |
| ss_85_1v98_rc_low | ss | 1.98 | 85 | low | 3.04 | 235.0 | 72.0 | 4.96 | 12.38 | 8.55 | 4.02 | 23.6 |
| ff_m40_1v62_rc_low | ff | 1.62 | -40 | low | 2.56 | 190.8 | 53.0 | 4.96 | 13.35 | 9.21 | 3.82 | 18.7 |
| ff_cold_rc_low | ff | 1.98 | -40 | low | 2.73 | 215.1 | 67.7 | 4.96 | 14.10 | 9.73 | 4.32 | 18.4 |
| ff_hot_low_rc_low | ff | 1.62 | 85 | low | 2.80 | 225.8 | 75.3 | 4.96 | 11.50 | 7.94 | 4.45 | 24.0 |
| ff_hot_rc_low | ff | 1.98 | 85 | low | 2.93 | 246.0 | 88.1 | 4.96 | 11.97 | 8.26 | 4.78 | 23.7 |
| tt_m40_1v62_rc_high | tt | 1.62 | -40 | high | 2.07 | 150.3 | 39.2 | 6.28 | 8.80 | 6.07 | 4.63 | 20.2 |
| tt_m40_1v98_rc_high | tt | 1.98 | -40 | high | 2.21 | 170.6 | 51.3 | 6.28 | 9.33 | 6.44 | 5.35 | 19.8 |
| tt_85_1v62_rc_high | tt | 1.62 | 85 | high | 2.27 | 176.3 | 54.7 | 6.28 | 7.61 | 5.25 | 5.35 | 26.1 |
| tt_85_1v98_rc_high | tt | 1.98 | 85 | high | 2.37 | 193.5 | 65.7 | 6.28 | 7.94 | 5.48 | 5.86 | 25.7 |
| ss_cold_rc_high | ss | 1.62 | -40 | high | 2.09 | 147.2 | 35.1 | 6.28 | 8.90 | 6.14 | 4.22 | 20.3 |
| ss_m40_1v98_rc_high | ss | 1.98 | -40 | high | 2.24 | 167.1 | 46.6 | 6.28 | 9.45 | 6.52 | 4.93 | 19.9 |
| ss_hot_rc_high | ss | 1.62 | 85 | high | 2.30 | 172.7 | 49.3 | 6.28 | 7.72 | 5.33 | 4.89 | 26.0 |
| ss_85_1v98_rc_high | ss | 1.98 | 85 | high | 2.41 | 189.4 | 59.7 | 6.28 | 8.06 | 5.56 | 5.39 | 25.6 |
| ff_m40_1v62_rc_high | ff | 1.62 | -40 | high | 2.05 | 154.0 | 43.8 | 6.28 | 8.68 | 5.99 | 5.09 | 20.2 |
| ff_cold_rc_high | ff | 1.98 | -40 | high | 2.18 | 174.5 | 56.3 | 6.28 | 9.19 | 6.34 | 5.80 | 19.7 |
| ff_hot_low_rc_high | ff | 1.62 | 85 | high | 2.24 | 183.1 | 63.0 | 6.28 | 7.50 | 5.18 | 6.00 | 26.1 |
| ff_85_1v98_rc_high | ff | 1.98 | 85 | high | 2.34 | 199.9 | 73.7 | 6.28 | 7.82 | 5.39 | 6.46 | 25.7 |

Least GBW over largest iq across all 81 corners: 0.0210 MHz/uA, with the least GBW (5.18 MHz) at `ff_hot_low_rc_high` and the largest iq (246.0 uA) at `ff_hot_rc_low`, against 0.0229 MHz/uA. The least GBW is Gm / (2 pi Cc) at VDD/2 times the crossing's measured share, 0.69. The bias current runs from 2.05 to 3.04 uA over the box, and from 2.09 to 2.93 uA over the CI corners, which gives the `bias_op` window of 1.670 to 3.519 uA.
<!-- end box -->

## The factor of two

`make input-stage` runs the plain complementary stage (pairs and tails only) and the
flattened stage (with replicas and CCDAs at the chosen K) at the three CI corners.
The plain stage's Gm falls to about 0.4 of its mid-supply value near VCM = 0 V,
where the PMOS pair runs alone, and to about 0.65 near VDD, where the NMOS pair runs
alone. Its largest over least Gm is 2.48 to 2.59. The flattened stage stays within
10.4 to 11.7 % of its mid-supply Gm. Its widest departure is the rise below about
0.4 V, where CCDA2's 2:32 count of that time (K2 = 3.4) gave the PMOS pair more tail than the
study's K2 of 2.39 to 2.52 asks for at these corners (see the Gm spread section
below for why). The dips at about 0.5 V and 1.3 V are the turn-off regions of the
pairs, where a replica has not yet lost the 15 % dead band.

![Gm against input common mode](sizing/gm_vcm.png)

Run by `make input-stage` on the first sizing, with CCDA2 at 2:32. It was not run
again on the box's redesign.

| Corner | Variant | Gm at VDD/2 (uS) | Spread (%) | Largest over least |
|---|---|---|---|---|
| tt | plain | 356.0 | 60.6 | 2.54 |
| tt | flat | 356.0 | 10.4 | |
| tt | ratio 1 | 356.0 | 54.7 | |
| ss_hot | plain | 323.6 | 61.4 | 2.59 |
| ss_hot | flat | 323.7 | 11.7 | |
| ss_hot | ratio 1 | 323.7 | 55.5 | |
| ff_cold | plain | 403.7 | 59.6 | 2.48 |
| ff_cold | flat | 403.7 | 11.0 | |
| ff_cold | ratio 1 | 403.7 | 53.5 | |

The study bench holds the pair drains at ideal folding-node voltages, each corner's
by the bias rule of the folding nodes (see Devices) with that corner's VDSATs,
written as `fold_top_v` and `fold_bottom_v` in the predicted tables. Its Gm
at VDD/2 is a little below the study's sum of the two pairs' gm (356 uS against
359 uS at tt).

## Supply ramp

The same bench, with transistor replicas and CCDAs, ramps VDD from 0 V in 10 us and
in 10 ms with the inputs at mid-supply and every node starting at 0 V (R2-1, R3-3).
Both tails rise with the supply and end at their operating-point values in every
run. No tail passes its ceiling during either ramp.

![Tails on a supply ramp](sizing/ramp.png)

Run by `make input-stage`. Tails in uA.

| Corner | Ramp | Tail | At 0.8 V | At 1.0 V | At 1.2 V | At 1.4 V | End | Operating point | End over operating point |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 us | NMOS | 3.86 | 14.01 | 19.03 | 19.93 | 19.98 | 19.98 | 100.0 % |
| tt | 10 us | PMOS | 6.17 | 19.36 | 19.25 | 19.77 | 19.98 | 19.98 | 100.0 % |
| tt | 10 ms | NMOS | 3.87 | 13.89 | 18.96 | 19.87 | 19.98 | 19.98 | 100.0 % |
| tt | 10 ms | PMOS | 6.10 | 17.94 | 19.07 | 19.69 | 19.98 | 19.98 | 100.0 % |
| ss_hot | 10 us | NMOS | 5.77 | 14.15 | 18.79 | 19.96 | 19.95 | 19.95 | 100.0 % |
| ss_hot | 10 us | PMOS | 8.33 | 20.67 | 19.44 | 19.84 | 19.94 | 19.94 | 100.0 % |
| ss_hot | 10 ms | NMOS | 5.65 | 14.10 | 18.79 | 19.82 | 19.95 | 19.95 | 100.0 % |
| ss_hot | 10 ms | PMOS | 8.16 | 19.29 | 19.26 | 19.77 | 19.94 | 19.94 | 100.0 % |
| ff_cold | 10 us | NMOS | 1.54 | 12.36 | 19.00 | 19.93 | 19.99 | 19.99 | 100.0 % |
| ff_cold | 10 us | PMOS | 2.61 | 14.05 | 18.56 | 19.59 | 19.98 | 19.98 | 100.0 % |
| ff_cold | 10 ms | NMOS | 1.58 | 12.28 | 18.88 | 19.88 | 19.99 | 19.99 | 100.0 % |
| ff_cold | 10 ms | PMOS | 2.60 | 12.82 | 18.34 | 19.49 | 19.98 | 19.98 | 100.0 % |

`make input-stage` also prints each tail's largest current over the whole run, ramp
and hold, and fails when a tail passes its ceiling of (1 + K) I0, 34.88 uA for the
NMOS tail and 88.00 uA for the PMOS tail. These peaks are read on the saved time
points, a thousandth of the ramp apart.

| Corner | Ramp | NMOS peak (uA) | PMOS peak (uA) |
|---|---|---|---|
| tt | 10 us | 20.06 at the end of the ramp | 20.84 at 5.87 us, VDD 1.06 V |
| tt | 10 ms | 19.98 at the end | 19.98 at the end |
| ss_hot | 10 us | 20.14 at the end of the ramp | 21.52 at 6.43 us, VDD 1.04 V |
| ss_hot | 10 ms | 19.95 at the end | 19.94 at the end |
| ff_cold | 10 us | 20.02 at the end | 20.03 at the end of the ramp |
| ff_cold | 10 ms | 19.99 at the end | 19.98 at the end |

On the fast ramp at ss_hot the PMOS tail peaks at 21.52 uA, 8 % above I0, with VDD
at 1.04 V. There the NMOS replica has not yet turned on, so CCDA2 helps the PMOS
pair, as it should while the NMOS pair is off. It stays at a quarter of its ceiling.

In the same run the NMOS tail alternates between neighbouring time points by up to
0.44 uA while VDD rises, and stops when the ramp ends. This is the thick trace in
the plot. It is the trapezoidal integrator ringing, not the circuit. A copy of the
deck run once with `.options method=gear` gave a smooth NMOS tail with a peak of
19.96 uA, and the same PMOS peak of 21.52 uA. The bench keeps ngspice's default
method.

The ideal references of this bench collapse with the supply, like a real bias would.
The real bias, with its start-up, is step 2's. Its `startup_currents` row repeats
this check on the op-amp.

## Gm spread with the CCDA ratio at 1

The plan's fault "CCDA mirror ratio set to 1" cuts each CCDA's N output units to M.
With the replica fraction and the dead band, the CCDA then adds only 0.85 × 0.25 I0
instead of K I0, so the pair left alone carries 1.21 I0 rather than 2 I0 as in DR2's
case. The spread below is the input stage's Gm spread from the sizing's runs, which
is the spread of Gm / (2π Cc) with Cc fixed. The loop bench's GBW spread also moves
with the poles near the crossing, so it is not the same figure. The sizing holds
the nominal spread to the specification's 25 % at every corner.

At ff and 85 °C the lvt PMOS pair's VSG at VCM = 0 V is so small that its drains,
at the bottom folding node, leave it little VDS, and its gm falls. At the cold
corners the same CCDA2 count lifts Gm above its mid-supply value instead. The
sizing's search balances the two on this spread and picked 2:34 on the first sizing,
but on the loop bench that count took the GBW spread to 25.4 % at ss, -40 °C and
1.62 V. The targets give CCDA2 as 2:30 now, chosen on the loop bench at the lock's
passive corners (section "Constant gm").

<!-- begin spread -->
| Corner | Gm spread (%) | Gm spread with the CCDA ratio at 1 (%) |
|---|---|---|
| tt_m40_1v62 | 10.1 | 53.2 |
| tt_m40_1v80 | 10.1 | 53.1 |
| tt_m40_1v98 | 10.0 | 53.0 |
| tt_27_1v62 | 8.4 | 54.8 |
| tt | 7.3 | 54.7 |
| tt_27_1v98 | 7.2 | 54.6 |
| tt_85_1v62 | 8.5 | 60.8 |
| tt_85_1v80 | 9.1 | 60.8 |
| tt_85_1v98 | 9.0 | 60.7 |
| ss_cold_low | 12.8 | 52.5 |
| ss_m40_1v80 | 12.2 | 52.6 |
| ss_m40_1v98 | 12.2 | 52.5 |
| ss_27_1v62 | 9.0 | 53.4 |
| ss_27_1v80 | 8.9 | 53.4 |
| ss_27_1v98 | 9.0 | 53.3 |
| ss_hot | 8.4 | 55.5 |
| ss_85_1v80 | 8.3 | 55.5 |
| ss_85_1v98 | 8.3 | 55.4 |
| ff_m40_1v62 | 8.2 | 53.8 |
| ff_m40_1v80 | 8.4 | 53.7 |
| ff_cold | 8.3 | 53.5 |
| ff_27_1v62 | 7.8 | 57.8 |
| ff_27_1v80 | 8.6 | 57.7 |
| ff_27_1v98 | 8.4 | 57.6 |
| ff_hot_low | 23.3 | 69.2 |
| ff_85_1v80 | 23.3 | 69.1 |
| ff_85_1v98 | 23.2 | 69.1 |
<!-- end spread -->

At the CI corners:

<!-- begin gbw-flat -->
| CI corner | Nominal spread (%) | Spread with the CCDA ratio at 1 (%) |
|---|---|---|
| tt | 7.3 | 54.7 |
| ss_hot | 8.4 | 55.5 |
| ff_cold | 8.3 | 53.5 |
| ss_cold_rc_high | 12.8 | 52.5 |
| ff_hot_rc_low | 23.2 | 69.1 |
| ss_hot_rc_low | 8.4 | 55.5 |
| ff_hot_low_rc_high | 23.3 | 69.2 |

Largest nominal spread 23.3 %, least spread with the ratio at 1 52.5 %, margin 5 points on each side. The band for `gbw_flat` runs from 28.3 % to 47.5 %.
<!-- end gbw-flat -->

The fault's predicted spread is about twice the specification's 25 % row, so
`gbw_spread` is predicted to catch it at every CI corner. The project's own row `gbw_flat` can sit
inside the band above, tighter than 25 %. Step 3a set its limit to 23 % from the loop
bench's nominal spread, which includes the higher poles (doc/opamp.md, section
"Sign-off configurations").
