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
| `xinput` | `opamp_input` | The NMOS pair on a cascoded tail, the PMOS pair with its n-well on its common source, a replica of each pair at a quarter of its size on a tail of its own, and the two CCDAs. CCDA1 (8:28 units) takes the PMOS replica's current and feeds the NMOS tail, and CCDA2 (2:30 units) takes the NMOS replica's and feeds the PMOS tail. |
| `xsum` | `opamp_summing` | The folded cascode. PMOS folding sources and cascodes sit on top, NMOS cascodes over a mirror sit below, and the floating class-AB control (`mp_ab` and `mn_ab`) sits between the output devices' gates in branch a. |
| `xclassab` | `opamp_classab_bias` | Two diode stacks, each matching an output device and its floating device, which set `vbp_ab` and `vbn_ab`. |
| `xout` | `opamp_output` | The push-pull output, `mp_out` and `mn_out` at L = 0.5 um. |
| `xdac` | `opamp_trim_dac` | The 6-bit trim DAC. Bit n steers 2^n unit sources into `fold_na` when it is high and into `vss` when it is low, and a fixed source of 32 units always feeds `fold_nb`. |
| `xcc_p`, `xcc_n` | `cap_mim_m3_1` | The Miller capacitors, 41.98 um by 41.98 um each, from `out` to the cascode nodes `fold_na` and `fold_pa`. |

The start-up is a weak inverter of four long PMOS devices in series, pulled down by a
sense device on `nbeta`. While `nbeta` is low, the inverter's output turns on
`mn_startup`, which pulls `pbeta` down and starts the loop. Once the bias runs, the
sense device turns `mn_startup` off again.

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
`signoff` supplies the models, the temperature and the cell. All three benches run
the op-amp as a follower at VDD/2 into 5 pF in parallel with 15 kOhm to VDD/2, at trim
code 32.

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| `dc` | operating point | `iq_ua` | `iq` |
| `startup` | operating point, then a transient with VDD ramped from 0 V in `ramp_us` and held for 50 us | `bias_ua`, `settle_us`, `current_pct` three times | `bias_op`, `startup`, `startup_currents` |
| `dip` | operating point, then a transient from it with VDD at 0.8 V for 1 us | `bias_ua`, `current_pct` three times, `recover_us` | none in `signoff`, judged by `make crossings` |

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

## Sign-off configurations

`signoff/opamp.toml` is the one that CI runs. It holds the locked limits of
`signoff/opamp.limits.toml` at their three corners, the `dc` and `startup` benches, the
`bias_op` row and the start-up-removed fault. `signoff/opamp_crossings.toml` holds the
same limits, cell and benches, adds the `dip` bench and the six crossing corners below,
and has no rows of its own. CI does not run it, and `make crossings` runs it at these
six corners only.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_low` | ss | 1.62 | -40 | typical |
| `ff_hot_low` | ff | 1.62 | 85 | typical |
| `ss_hot_rc_low` | ss | 1.62 | 85 | both low |
| `ss_hot_rc_high` | ss | 1.62 | 85 | both high |
| `ff_cold_rc_low` | ff | 1.98 | -40 | both low |
| `ff_cold_rc_high` | ff | 1.98 | -40 | both high |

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
| `ss_cold_low` | 137.8 | 4.069 | 0 and 0 | 100 | 100 | 100 | 0.6262 | met |
| `ff_hot_low` | 210.4 | 5.609 | 0 and 0 | 100 | 100 | 100 | 0.179 | met |
| `ss_hot_rc_low` | 239.4 | 6.657 | 0 and 0 | 100 | 100 | 100 | 0.2326 | met |
| `ss_hot_rc_high` | 170.5 | 4.686 | 0 and 0 | 100 | 100 | 100 | 0.2759 | met |
| `ff_cold_rc_low` | 195.4 | 5.359 | 0 and 0 | 100 | 100 | 100 | 0.5458 | met |
| `ff_cold_rc_high` | 141.9 | 3.839 | 0 and 0 | 100 | 100 | 100 | 0.6938 | met |

Each figure comes from `signoff sim signoff/opamp_crossings.toml BENCH --corner CORNER --schematic`, with BENCH `dc` for iq, `startup` with `--at ramp_us=10` or `--at ramp_us=10000` for the two ramps, and `dip` for the dip. The bias column spans the operating points of the two startup runs and the dip run.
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
temp=-40,85`. At 85 °C with low resistors and capacitors, iq passed the 250 uA row in
three of the four runs. It was 262.1 uA at ss and 1.98 V, 251.2 uA at ff and 1.62 V
and 273.9 uA at ff and 1.98 V. With typical resistors and capacitors, `signoff sim
signoff/opamp_crossings.toml dc --corner tt,ss_hot,ff_hot_low --schematic --at
vdd=1.98 --at temp=85` gave 222.4, 218.7 and 230.4 uA.
