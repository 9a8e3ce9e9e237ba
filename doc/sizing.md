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
| `make sizing` | `tilemint.sizing`, the design equations over the study, then the input-stage sweeps at 29 corners | `design/opamp/sizing.toml` and the tables on this page between the `begin` and `end` markers |
| `make input-stage` | `tilemint.input_stage`, the study benches of the input stage at the three CI corners | `doc/sizing/gm_vcm.png`, `doc/sizing/ramp.png` and the tables it prints |

Our design choices live in `design/opamp/targets.toml`. Each device group there
gives a model, a length and an inversion level as gm/ID at tt and 27 °C. The
sizing code finds the width from the study and evaluates the fixed sizes at
every corner. The budgets are the plan's, and each one refuses a sizing with a
message that names it. A refused budget is written under `[refused]` in
`sizing.toml`, and the tests require a row for it in `signoff/pending`.

The corner grid is tt, ss and ff at -40, 27 and 85 °C, each at 1.62, 1.8 and 1.98 V.
The named corners are the three CI corners (`tt`, `ss_hot` at ss, 85 °C, 1.62 V and
`ff_cold` at ff, -40 °C, 1.98 V) and the two crossings (`ss_cold_low` at ss, -40 °C,
1.62 V and `ff_hot_low` at ff, 85 °C, 1.62 V). Every table below comes from the last
`make sizing` unless it says otherwise.

## Device study

The study measures `nfet_01v8_lvt` and `pfet_01v8_lvt` at L of 0.5, 1, 2, 4 and 8 um,
at |VDS| of 0.3, 0.81 and 0.99 V, and, for the NMOS device, at source-to-body
voltages from 0 to 1.5 V. The NMOS pair sits in the substrate, so at the top of the
input range its source rides about 1.3 V above its body. Current density runs from
1 nA/um to 100 uA/um at eight points a decade. Noise is the drain-current noise
divided by gm squared, at 10 kHz and at 10 MHz (the thermal floor). The sizing reads
devices near a rail at |VDS| = 0.3 V and the rest at VDD/2. No standard-VT device is
kept, so none is studied.

## Devices

<!-- begin devices -->
| Device | Model | W (um) | L (um) | Fingers | Count | ID (uA) | gm/ID at tt (1/V) | VGS at tt (V) | VDSAT at tt (V) |
|---|---|---|---|---|---|---|---|---|---|
| `mn_in` | nfet_01v8_lvt | 73.8 | 2 | 40 | 2 | 10 | 22.0 | 0.534 | 0.064 |
| `mp_in` | pfet_01v8_lvt | 77 | 1 | 40 | 2 | 10 | 15.0 | 0.444 | 0.081 |
| `mn_tail` | nfet_01v8_lvt | 343.14 | 8 | 172 | 1 | 20 | 20.0 | 0.468 | 0.072 |
| `mp_tail` | pfet_01v8_lvt | 848 | 8 | 424 | 1 | 20 | 14.0 | 0.513 | 0.096 |
| `mn_rep` | nfet_01v8_lvt | 18.45 | 2 | 10 | 2 | 2.5 | 21.5 | 0.456 | 0.057 |
| `mp_rep` | pfet_01v8_lvt | 19.25 | 1 | 10 | 2 | 2.5 | 15.0 | 0.444 | 0.081 |
| `mn_rep_tail` | nfet_01v8_lvt | 85.785 | 8 | 43 | 1 | 5 | 20.0 | 0.468 | 0.072 |
| `mp_rep_tail` | pfet_01v8_lvt | 212 | 8 | 106 | 1 | 5 | 14.0 | 0.513 | 0.096 |
| `ccda1_sense` | nfet_01v8_lvt | 94.32 | 2 | 48 | 1 | 5 | 24.0 | 0.421 | 0.048 |
| `ccda1_copy` | nfet_01v8_lvt | 94.32 | 2 | 48 | 1 | 5 | 24.0 | 0.421 | 0.048 |
| `ccda1_ref` | pfet_01v8_lvt | 98.5 | 8 | 50 | 1 | 4.25 | 12.0 | 0.559 | 0.122 |
| `ccda1_unit` | nfet_01v8_lvt | 0.73 | 2 | 1 | 37 | 0.5312 | 15.0 | 0.553 | 0.104 |
| `ccda1_cascode` | nfet_01v8_lvt | 9.95 | 0.5 | 5 | 1 | 15.41 | 18.0 | 0.575 | 0.088 |
| `ccda1_ref_cascode` | pfet_01v8_lvt | 12.985 | 0.5 | 7 | 1 | 4.25 | 14.0 | 0.414 | 0.101 |
| `ccda2_sense` | pfet_01v8_lvt | 654.36 | 2 | 328 | 1 | 5 | 19.0 | 0.341 | 0.048 |
| `ccda2_copy` | pfet_01v8_lvt | 654.36 | 2 | 328 | 1 | 5 | 19.0 | 0.341 | 0.048 |
| `ccda2_ref` | nfet_01v8_lvt | 12.705 | 8 | 7 | 1 | 4.25 | 12.0 | 0.579 | 0.140 |
| `ccda2_unit` | pfet_01v8_lvt | 33.235 | 2 | 17 | 21 | 2.125 | 15.0 | 0.464 | 0.088 |
| `ccda2_cascode` | pfet_01v8_lvt | 123.38 | 0.5 | 62 | 1 | 40.38 | 14.0 | 0.414 | 0.101 |
| `ccda2_ref_cascode` | nfet_01v8_lvt | 2.75 | 0.5 | 2 | 1 | 4.25 | 18.0 | 0.575 | 0.088 |
| `mp_fold` | pfet_01v8_lvt | 116.525 | 4 | 59 | 2 | 22.7 | 9.0 | 0.626 | 0.175 |
| `mp_fold_cascode` | pfet_01v8_lvt | 92.59 | 0.5 | 47 | 2 | 12.7 | 16.0 | 0.356 | 0.075 |
| `mn_fold` | nfet_01v8_lvt | 16.515 | 8 | 9 | 2 | 22.7 | 6.0 | 0.746 | 0.267 |
| `mn_fold_cascode` | nfet_01v8_lvt | 8.2 | 0.5 | 5 | 2 | 12.7 | 18.0 | 0.575 | 0.088 |
| `mp_out` | pfet_01v8_lvt | 19.35 | 0.5 | 10 | 1 | 50 | 8.0 | 0.579 | 0.215 |
| `mn_out` | nfet_01v8_lvt | 15.64 | 0.5 | 8 | 1 | 50 | 15.0 | 0.612 | 0.109 |
| `mp_ab` | pfet_01v8_lvt | 152.46 | 0.5 | 77 | 2 | 6.352 | 18.0 | 0.286 | 0.055 |
| `mn_ab` | nfet_01v8_lvt | 34.38 | 0.5 | 18 | 2 | 6.352 | 23.1 | 0.473 | 0.051 |
| `mp_stack_out` | pfet_01v8_lvt | 0.968 | 0.5 | 1 | 1 | 2.5 | 8.0 | 0.579 | 0.215 |
| `mp_stack_ab` | pfet_01v8_lvt | 60.009 | 0.5 | 30 | 1 | 2.5 | 18.0 | 0.286 | 0.055 |
| `mn_stack_out` | nfet_01v8_lvt | 0.782 | 0.5 | 1 | 1 | 2.5 | 15.0 | 0.612 | 0.109 |
| `mn_stack_ab` | nfet_01v8_lvt | 13.532 | 0.5 | 7 | 1 | 2.5 | 23.1 | 0.473 | 0.051 |
| `mn_stack_source` | nfet_01v8_lvt | 7.48 | 8 | 4 | 1 | 2.5 | 12.0 | 0.579 | 0.140 |
| `mp_stack_source` | pfet_01v8_lvt | 57.855 | 8 | 29 | 1 | 2.5 | 12.0 | 0.560 | 0.122 |
| `dac_unit` | pfet_01v8_lvt | 0.5 | 8 | 1 | 95 | 0.0646 | 8.3 | 0.669 | 0.193 |
| `mn_beta_unit` | nfet_01v8_lvt | 52.515 | 8 | 27 | 5 | 5 | 18.0 | 0.494 | 0.085 |
<!-- end devices -->

The pairs, replicas and tails are drawn in units that the layout step can split into
common-centroid quads. The replicas are a quarter of their pairs at the same
density, so they turn off at the same common mode. The beta multiplier, the bias
lines and the start-up are step 2's, and `mn_beta_unit` with `[resistor.beta]` only
fixes the reference's scale.

## Constant gm

With both pairs on, Gm = gmn(I0) + gmp(I0). Once a pair turns off, its replica
turns off too, and a CCDA adds K I0 to the other pair's tail. Constant Gm needs
gm((1 + K) I0) = gmn(I0) + gmp(I0). In weak inversion that gives K = 1, and in
square law K = 3 (both are unit tests of `constant_gm_k`). The table gives K solved
from the study at every corner, for the NMOS pair at VCM = VDD (K1) and the PMOS
pair at VCM = 0 V (K2). K1 is below one because the NMOS pair carries the larger
share of Gm (about 200 uS against 150 uS at tt), so it needs less help on its own.

<!-- begin constant-gm -->
| Corner | Process | Temp (C) | VDD (V) | K for the NMOS pair | K for the PMOS pair |
|---|---|---|---|---|---|
| tt_m40_1v62 | tt | -40 | 1.62 | 0.765 | 2.014 |
| tt_m40_1v80 | tt | -40 | 1.8 | 0.756 | 2.018 |
| tt_m40_1v98 | tt | -40 | 1.98 | 0.748 | 2.022 |
| tt_27_1v62 | tt | 27 | 1.62 | 0.785 | 2.104 |
| tt | tt | 27 | 1.8 | 0.776 | 2.110 |
| tt_27_1v98 | tt | 27 | 1.98 | 0.767 | 2.115 |
| tt_85_1v62 | tt | 85 | 1.62 | 0.796 | 2.065 |
| tt_85_1v80 | tt | 85 | 1.8 | 0.788 | 2.070 |
| tt_85_1v98 | tt | 85 | 1.98 | 0.780 | 2.075 |
| ss_cold_low | ss | -40 | 1.62 | 0.782 | 1.944 |
| ss_m40_1v80 | ss | -40 | 1.8 | 0.772 | 1.948 |
| ss_m40_1v98 | ss | -40 | 1.98 | 0.764 | 1.952 |
| ss_27_1v62 | ss | 27 | 1.62 | 0.803 | 2.038 |
| ss_27_1v80 | ss | 27 | 1.8 | 0.794 | 2.044 |
| ss_27_1v98 | ss | 27 | 1.98 | 0.785 | 2.049 |
| ss_hot | ss | 85 | 1.62 | 0.814 | 2.005 |
| ss_85_1v80 | ss | 85 | 1.8 | 0.805 | 2.010 |
| ss_85_1v98 | ss | 85 | 1.98 | 0.797 | 2.016 |
| ff_m40_1v62 | ff | -40 | 1.62 | 0.746 | 2.100 |
| ff_m40_1v80 | ff | -40 | 1.8 | 0.738 | 2.104 |
| ff_cold | ff | -40 | 1.98 | 0.731 | 2.108 |
| ff_27_1v62 | ff | 27 | 1.62 | 0.766 | 2.183 |
| ff_27_1v80 | ff | 27 | 1.8 | 0.757 | 2.189 |
| ff_27_1v98 | ff | 27 | 1.98 | 0.749 | 2.194 |
| ff_hot_low | ff | 85 | 1.62 | 0.778 | 2.135 |
| ff_85_1v80 | ff | 85 | 1.8 | 0.770 | 2.140 |
| ff_85_1v98 | ff | 85 | 1.98 | 0.762 | 2.145 |

Chosen: K1 = 0.770 (8:29 units at a replica fraction of 0.25), K2 = 2.019 (2:19). Minimax values before rounding to units: 0.770 and 2.060.
<!-- end constant-gm -->

Each CCDA compares its replica's drain current with a reference. The reference sits
15 % below the replica's current (`ccda_dead_band`), so that the subtractor's own
mirror errors, multiplied by N/M, cannot reach a tail while both pairs run. A
CCDA's gain is therefore (1 - 0.15) f N/M, with f = 0.25 the replica fraction. The
unit counts M:N are never both odd, so the two groups can share one centroid in a
row.

## Input overlap

The NMOS pair runs above VGSn + VDSAT of its tail, with VGSn read at a source-to-body
voltage equal to that VDSAT. The PMOS pair runs below VDD - VSGp - VDSAT. The worst
case is the ss, -40 °C, 1.62 V crossing, with 288 mV of overlap.

<!-- begin overlap -->
| Corner | NMOS pair runs above (V) | PMOS pair runs below (V) | Overlap (mV) |
|---|---|---|---|
| tt_m40_1v62 | 0.573 | 0.967 | 393 |
| tt_m40_1v80 | 0.573 | 1.148 | 575 |
| tt_m40_1v98 | 0.572 | 1.329 | 758 |
| tt_27_1v62 | 0.542 | 1.078 | 537 |
| tt | 0.541 | 1.260 | 719 |
| tt_27_1v98 | 0.540 | 1.441 | 901 |
| tt_85_1v62 | 0.518 | 1.169 | 651 |
| tt_85_1v80 | 0.517 | 1.350 | 833 |
| tt_85_1v98 | 0.516 | 1.531 | 1015 |
| ss_cold_low | 0.595 | 0.884 | 288 |
| ss_m40_1v80 | 0.594 | 1.065 | 471 |
| ss_m40_1v98 | 0.594 | 1.246 | 653 |
| ss_27_1v62 | 0.564 | 0.995 | 432 |
| ss_27_1v80 | 0.563 | 1.177 | 614 |
| ss_27_1v98 | 0.562 | 1.358 | 796 |
| ss_hot | 0.540 | 1.086 | 546 |
| ss_85_1v80 | 0.539 | 1.267 | 728 |
| ss_85_1v98 | 0.539 | 1.449 | 910 |
| ff_m40_1v62 | 0.552 | 1.049 | 497 |
| ff_m40_1v80 | 0.551 | 1.230 | 679 |
| ff_cold | 0.550 | 1.412 | 861 |
| ff_27_1v62 | 0.520 | 1.161 | 641 |
| ff_27_1v80 | 0.519 | 1.342 | 823 |
| ff_27_1v98 | 0.518 | 1.523 | 1005 |
| ff_hot_low | 0.496 | 1.251 | 755 |
| ff_85_1v80 | 0.495 | 1.432 | 937 |
| ff_85_1v98 | 0.494 | 1.613 | 1119 |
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
| tt_m40_1v62 | 19.14 | 19.56 | 2.620 |
| tt_m40_1v80 | 19.42 | 19.73 | 2.640 |
| tt_m40_1v98 | 19.69 | 19.83 | 2.657 |
| tt_27_1v62 | 19.53 | 19.89 | 2.639 |
| tt | 19.76 | 19.97 | 2.658 |
| tt_27_1v98 | 19.98 | 20.04 | 2.675 |
| tt_85_1v62 | 19.75 | 20.27 | 2.615 |
| tt_85_1v80 | 19.95 | 20.33 | 2.633 |
| tt_85_1v98 | 20.14 | 20.38 | 2.650 |
| ss_cold_low | 19.01 | 19.10 | 2.579 |
| ss_m40_1v80 | 19.29 | 19.51 | 2.599 |
| ss_m40_1v98 | 19.56 | 19.67 | 2.618 |
| ss_27_1v62 | 19.43 | 19.70 | 2.600 |
| ss_27_1v80 | 19.65 | 19.83 | 2.620 |
| ss_27_1v98 | 19.87 | 19.91 | 2.637 |
| ss_hot | 19.66 | 19.95 | 2.592 |
| ss_85_1v80 | 19.85 | 20.03 | 2.610 |
| ss_85_1v98 | 20.04 | 20.09 | 2.628 |
| ff_m40_1v62 | 19.26 | 19.78 | 2.661 |
| ff_m40_1v80 | 19.54 | 19.88 | 2.679 |
| ff_cold | 19.81 | 19.96 | 2.696 |
| ff_27_1v62 | 19.64 | 20.11 | 2.675 |
| ff_27_1v80 | 19.86 | 20.17 | 2.693 |
| ff_27_1v98 | 20.08 | 20.23 | 2.710 |
| ff_hot_low | 19.85 | 21.24 | 2.552 |
| ff_85_1v80 | 20.04 | 21.28 | 2.569 |
| ff_85_1v98 | 20.23 | 21.32 | 2.584 |
<!-- end tails -->

This budget is not held. `make sizing` lists ten refusals under `[refused]` in
`sizing.toml`, and `signoff/pending` carries them. There are three kinds.

| Where | Tail | Seen | Limit |
|---|---|---|---|
| ss, -40 °C, 1.62 V, near VDD/2 | NMOS | 18.86 uA | 19.00 uA |
| ff, -40 °C, 1.98 V, VCM = VDD | NMOS | 35.46 uA | (1 + K1) I0 = 35.41 uA |
| ff, 85 °C, any supply, VDD/2 | PMOS | 21.24 to 21.32 uA | 21.00 uA |

The first two come from the NMOS tail's channel-length modulation over the input
range. Its drain sits 0.16 V above vss at ss, -40 °C and 1.62 V, and about 1.3 V
above it at the top of the range, so one mirror cannot stay within a few percent of
I0 at both ends. The third comes from CCDA2 at ff and 85 °C. There the node X diode
conducts at so small a VSG that the copy device loses saturation, and its current
falls below the reference despite the dead band.

These are the attempts, each a `make sizing` on the targets of its row.

| Attempt | Change | Refusals |
|---|---|---|
| 1 | subtractor without dead band, fixed cascode gates (study bench on the first sizes) | tails 9 to 18 % high at VDD/2 at every CI corner |
| 2 | dead band of 10 %, cascode gates that track the corner | 39 |
| 3 | cascoded CCDA references, tails at L = 8 um | 10 |
| 4 | dead band of 15 %, output units at a VDS of 0.2 V, NMOS tail at gm/ID 18 | 10 |
| 5 | CCDA units at L = 1 um, NMOS tail at gm/ID 22 | 30 |
| 6 | output units at a VDS of 0.12 V, NMOS tail at gm/ID 20, NMOS pair at gm/ID 22 | 5, but with a CCDA2 sense device 4980 um wide |
| 7 | sense devices and PMOS cascodes at practical widths (today's sizing) | 10 |

Two remedies remain for step 2. A cascoded NMOS tail costs about 0.1 V of the
288 mV overlap at the worst crossing. A node X diode in a device with a higher
threshold keeps the copy saturated at ff and 85 °C.

## Class-AB stack

The class-AB control sets the output current by a translinear loop. The stack that
must fit under the supply is the VGS of a diode matching the output device, the VGS of
a diode matching the floating device, and the VDSAT of the current source under them
(R2-2). Both the output and the control are lvt devices. The PMOS stack's diodes sit
in n-wells tied to their sources. The NMOS floating device sees the body effect of
its source at the output device's VGS, and the study reads it there.

<!-- begin stack -->
| Corner | PMOS stack (V) | NMOS stack (V) | VDD - 0.1 V |
|---|---|---|---|
| tt_m40_1v62 | 1.229 | 1.365 | 1.52 |
| tt_m40_1v80 | 1.226 | 1.364 | 1.70 |
| tt_m40_1v98 | 1.222 | 1.363 | 1.88 |
| tt_27_1v62 | 1.008 | 1.301 | 1.52 |
| tt | 1.005 | 1.300 | 1.70 |
| tt_27_1v98 | 1.001 | 1.299 | 1.88 |
| tt_85_1v62 | 0.824 | 1.252 | 1.52 |
| tt_85_1v80 | 0.821 | 1.251 | 1.70 |
| tt_85_1v98 | 0.818 | 1.250 | 1.88 |
| ss_cold_low | 1.414 | 1.416 | 1.52 |
| ss_m40_1v80 | 1.411 | 1.415 | 1.70 |
| ss_m40_1v98 | 1.408 | 1.414 | 1.88 |
| ss_27_1v62 | 1.194 | 1.352 | 1.52 |
| ss_27_1v80 | 1.191 | 1.351 | 1.70 |
| ss_27_1v98 | 1.187 | 1.350 | 1.88 |
| ss_hot | 1.011 | 1.302 | 1.52 |
| ss_85_1v80 | 1.008 | 1.301 | 1.70 |
| ss_85_1v98 | 1.005 | 1.300 | 1.88 |
| ff_m40_1v62 | 1.045 | 1.316 | 1.52 |
| ff_m40_1v80 | 1.042 | 1.315 | 1.70 |
| ff_cold | 1.039 | 1.314 | 1.88 |
| ff_27_1v62 | 0.823 | 1.252 | 1.52 |
| ff_27_1v80 | 0.820 | 1.251 | 1.70 |
| ff_27_1v98 | 0.816 | 1.250 | 1.88 |
| ff_hot_low | 0.638 | 1.202 | 1.52 |
| ff_85_1v80 | 0.635 | 1.201 | 1.70 |
| ff_85_1v98 | 0.631 | 1.200 | 1.88 |
<!-- end stack -->

## Output headroom

The VSG of the output PMOS must leave room for the top folding source and its
cascode, plus 50 mV (R3-1), and likewise on the NMOS side. The output PMOS runs at
gm/ID 8, higher in density than the first plan's, so that its VSG at ff and 85 °C
still clears both VDSATs.

<!-- begin headroom -->
| Corner | PMOS side (mV) | NMOS side (mV) |
|---|---|---|
| tt_m40_1v62 | 480 | 361 |
| tt_m40_1v80 | 477 | 360 |
| tt_m40_1v98 | 474 | 359 |
| tt_27_1v62 | 333 | 258 |
| tt | 330 | 257 |
| tt_27_1v98 | 327 | 256 |
| tt_85_1v62 | 209 | 171 |
| tt_85_1v80 | 206 | 170 |
| tt_85_1v98 | 202 | 169 |
| ss_cold_low | 580 | 383 |
| ss_m40_1v80 | 577 | 382 |
| ss_m40_1v98 | 574 | 381 |
| ss_27_1v62 | 433 | 279 |
| ss_27_1v80 | 429 | 278 |
| ss_27_1v98 | 426 | 277 |
| ss_hot | 309 | 191 |
| ss_85_1v80 | 306 | 190 |
| ss_85_1v98 | 302 | 189 |
| ff_m40_1v62 | 381 | 338 |
| ff_m40_1v80 | 378 | 337 |
| ff_cold | 374 | 336 |
| ff_27_1v62 | 234 | 236 |
| ff_27_1v80 | 230 | 235 |
| ff_27_1v98 | 227 | 234 |
| ff_hot_low | 109 | 151 |
| ff_85_1v80 | 106 | 150 |
| ff_85_1v98 | 102 | 149 |
<!-- end headroom -->

## Noise

The input-referred noise at 10 kHz and VDD/2 is sqrt(Σ gm_i² S_i) / Gm. It sums
both devices of each input pair, both top folding sources, both bottom folding
devices, and the trim DAC's two 32-LSB groups at code 32, each with its thermal and
flicker noise from the study (S_i is the study's noise density over the device's
width). Three things are left out. The cascodes are degenerated by the folding
devices under them. The tails are common mode. The CCDAs carry no current at VDD/2.
The class-AB control and the output stage lie behind the first stage's gain.

The bottom folding devices dominate after the pairs, because the kit's
`nfet_01v8_lvt` flicker noise is high. They run at L = 8 um and gm/ID 6, so their gm
is well below Gm (DR3). The NMOS pair runs at L = 2 um for the same reason.

<!-- begin noise-offset -->
| Corner | Gm (uS) | Noise at 10 kHz (nV/rtHz) | sigma(Vos) (mV) | Trim reach (mV) | LSB (mV) |
|---|---|---|---|---|---|
| tt_m40_1v62 | 419 | 17.2 | 0.95 | 4.78 | 0.154 |
| tt_m40_1v80 | 419 | 17.2 | 0.95 | 4.78 | 0.154 |
| tt_m40_1v98 | 419 | 17.2 | 0.95 | 4.78 | 0.154 |
| tt_27_1v62 | 369 | 19.7 | 0.93 | 5.43 | 0.175 |
| tt | 369 | 19.7 | 0.93 | 5.42 | 0.175 |
| tt_27_1v98 | 369 | 19.7 | 0.93 | 5.42 | 0.175 |
| tt_85_1v62 | 336 | 21.8 | 0.93 | 5.97 | 0.192 |
| tt_85_1v80 | 336 | 21.8 | 0.93 | 5.96 | 0.192 |
| tt_85_1v98 | 336 | 21.8 | 0.93 | 5.96 | 0.192 |
| ss_cold_low | 420 | 17.4 | 0.96 | 4.77 | 0.154 |
| ss_m40_1v80 | 420 | 17.4 | 0.96 | 4.77 | 0.154 |
| ss_m40_1v98 | 420 | 17.4 | 0.96 | 4.77 | 0.154 |
| ss_27_1v62 | 370 | 19.8 | 0.94 | 5.42 | 0.175 |
| ss_27_1v80 | 370 | 19.8 | 0.94 | 5.41 | 0.175 |
| ss_27_1v98 | 370 | 19.8 | 0.94 | 5.41 | 0.175 |
| ss_hot | 336 | 21.9 | 0.94 | 5.96 | 0.192 |
| ss_85_1v80 | 336 | 22.0 | 0.94 | 5.95 | 0.192 |
| ss_85_1v98 | 337 | 22.0 | 0.94 | 5.95 | 0.192 |
| ff_m40_1v62 | 418 | 17.0 | 0.94 | 4.79 | 0.155 |
| ff_m40_1v80 | 418 | 17.0 | 0.94 | 4.79 | 0.155 |
| ff_cold | 418 | 17.1 | 0.94 | 4.80 | 0.155 |
| ff_27_1v62 | 368 | 19.5 | 0.92 | 5.44 | 0.175 |
| ff_27_1v80 | 368 | 19.5 | 0.92 | 5.44 | 0.175 |
| ff_27_1v98 | 369 | 19.5 | 0.92 | 5.43 | 0.175 |
| ff_hot_low | 335 | 21.7 | 0.92 | 5.98 | 0.193 |
| ff_85_1v80 | 335 | 21.7 | 0.92 | 5.98 | 0.193 |
| ff_85_1v98 | 335 | 21.7 | 0.92 | 5.97 | 0.193 |
<!-- end noise-offset -->

## Offset and trim

σ(Vos) at VDD/2 sums, in quadrature, each matched pair's threshold mismatch
referred to the input by its gm over Gm. The pairs counted are the two input pairs,
the top folding sources and the bottom folding devices, with A_VT read from the kit's
`sw_mm_vth0` parameters (5.456 mV·um for `nfet_01v8_lvt`, 10.89 mV·um for
`pfet_01v8_lvt`). The trim DAC's binary array spans 0 to 63 LSB against a fixed 32
LSB, so the shorter side reaches 31 LSB. The LSB current is set so that this reach is
at least 4 σ + 0.5 mV at the corner of largest Gm, with a tenth to spare for the
units' own mismatch. The table above gives σ, the reach and the LSB in millivolts at
every corner. The LSB stays far below 0.6 mV everywhere.

## Compensation and output pole

Cc = Gm / (2π GBW) at tt for 8 MHz, split into two `cap_mim_m3_1` capacitors, one
on each cascode node. The output pole is gm_out / (2π (CL + gate load)), with gm_out
the sum of both output devices' gm at the quiescent current and the gate load their
gate capacitance from the study. The pole must sit above 3 × 1.25 × GBW at every
corner (DR6). The slew rate is 2 I0 / Cc.

<!-- begin compensation -->
| Corner | GBW (MHz) | Output gm (uS) | Output pole (MHz) | Pole / GBW |
|---|---|---|---|---|
| tt_m40_1v62 | 9.14 | 1332 | 41.7 | 4.57 |
| tt_m40_1v80 | 9.14 | 1333 | 41.8 | 4.57 |
| tt_m40_1v98 | 9.13 | 1333 | 41.8 | 4.57 |
| tt_27_1v62 | 8.05 | 1149 | 36.0 | 4.47 |
| tt | 8.05 | 1150 | 36.0 | 4.48 |
| tt_27_1v98 | 8.05 | 1151 | 36.1 | 4.48 |
| tt_85_1v62 | 7.32 | 1038 | 32.5 | 4.44 |
| tt_85_1v80 | 7.32 | 1039 | 32.5 | 4.44 |
| tt_85_1v98 | 7.33 | 1039 | 32.6 | 4.44 |
| ss_cold_low | 9.16 | 1332 | 41.7 | 4.56 |
| ss_m40_1v80 | 9.16 | 1333 | 41.8 | 4.56 |
| ss_m40_1v98 | 9.15 | 1333 | 41.8 | 4.57 |
| ss_27_1v62 | 8.06 | 1148 | 36.0 | 4.46 |
| ss_27_1v80 | 8.06 | 1149 | 36.0 | 4.46 |
| ss_27_1v98 | 8.07 | 1150 | 36.0 | 4.47 |
| ss_hot | 7.33 | 1036 | 32.5 | 4.43 |
| ss_85_1v80 | 7.33 | 1037 | 32.5 | 4.43 |
| ss_85_1v98 | 7.34 | 1038 | 32.5 | 4.43 |
| ff_m40_1v62 | 9.11 | 1329 | 41.6 | 4.57 |
| ff_m40_1v80 | 9.11 | 1329 | 41.6 | 4.57 |
| ff_cold | 9.10 | 1330 | 41.7 | 4.58 |
| ff_27_1v62 | 8.03 | 1149 | 36.0 | 4.48 |
| ff_27_1v80 | 8.03 | 1149 | 36.0 | 4.48 |
| ff_27_1v98 | 8.04 | 1150 | 36.0 | 4.48 |
| ff_hot_low | 7.30 | 1037 | 32.5 | 4.45 |
| ff_85_1v80 | 7.31 | 1038 | 32.5 | 4.45 |
| ff_85_1v98 | 7.31 | 1039 | 32.5 | 4.45 |
<!-- end compensation -->

## Current budget

<!-- begin current -->
| Part | Current at tt (uA) |
|---|---|
| folding sources (two) | 45.4 |
| PMOS pair tail | 20.0 |
| replica tails and CCDA branches | 18.5 |
| output stage | 50.0 |
| class-AB stacks (two) | 5.0 |
| cascode bias (two lines) | 5.0 |
| beta multiplier and three bias lines | 25.0 |
| trim DAC at code 32 | 4.1 |
| Total | 173.0 |
<!-- end current -->

The total stays under the 200 uA budget at tt. The folding branches carry
(1 + K1) I0 / 2 plus 5 uA, so that the NMOS pair at its largest tail still leaves
5 uA in each branch.

Note that the branch current, and with it the class-AB control's current, moves
with the input common mode. It ranges from 5 uA with the NMOS pair carrying
(1 + K1) I0 to the full folding current with the NMOS pair off. The translinear
loop turns that into an output quiescent current that changes with common mode.
This sizing does not compute that change. Step 2's `dc` bench measures it, and
`signoff/pending` holds the item until then.

## Predicted figures

These are the `[predicted.CORNER]` tables of `sizing.toml`. `iq_ua` is the sum of the
design currents, which the bias holds at every corner. The Gm spreads and tail
maxima come from the input-stage runs, and the rest comes from the study.

<!-- begin predicted -->
| Figure | tt | ss_hot | ff_cold | ss_cold_low | ff_hot_low |
|---|---|---|---|---|---|
| iq_ua | 173 | 173 | 173 | 173 | 173 |
| gm_us | 369.3 | 336.2 | 417.6 | 420.2 | 334.9 |
| gbw_mhz | 8.051 | 7.329 | 9.104 | 9.161 | 7.301 |
| output_pole_mhz | 36.03 | 32.47 | 41.66 | 41.74 | 32.49 |
| noise_10k_nv | 19.68 | 21.93 | 17.06 | 17.38 | 21.66 |
| offset_sigma_mv | 0.9315 | 0.9383 | 0.9351 | 0.9586 | 0.9218 |
| trim_reach_mv | 5.423 | 5.957 | 4.796 | 4.766 | 5.98 |
| gm_spread_pct | 14.22 | 15.25 | 10.84 | 5.947 | 43.88 |
| gm_spread_k1_pct | 53.75 | 54.13 | 51.98 | 49.66 | 70.93 |
| tail_max_ratio | 2.658 | 2.592 | 2.696 | 2.579 | 2.552 |
| classab_stack_v | 1.3 | 1.302 | 1.314 | 1.416 | 1.202 |
| output_headroom_mv | 256.7 | 191.3 | 336.3 | 382.9 | 109.1 |
<!-- end predicted -->

## The factor of two

`make input-stage` runs the plain complementary stage (pairs and tails only) and the
flattened stage (with replicas and CCDAs at the chosen K) at the three CI corners.
The plain stage's Gm falls to 0.40 to 0.42 of its mid-supply value near VCM = 0 V,
where the PMOS pair runs alone, and to about 0.65 to 0.7 near VDD, where the NMOS
pair runs alone. Its largest over least Gm is 2.44 to 2.51. The flattened stage stays
within 10.8 to 15.2 % of its mid-supply Gm. The dips at about 0.45 V and 1.3 V are
the turn-off regions of the pairs, where a replica has not yet lost the 15 % dead
band.

![Gm against input common mode](sizing/gm_vcm.png)

Run by `make input-stage` on the committed `sizing.toml`.

| Corner | Variant | Gm at VDD/2 (uS) | Spread (%) | Largest over least |
|---|---|---|---|---|
| tt | plain | 364.9 | 59.6 | 2.51 |
| tt | flat | 364.9 | 14.2 | |
| tt | ratio 1 | 364.9 | 53.8 | |
| ss_hot | plain | 331.2 | 59.9 | 2.51 |
| ss_hot | flat | 331.4 | 15.2 | |
| ss_hot | ratio 1 | 331.2 | 54.1 | |
| ff_cold | plain | 412.6 | 58.1 | 2.44 |
| ff_cold | flat | 412.6 | 10.8 | |
| ff_cold | ratio 1 | 412.6 | 52.0 | |

The study bench holds the pair drains at ideal folding-node voltages, so its Gm at
VDD/2 is a little below the study's sum of the two pairs' gm (365 uS against 369 uS at
tt).

## Supply ramp

The same bench, with transistor replicas and CCDAs, ramps VDD from 0 V in 10 us and
in 10 ms with the inputs at mid-supply and every node starting at 0 V (R2-1, R3-3).
Both tails rise with the supply and end at their operating-point values in every
run. No tail passes its ceiling during either ramp.

![Tails on a supply ramp](sizing/ramp.png)

Run by `make input-stage`. Tails in uA.

| Corner | Ramp | Tail | At 0.8 V | At 1.0 V | At 1.2 V | At 1.4 V | End | Operating point | End over operating point |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 us | NMOS | 4.07 | 15.30 | 19.10 | 19.45 | 19.76 | 19.76 | 100.0 % |
| tt | 10 us | PMOS | 7.62 | 19.30 | 19.25 | 19.76 | 19.97 | 19.97 | 100.0 % |
| tt | 10 ms | NMOS | 4.05 | 14.68 | 18.71 | 19.22 | 19.76 | 19.76 | 100.0 % |
| tt | 10 ms | PMOS | 7.46 | 16.33 | 19.14 | 19.71 | 19.97 | 19.97 | 100.0 % |
| ss_hot | 10 us | NMOS | 6.20 | 15.95 | 19.26 | 19.58 | 19.66 | 19.66 | 100.0 % |
| ss_hot | 10 us | PMOS | 10.15 | 18.80 | 19.39 | 19.85 | 19.95 | 19.95 | 100.0 % |
| ss_hot | 10 ms | NMOS | 6.07 | 15.51 | 18.92 | 19.39 | 19.66 | 19.66 | 100.0 % |
| ss_hot | 10 ms | PMOS | 9.75 | 16.44 | 19.32 | 19.80 | 19.95 | 19.95 | 100.0 % |
| ff_cold | 10 us | NMOS | 1.51 | 13.21 | 18.75 | 19.09 | 19.81 | 19.81 | 100.0 % |
| ff_cold | 10 us | PMOS | 3.27 | 16.33 | 18.78 | 19.59 | 19.96 | 19.96 | 100.0 % |
| ff_cold | 10 ms | NMOS | 1.60 | 12.82 | 18.22 | 18.89 | 19.81 | 19.81 | 100.0 % |
| ff_cold | 10 ms | PMOS | 3.25 | 13.81 | 18.46 | 19.54 | 19.96 | 19.96 | 100.0 % |

The ideal references of this bench collapse with the supply, like a real bias would.
The real bias, with its start-up, is step 2's. Its `startup_currents` row repeats
this check on the op-amp.

## Gm spread with the CCDA ratio at 1

The plan's fault "CCDA mirror ratio set to 1" cuts each CCDA's N output units to M.
With the replica fraction and the dead band, the CCDA then adds only 0.85 × 0.25 I0
instead of K I0, so the pair left alone carries 1.21 I0 rather than 2 I0 as in DR2's
case. The spread below is the input stage's Gm spread from the sizing's runs, which
is also the GBW spread as long as Cc is fixed.

<!-- begin spread -->
| Corner | Gm spread (%) | Gm spread with the CCDA ratio at 1 (%) |
|---|---|---|
| tt_m40_1v62 | 7.2 | 50.3 |
| tt_m40_1v80 | 8.3 | 50.6 |
| tt_m40_1v98 | 8.9 | 50.8 |
| tt_27_1v62 | 14.0 | 53.6 |
| tt | 14.2 | 53.8 |
| tt_27_1v98 | 14.4 | 53.9 |
| tt_85_1v62 | 26.1 | 61.2 |
| tt_85_1v80 | 26.2 | 61.3 |
| tt_85_1v98 | 26.3 | 61.4 |
| ss_cold_low | 5.9 | 49.7 |
| ss_m40_1v80 | 6.6 | 50.1 |
| ss_m40_1v98 | 7.4 | 50.3 |
| ss_27_1v62 | 10.1 | 51.2 |
| ss_27_1v80 | 10.4 | 51.4 |
| ss_27_1v98 | 10.6 | 51.6 |
| ss_hot | 15.2 | 54.1 |
| ss_85_1v80 | 15.4 | 54.3 |
| ss_85_1v98 | 15.5 | 54.4 |
| ff_m40_1v62 | 10.1 | 51.5 |
| ff_m40_1v80 | 10.5 | 51.8 |
| ff_cold | 10.8 | 52.0 |
| ff_27_1v62 | 23.1 | 59.6 |
| ff_27_1v80 | 23.3 | 59.8 |
| ff_27_1v98 | 23.4 | 59.9 |
| ff_hot_low | 43.9 | 70.9 |
| ff_85_1v80 | 43.9 | 71.0 |
| ff_85_1v98 | 44.0 | 71.1 |
<!-- end spread -->

At the CI corners:

<!-- begin gbw-flat -->
| CI corner | Nominal spread (%) | Spread with the CCDA ratio at 1 (%) |
|---|---|---|
| tt | 14.2 | 53.8 |
| ss_hot | 15.2 | 54.1 |
| ff_cold | 10.8 | 52.0 |

Largest nominal spread 15.2 %, least spread with the ratio at 1 52.0 %, margin 5 points on each side. The band for `gbw_flat` runs from 20.2 % to 47.0 %.
<!-- end gbw-flat -->

The fault's predicted spread is about twice the specification's 25 % row, so
`gbw_spread` is predicted to catch it. The project's own row `gbw_flat` can sit
inside the band above, tighter than 25 %. Step 3a fixes its limit from the loop
bench's nominal spread, which includes the output pole.
