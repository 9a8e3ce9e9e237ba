# Layout primitives

The primitives are the central cells that every later block is drawn from. Each one
is generated from a SPICE subcircuit in `design/primitives/`, which is also the
cell's schematic for LVS. `tilemint.netlist` reads the device kind, W, L and finger
count from that file through `klayout.db`, so a size lives in one place only. The
subcircuits are typed out by `design/primitives/write_netlists.py` and say so in
their first line.

## Cells

| Cell | Device | W (um) | L (um) | Fingers | Ports | Area (um²) |
|---|---|---|---|---|---|---|
| `unit_nlvt_w1_l0p15_nf2` | `nfet_01v8_lvt` | 1 | 0.15 | 2 | `d g s b` | 16.57 |
| `unit_nlvt_w2_l0p5_nf4` | `nfet_01v8_lvt` | 2 | 0.5 | 4 | `d g s b` | 29.86 |
| `unit_nlvt_w4_l1_nf8` | `nfet_01v8_lvt` | 4 | 1 | 8 | `d g s b` | 66.32 |
| `unit_plvt_w1_l0p35_nf2` | `pfet_01v8_lvt` | 1 | 0.35 | 2 | `d g s b` | 21.16 |
| `unit_plvt_w2_l0p5_nf4` | `pfet_01v8_lvt` | 2 | 0.5 | 4 | `d g s b` | 31.10 |
| `unit_plvt_w4_l1_nf8` | `pfet_01v8_lvt` | 4 | 1 | 8 | `d g s b` | 68.45 |
| `unit_n18_w1_l0p15_nf2` | `nfet_01v8` | 1 | 0.15 | 2 | `d g s b` | 16.57 |
| `unit_n18_w2_l0p5_nf4` | `nfet_01v8` | 2 | 0.5 | 4 | `d g s b` | 29.86 |
| `unit_p18_w1_l0p15_nf2` | `pfet_01v8` | 1 | 0.15 | 2 | `d g s b` | 17.48 |
| `unit_p18_w2_l0p5_nf4` | `pfet_01v8` | 2 | 0.5 | 4 | `d g s b` | 31.10 |
| `unit_n33nvt_w1p4_l0p5_nf2` | `nfet_03v3_nvt` | 1.4 | 0.5 | 2 | `d g s b` | 24.96 |
| `unit_n33nvt_w4_l0p6_nf4` | `nfet_03v3_nvt` | 4 | 0.6 | 4 | `d g s b` | 37.54 |
| `pair_nlvt_w4_l0p5_nf4` | two `nfet_01v8_lvt` | 4 each | 0.5 | 4 each | `da db ga gb s b` | 72.18 |
| `pair_nlvt_w8_l1_nf8` | two `nfet_01v8_lvt` | 8 each | 1 | 8 each | `da db ga gb s b` | 171.95 |
| `pair_plvt_w4_l0p5_nf4` | two `pfet_01v8_lvt` | 4 each | 0.5 | 4 each | `da db ga gb s b` | 74.18 |
| `pair_plvt_w8_l1_nf8` | two `pfet_01v8_lvt` | 8 each | 1 | 8 each | `da db ga gb s b` | 175.79 |

W is the total width of a device, and the area is the cell's bounding box from
`make gds`, guard ring included. The smallest lvt PMOS has L = 0.35 um, because the
kit's `pfet_01v8_lvt` model starts there. The standard 1.8 V devices start at
L = 0.15 um and the native `nfet_03v3_nvt` at L = 0.5 um. A pair's devices share
source and body.

The plan's pixel has an `nfet_03v3_nvt` source follower on its 3.3 V supply, and the
standard 1.8 V kinds are there for the column circuit, which runs at the op-amp's
1.8 V. The native model is binned at
a few sizes only. Its bins have finger widths of 0.42, 0.7, 1, 4 and 10 um at
L = 0.5 um, 0.42, 0.7 and 1 um at L = 0.6 um, and 0.42 um at L = 0.8 um. A native
cell must therefore sit on one of them, or ngspice finds no model for it. Both native
sizes above do.

## How a cell is drawn

A unit MOS is one row of fingers on a single diffusion. Source and drain regions
alternate, each with a column of licons, li1 and mcons, and a met1 strip that runs
up to the source strap or down to the drain strap. The gates meet in a poly bar
above the diffusion, which is contacted once a finger and taken to met1 by an mcon
over the first drain region. A shorted dummy sits at each end of the row. Its gate
is contacted from below and tied to the source, and so is the diffusion beyond it.

A pair is the same row with four units in the order A B B A, each unit holding half
of its device's fingers. Drains and gates go up to met2 straps, one per device, and
the source strap stays on met1. A shorted dummy also sits between every two units.
That dummy is there for the offset. Without it, two neighbouring units share a
source region, and the end units (the A units of ABBA) own source regions that carry
the current of one finger instead of two. Their source drop is then smaller than
B's, which is a systematic offset that common centroid does not cancel. With the
dummy, every unit has the same source regions and the same contacts.

Every cell sits in a closed guard ring 330 nm wide on tap, li1 and met1, contacted
on a 510 nm pitch. NMOS cells get a p-tap ring in the substrate. PMOS cells get an
n-tap ring, and the n-well covers the ring and everything inside it. The ring is
labelled with the body port `b`.

### Device kinds

All kinds share the row, the contacts, the straps and the ring. The kind, which
`tilemint.tech.MOS_KINDS` looks up from the model name, only adds layers over the row
and sets the least finger width and length that the generator accepts. Every finger
must be at least 0.42 um wide (diff/tap.2), which no model's least width exceeds.

| Kind | Layers added | Least L (um) |
|---|---|---|
| `nfet_01v8_lvt`, `pfet_01v8_lvt` | `lvtn` over the diffusion, 0.18 um beyond it (lvtn.4b) | 0.15, 0.35 |
| `nfet_01v8`, `pfet_01v8` | none | 0.15 |
| `nfet_03v3_nvt` | `lvtn` as above, `areaid.lvNative` 0.1 um beyond the diffusion, `hvntm` 0.185 um beyond it (hvntm.3), `hvi` 0.18 um beyond the guard ring (diff/tap.22) | 0.5 |

The standard 1.8 V cells are therefore the lvt cells without `lvtn`. The native device
is a thick-oxide NMOS with every threshold implant blocked, which `lvtn` does on thick
oxide. Magic tells it from the 5 V native `nfet_05v0_nvt` by the `areaid.lvNative`
marker alone, so the marker covers the dummies as well, and they extract as the same
device. Because `hvi` covers the ring too, the ring's p-tap becomes a thick-oxide tap.
Its inner edge is 390 nm from the diffusion, which meets the 370 nm of diff/tap.15b and
leaves 205 nm between `hvntm` and the tap against the 185 nm of hvntm.6a. The
generator checks both, so a smaller ring margin is refused rather than drawn. Note
that neither deck checks how the drawn `hvntm` encloses the diffusion or clears the
tap, because Magic ignores it and grows its own, so the generator alone holds
hvntm.3 and hvntm.6a. The other thick-oxide rules (diffusion width 0.29 um, diffusion
spacing 0.3 um, gate length 0.5 um) are met by the row as it is, because the fingers
are at least 0.42 um wide, the row is one diffusion, and the least L is 0.5 um.

A model that the kit does not have, such as `sky130_fd_pr__nfet_nokit`, is refused
when the schematic is read, and so is a kit model that tilemint does not draw. Nothing
is written in either case. A pair takes the layers and the least sizes of its device's
kind as a unit does, though only lvt pairs are built and signed off today.

### Instance properties

Each unit is placed as an instance that carries GDS user properties: the device
name (key 1), the matched group (key 2), the guard ring (key 3) and the role, `unit`
or `ring` (key 4). `tilemint.check` reads them back, see below.

## Geometric check

`make check-geometry` runs `tilemint.check` on every built cell. For each matched
group it computes the centroid of every device's gate area (poly over diff) from
the flattened shapes of the device's unit instances, and requires the centroids to
coincide within 5 nm. For each guard ring it merges the ring's tap, li1 and met1 and
requires one closed loop whose hole holds every unit that names the ring. A missing
ring, a gap, a GDS that cannot be read and a unit without its properties each fail,
with a line that names the cell. Extraction cannot see a missing ring, so this check
is the only one that catches it.

## Results

The figures below come from `signoff run signoff/primitives.toml` on the change that
added the six units of the new kinds, on top of commit 32d1308. The ten lvt cells
gave the same pair offsets there as on commit 6b747a1, where they were first signed
off, and their GDS did not change.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | all 16 cells clean |
| LVS, Magic and netgen | all 16 cells match |
| Extraction | all 16 cells, with `parasitics = "rc"` |
| Faults | poly spacing caught by DRC (poly.2), missing ring caught by `make check-geometry` |

The six new units extract as the devices of their schematics, the dummies included,
with the wiring capacitance below.

| Cell | Extracted as | Wiring (fF) |
|---|---|---|
| `unit_n18_w1_l0p15_nf2` | `nfet_01v8` | 1.86 |
| `unit_n18_w2_l0p5_nf4` | `nfet_01v8` | 3.23 |
| `unit_p18_w1_l0p15_nf2` | `pfet_01v8` | 5.10 |
| `unit_p18_w2_l0p5_nf4` | `pfet_01v8` | 8.54 |
| `unit_n33nvt_w1p4_l0p5_nf2` | `nfet_03v3_nvt` | 2.37 |
| `unit_n33nvt_w4_l0p6_nf4` | `nfet_03v3_nvt` | 4.04 |

The pair bench, `benches/primitives/pair.sp`, holds every pair at 20 uA with both
drains at one voltage and finds the gate difference at which the two drain currents
are equal. It runs on the extracted netlists. The row `pair_offset` allows at most
100 uV.

| Pair | tt (uV) | ss_hot (uV) | ff_cold (uV) |
|---|---|---|---|
| `pair_nlvt_w4_l0p5_nf4` | 15.6 | 15.7 | 15.5 |
| `pair_nlvt_w8_l1_nf8` | 10.4 | 10.5 | 10.4 |
| `pair_plvt_w4_l0p5_nf4` | 62.7 | 63.6 | 61.8 |
| `pair_plvt_w8_l1_nf8` | 0.9 | 0.9 | 0.9 |

Before the dummies between units were added (commit 8ec3e97), `signoff sim
signoff/primitives.toml pair --corner tt` gave 119, 18, 373 and 81 uV in the same
order, so the row failed for both small pairs. The offset that is left hardly moves
between corners, so it comes from resistance rather than from the devices. Most
of the source path is the licon on p-diffusion, which Magic extracts at about 585
Ohm a contact against 185 Ohm on n-diffusion, and that is why the PMOS pairs are
worse. We have not found what makes the small PMOS pair differ from the large one.
Magic's resistor network of the source net is not symmetric between the two halves
of the row, and that is the first place to look.

The bench itself is checked in `tests/test_pair_bench.py` on the schematics, where
a planted 50 uV source in series with one gate must read 50 uV within 3 uV, in both
senses.

## Not built yet

The quad, the ratioed mirrors, the capacitor and resistor arrays and the router are
still to come. Their rows stand in `signoff/pending`.
