# Design review findings

tilemint draws analog layout on SKY130 with `klayout.db` and proves it on a
rail-to-rail constant-gm op-amp, later on a 3T pixel and its column. This page
follows each finding of the design review of the tilemint plan to the test or run
that shows it closed, or to the build step that will build it. So far the project
holds its skeleton, `tilemint.tech`, unit MOS cells of `nfet_01v8_lvt` and
`pfet_01v8_lvt` with shorted dummies, guard rings, common-centroid ABBA pairs inside
rings, their schematics, `signoff/primitives.toml` with the pair bench, and
`make check-geometry`. Every finding concerns the op-amp, the ratioed mirrors or the
passive arrays, and none of these exists yet, so all eleven findings are open.

## Build steps

| Step | Builds |
|---|---|
| Step 1 | Device study and sizing |
| Step 2 | Op-amp netlist, bias and trim DAC |
| Step 3a | Loop, gm, noise and step benches |
| Offset and trim steps | Offset and trim benches, calibration |
| Step 6 | Op-amp layout |
| Phase 2 | Pixel, column circuit, eight-column tile |

The quad, the ratioed mirrors, the capacitor and resistor arrays and the router are
primitives still to come.

## Findings

| Id | Finding | State | Shown closed by, or where it is built |
|---|---|---|---|
| DR1 | A plain follower in the loop bench pins its output to a rail at VCM of 0 V and VDD, so no unity-gain frequency exists there | open | To be built in step 3a. The loop bench holds the output at VDD/2 with a DC source of VCM − VDD/2 in the feedback path, and every VCM step must cross unity at tt on the schematic. |
| DR2 | With the CCDA ratio at 1, the moderate-inversion pairs move the rail-end Gm too little for the spread row to catch | open | To be built in step 1, where the sizing report tabulates the nominal spread and the spread with K = 1 at every CI corner. The `gbw_flat` row and both fault entries in `signoff/opamp.toml` are to be built once the loop bench exists in step 3a. |
| DR3 | At the first currents the folding devices have about the gm of the pairs, and the input noise lands well above the row | open | To be built in step 1, where the noise budget refuses any sizing above 24 nV/√Hz, and in step 3a, where the `noise` bench at tt must agree with that budget within 20 %. |
| DR4 | The trim reach falls short of the untrimmed offset spread | open | To be built in step 1, where the offset budget sets the reach to at least 4 σ(Vos) + 0.5 mV with an LSB of at most 0.6 mV. The 40-sample untrimmed offset run and the `offset_trimmed` row are to be built in the offset and trim steps. |
| DR5 | Just past the end of its range, the code search settles on the worst code | open | To be built in the offset and trim steps, as unit cases of `tilemint.calibrate` just past each end of the range in both polarities and with unequal end offsets in both orders. |
| DR6 | The output pole sits too close to GBW for the phase margin to hold at the top of the spread | open | To be built in step 1, where the sizing report gives the output pole at ss_hot. The `phase_margin` row at every CI corner follows in step 3a on the schematic and in step 6 on the extracted layout. |
| DR7 | The trim-MSB fault alone could take more than the op-amp's share of CI time | open | The trim bench's single `.dc` sweep per sample is to be built in the offset and trim steps. The timing of one operating point and one trim sweep on the first extracted netlist, and one CI run pinned to two cores, are to be built after the layout of step 6. |
| DR8 | The offset cross-check compares two systematic offsets that are both near zero | open | To be built in the offset and trim steps. The cross-check runs at trim code 0 on signed values, and a planted copy with the sign swapped must fail it. |
| DR9 | Magic's resistance extraction can fail on a cell with no MOS | open | Not touched by this step, because no capacitor or resistor array exists yet. It stays open for the passive arrays of `tilemint.passive`, whose cells will use `parasitics = "c"`. The MOS cells and the pair bench of this step use `"rc"`. |
| DR10 | A 1:K mirror drawn from K + 1 units has no common centroid | open | Not closed by this step, because no mirror exists yet. Note that the pair generator already places its units as instances that carry device and group properties, and the ratioed mirrors will reuse that placement for their M:N rows. `make check-geometry` will hold every generated mirror size to centroid coincidence within 5 nm. |
| DR11 | At ss, 1.62 V and −40 °C the two input pairs barely overlap | open | To be built in step 1, as the overlap table in the sizing report over every corner and crossing, and in step 3a, as the loop bench at that crossing in `make characterise`. |

## Cases from the second review

A second review raised four cases that the findings above do not cover. None of
them is built yet, because the op-amp, its bias and benches, the pixel and the
column do not exist. Each case below gives the rule that the step building it must
meet, and each has its own row in the pending list.

### Current switches and CCDAs form a positive loop

Say the NMOS pair's switch diverts a fraction a of its tail into CCDA1, which adds
K1 times that current to the PMOS tail. If the PMOS switch then diverts a fraction b
of its tail into CCDA2, K2 times that comes back to the NMOS tail. The loop gain is
K1·K2·a·b. At the crossover a and b are both 0.5, so with K = 2.3 the gain is
already 1.32. During a VDD ramp through about 1.2 V with both inputs at mid-supply,
a and b both approach 1, the gain rises to between 1.7 and 5.3, and both tail
currents run away.

This case is not built yet. The netlist must interlock the two switches, or the
sizing code must hold K1·K2·a·b well below 1 at every input common mode, corner
crossing and ramp voltage and refuse a sizing that does not. Both tail currents must
be checked after power-up.

### Class-AB control stack has no headroom at 1.62 V

The class-AB control branch stacks the VGS of the output `pfet_01v8` (about 1 V at
ss and −40 °C), the VGS of the floating device (about 0.69 V) and a current source
(about 0.1 V). That needs about 1.79 V, and the supply may be 1.62 V.

This case is not built yet. The output devices and their class-AB control must be
lvt devices, and the sizing code must refuse any sizing whose full class-AB bias
stack exceeds VDD at any corner or crossing. Note that this replaces the `pfet_01v8`
and `nfet_01v8` output named in the tilemint architecture, section Topology.

### Start-up bench can pass with the bias off

The `startup` row only asks the bias current to settle within 5 % of its final
value. A bias stuck in its zero-current state is settled from the start, so it
passes. The 10 us ramp also couples charge into the bias nodes that a 10 ms ramp
does not, so a fast ramp can start a circuit that a slow supply leaves off.

This case is not built yet. The bench must compare the settled current with the
known operating bias current and fail when it is not reached. It must also run a
slow ramp of about 10 ms and a brief supply dip, at every corner and crossing. The
locked row keeps its 10 us ramp, and these checks are the project's own.

### Pixel output above the op-amp's input range

The pixel runs from 3.3 V, and its `nfet_03v3_nvt` source follower has a threshold
near zero, so after reset the column line sits above 2 V. That is outside the input
range of the 1.8 V op-amp and overstresses the gates of its 1.8 V devices.

This case is not built yet. The photodiode must be reset from a separate, lower
supply that keeps the column line between 0 V and the op-amp's VDD. The column bench
must check the terminal voltages of every 1.8 V device, power-up included.
