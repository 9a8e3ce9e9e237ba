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
| `quad_nlvt_w4_l0p5_nf8` | two `nfet_01v8_lvt` | 4 each | 0.5 | 8 each | `da db ga gb s b` | 153.69 |
| `quad_plvt_w4_l0p5_nf8` | two `pfet_01v8_lvt` | 4 each | 0.5 | 8 each | `da db ga gb s b` | 156.52 |
| `quad_nlvt_w73p8_l2_nf40` | two `nfet_01v8_lvt` | 73.8 each | 2 | 40 each | `da db ga gb s b` | 1327.81 |
| `quad_plvt_w51p68_l1_nf32` | two `pfet_01v8_lvt` | 51.68 each | 1 | 32 each | `da db ga gb s b` | 634.87 |
| `mirror_nlvt_w4_l1_1to4` | `nfet_01v8_lvt`, 1:4 | 4 and 16 | 1 | 2 and 8 | `dref dout s b` | 150.19 |
| `mirror_plvt_w4_l1_1to4` | `pfet_01v8_lvt`, 1:4 | 4 and 16 | 1 | 2 and 8 | `dref dout s b` | 153.48 |
| `mirror_nlvt_w0p84_l2_8to28` | `nfet_01v8_lvt`, 8:28 | 6.72 and 23.52 | 2 | 16 and 56 | `dref dout s b` | 1087.47 |
| `mirror_plvt_w2p68_l2_2to30` | `pfet_01v8_lvt`, 2:30 | 5.36 and 80.4 | 2 | 4 and 60 | `dref dout s b` | 1200.35 |
| `row_nlvt_w8_l8_nf4_x3` | three `nfet_01v8_lvt` | 8 each | 8 | 4 each | `da db dc g s b` | 1108.66 |
| `row_plvt_w8_l8_nf4_x3` | three `pfet_01v8_lvt` | 8 each | 8 | 4 each | `da db dc g s b` | 1126.96 |

W is the total width of a device, and the area is the cell's bounding box from
`make gds`, guard ring included. A mirror is named by the W of one two-finger unit
and its unit counts, reference first. The two large quads are the op-amp's input pairs
at the sizes of `design/opamp/sizing.toml` (`mn_in` and `mp_in`), and the 8:28 and 2:30
mirrors carry the counts, finger widths and L of its CCDA1 and CCDA2. The smallest lvt PMOS has L = 0.35 um, because the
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

### Quads

A quad draws each of its two devices as four units of a quarter of its fingers, in
two rows, A B B A over B A A B. The second row is drawn mirrored about the centre
line between the rows, so the drain straps of both rows face each other there and the
gate and source straps sit on the outside. Each device then has two units in each
row, one pair at the ends of one row and the other pair in the middle of the other,
so both centroids fall on the array's centre on both axes. Dummies sit at the row
ends and between units as in the pair.

### Ratioed mirrors

A mirror holds a diode reference and one output that share gate, source and body. Its
unit is two fingers with one drain between two sources, so every unit has a source at
each end and the dummies between units are shorted as in the pair. M:N counts share a
centroid in one row when the row is its own mirror image. The generator spreads half
of each device's units over the left half of the row in proportion to their counts,
puts the unit of the one odd count (if any) in the middle, and mirrors the left half
into the right. For example, 1:4 is drawn B B A B B.

A row of more than 16 units is folded into two rows, each with half of every
device's units, the second row being the first reversed and mirrored about the centre
line. That needs even counts, and it holds both centroids on the centre whatever the
order within a row. The 2:30 mirror, for example, has 1:15 in each row, with its one
reference unit just left of the middle in the upper row and just right of it in the
lower one, while 8:28 has 4:14 in each row as B B A B B B A B B twice over. Two odd counts
cannot share a centroid in one row, and neither in two rows, because each row must
then hold half of every count. Such a mirror (1:3 or 3:5, for example) is refused with
an error that names the counts, and nothing is written. Note that the op-amp's CCDA
units are one finger (CCDA1) and three fingers (CCDA2). The two CCDA mirrors here take
their counts, finger width and L, but in two-finger units, so the op-amp layout waits
for the sizing to state its CCDA units that way (the pending row
`tilemint:unbuilt:opamp_ccda_units`).

The schematic writes every unit as its own instance, for the reason given under the
mirror bench below, and the generator tells the two sides apart by their drain nets.
The units in the layout carry that net (`dref` or `dout`) as their device name. The
gates of both sides share one met2 strap. The reference's drain strap below the
row and that gate strap above it are the same net, so they are joined by a met3
vertical to the left of the row, as described next.

### Interdigitated rows

An interdigitated row holds two or more equal devices with a common source, and a
common gate where the schematic has one, in two-finger units. The order is built as
for a mirror, so three devices of two units each are drawn A B C C B A and form one
matched group. These are the long bias devices, and the two cells are drawn at
L = 8 um.

### Joining the straps

Where a net has more than one strap (the two rows of a quad or a folded mirror, or a
mirror's diode), every strap of the net runs left on its own layer to a met3 vertical
of its own, 0.4 um wide on a 0.8 um pitch, 0.6 um to the left of the rows. It lands
there on a via2 with 0.37 um met2 and met3 landings, and a met1 source strap takes a
via1 under it. The straps are horizontal and the verticals do not cross, so no two nets
meet. A quad takes five verticals and a folded mirror three.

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
kind as a unit does, and so do the quads, mirrors and interdigitated rows, though
only lvt ones are built and signed off today.

### Instance properties

Each unit is placed as an instance that carries GDS user properties: the device
name (key 1), the matched group (key 2), the guard ring (key 3) and the role, `unit`
or `ring` (key 4). `tilemint.check` reads them back, see below.

## Geometric check

`make check-geometry` runs `tilemint.check` on every built cell. For each matched
group it computes the centroid of every device's gate area (poly over diff) from the
flattened shapes of the device's unit instances, and requires the centroids to
coincide within 5 nm. Each centroid must also lie less than one 5 nm grid step from
the array's centre, on x and on y separately, so a device exactly 5 nm off on either
axis fails. The array's centre is the middle of the bounding box of the diff of all
the group's units, and we box the diff rather than the whole unit because the gate
bar and contacts sit above the diff only. For each guard ring it merges the ring's
tap, li1 and met1 and requires one closed loop whose hole holds every unit that
names the ring. A missing ring, a gap, a GDS that cannot be read and a unit without
its properties each fail, with a line that names the cell. Extraction cannot see a
missing ring, so this check is the only one that catches it.

## Results

The figures below come from `signoff run signoff/primitives.toml` on the change that
added the quads, mirrors and interdigitated rows, on top of commit 46ffce5. The
sixteen cells signed off before it kept their GDS shapes and their figures.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | all 26 cells clean |
| LVS, Magic and netgen | all 26 cells match |
| Extraction | all 26 cells, with `parasitics = "rc"` |
| Faults | poly spacing caught by DRC (poly.2); missing ring, a quad unit moved 100 nm and a mirror drawn A B B B B caught by `make check-geometry` |

The six units of the standard and native kinds extract as the devices of their
schematics, the dummies included, with the wiring capacitance below.

| Cell | Extracted as | Wiring (fF) |
|---|---|---|
| `unit_n18_w1_l0p15_nf2` | `nfet_01v8` | 1.86 |
| `unit_n18_w2_l0p5_nf4` | `nfet_01v8` | 3.23 |
| `unit_p18_w1_l0p15_nf2` | `pfet_01v8` | 5.10 |
| `unit_p18_w2_l0p5_nf4` | `pfet_01v8` | 8.54 |
| `unit_n33nvt_w1p4_l0p5_nf2` | `nfet_03v3_nvt` | 2.37 |
| `unit_n33nvt_w4_l0p6_nf4` | `nfet_03v3_nvt` | 4.04 |

The matched cells use their area as follows. The gate area is W times L summed over
the schematic's devices, and the wiring is what extraction adds.

| Cell | Area (um²) | Gate area (um²) | Gate over cell | Wiring (fF) |
|---|---|---|---|---|
| `quad_nlvt_w4_l0p5_nf8` | 153.69 | 4.00 | 0.026 | 23.52 |
| `quad_plvt_w4_l0p5_nf8` | 156.52 | 4.00 | 0.026 | 46.41 |
| `quad_nlvt_w73p8_l2_nf40` | 1327.81 | 295.20 | 0.222 | 167.63 |
| `quad_plvt_w51p68_l1_nf32` | 634.87 | 103.36 | 0.163 | 179.05 |
| `mirror_nlvt_w4_l1_1to4` | 150.19 | 20.00 | 0.133 | 17.88 |
| `mirror_plvt_w4_l1_1to4` | 153.48 | 20.00 | 0.130 | 41.37 |
| `mirror_nlvt_w0p84_l2_8to28` | 1087.47 | 60.48 | 0.056 | 151.11 |
| `mirror_plvt_w2p68_l2_2to30` | 1200.35 | 171.52 | 0.143 | 309.11 |
| `row_nlvt_w8_l8_nf4_x3` | 1108.66 | 192.00 | 0.173 | 94.06 |
| `row_plvt_w8_l8_nf4_x3` | 1126.96 | 192.00 | 0.170 | 253.44 |

The small cells spend most of their area on the ring, the straps and the dummies, so
only the op-amp's input quads reach a fifth. The 8:28 mirror is the worst of the
large ones because its fingers are 0.42 um wide, and every two-finger unit takes a
dummy of the same L = 2 um beside it.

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

The quad bench, `benches/primitives/quad.sp`, is the pair bench for the quads, and the
row `quad_offset` allows at most 100 uV as well.

| Quad | tt (uV) | ss_hot (uV) | ff_cold (uV) |
|---|---|---|---|
| `quad_nlvt_w4_l0p5_nf8` | 5.0 | 5.0 | 4.9 |
| `quad_nlvt_w73p8_l2_nf40` | 63.2 | 63.7 | 62.7 |
| `quad_plvt_w4_l0p5_nf8` | 5.2 | 5.2 | 5.1 |
| `quad_plvt_w51p68_l1_nf32` | 30.6 | 30.8 | 30.3 |

The small quads read about 5 uV, against 15.6 and 62.7 uV for the pairs of the same
devices at tt. The op-amp's
NMOS input quad keeps 63 uV, which again hardly moves with the corner, so it comes
from the wiring. Its units are 10 fingers of 1.845 um and carry 10 uA each side
through straps about 100 um long, and its two rows are fed through the met3 verticals
at the left end. We have not split that offset up further.

The mirror bench, `benches/primitives/mirror.sp`, feeds each reference diode from an
ideal current source and holds the output drain at the diode's voltage through an
ammeter. It prints the output current over the reference current and the unit ratio,
less one. The row `mirror_ratio` allows at most 1 % for the 1:4 mirrors, and the
bench holds the two CCDA mirrors to it as well.

| Mirror | Reference current (uA) | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|
| `mirror_nlvt_w4_l1_1to4` | 10 | 0.025 | 0.023 | 0.030 |
| `mirror_nlvt_w0p84_l2_8to28` | 8.5 | 0.005 | 0.005 | 0.006 |
| `mirror_plvt_w4_l1_1to4` | 10 | 0.002 | 0.002 | 0.002 |
| `mirror_plvt_w2p68_l2_2to30` | 2.83 | 0.064 | 0.060 | 0.071 |

The mirror schematics write every unit as its own instance. The kit's ss and ff
models shift the threshold by an amount that scales with `0.017*7/w + 0.983`, where w
is an instance's total W. One instance of four units would therefore shift less than
one instance of one unit, and on the schematics that alone gave up to 0.95 % at
ff_cold. Extraction gives one device a finger, so the layout never showed it.

The same applies to every multi-finger device of the op-amp's netlist, which is
written as one instance of nf fingers, and is taken up in the pending row
`tilemint:unmet:corner_shift_per_finger`.

The hand calculation of the ratio runs as the mirror bench's post script,
`benches/primitives/mirror_hand.py`, at tt on the 1:4 NMOS mirror. The bench moves the
output drain 0.3 V above the diode, and the script predicts the ratio as the drawn
unit counts, read from the GDS, times the exponential of gds/ID integrated over that
step, gds/ID taken from the device study at the reference's density. It reads the
study's tt subset, which `make` builds into `build/study/subset`. On the extracted
netlist it predicted 4.1838 against the bench's 4.1788, a difference of 0.12 %. It
fails the run when the two differ by more than 1.5 %, which a swapped reference (a
ratio near 1/4), a doubled gds/ID and a step of the wrong sign each exceed. `tests/test_mirror_hand.py` holds it to those cases on written run logs, and
`tests/test_quad_mirror_bench.py` checks both benches on the schematics against
planted cases of a 50 uV gate source and of five or three output units.

## Not built yet

The capacitor and resistor arrays and the router are still to come, and so are the
two faults that need a routed mirror. Their rows stand in `signoff/pending`.
