# Layout primitives

The primitives are the central cells that every later block is drawn from. Each one
is generated from a SPICE subcircuit in `design/primitives/`, which is also the
cell's schematic for LVS. `tilemint.netlist` reads the device kind, W, L and finger
count from that file through `klayout.db`, so a size lives in one place only. The
subcircuits are typed out by `design/primitives/write_netlists.py` and say so in
their first line.

## Cells

| Cell | Device | W (um) | L (um) | Fingers | Ports |
|---|---|---|---|---|---|
| `unit_nlvt_w1_l0p15_nf2` | `nfet_01v8_lvt` | 1 | 0.15 | 2 | `d g s b` |
| `unit_nlvt_w2_l0p5_nf4` | `nfet_01v8_lvt` | 2 | 0.5 | 4 | `d g s b` |
| `unit_nlvt_w4_l1_nf8` | `nfet_01v8_lvt` | 4 | 1 | 8 | `d g s b` |
| `unit_plvt_w1_l0p35_nf2` | `pfet_01v8_lvt` | 1 | 0.35 | 2 | `d g s b` |
| `unit_plvt_w2_l0p5_nf4` | `pfet_01v8_lvt` | 2 | 0.5 | 4 | `d g s b` |
| `unit_plvt_w4_l1_nf8` | `pfet_01v8_lvt` | 4 | 1 | 8 | `d g s b` |
| `pair_nlvt_w4_l0p5_nf4` | two `nfet_01v8_lvt` | 4 each | 0.5 | 4 each | `da db ga gb s b` |
| `pair_nlvt_w8_l1_nf8` | two `nfet_01v8_lvt` | 8 each | 1 | 8 each | `da db ga gb s b` |
| `pair_plvt_w4_l0p5_nf4` | two `pfet_01v8_lvt` | 4 each | 0.5 | 4 each | `da db ga gb s b` |
| `pair_plvt_w8_l1_nf8` | two `pfet_01v8_lvt` | 8 each | 1 | 8 each | `da db ga gb s b` |

W is the total width of a device. The smallest PMOS has L = 0.35 um, because the
kit's `pfet_01v8_lvt` model starts there. A pair's devices share source and body.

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

The figures below come from `signoff run signoff/primitives.toml` on commit 6b747a1.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | all 10 cells clean |
| LVS, Magic and netgen | all 10 cells match |
| Extraction | all 10 cells, with `parasitics = "rc"` |
| Faults | poly spacing caught by DRC (poly.2), missing ring caught by `make check-geometry` |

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

The quad, the ratioed mirrors, the capacitor and resistor arrays, the unit MOS of
`nfet_01v8`, `pfet_01v8` and `nfet_03v3_nvt`, and the router are still to come.
Their rows stand in `signoff/pending`.
