# CI budget

CI must end within 60 minutes on a machine of two cores. The plan gives the build 2
minutes, `make test` 5, the primitives' sign-off 10 and the op-amp's sign-off 30,
faults included. The times below were seen in this workplace on a machine of the
`chip` kind, which has two cores. The first three rows ran on commit 3b3f277 and the whole CI run on commit 923b378, which differ only in this page.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Build, `.venv` already made | `make gds` after `rm -rf build/gds` | 2.1 s | 2 min |
| Tests | `taskset -c 0,1 make test` | 13 s | 5 min |
| Primitives' sign-off | `taskset -c 0,1 signoff run signoff/primitives.toml` | 24 s | 10 min |
| Whole CI on a clean clone, empty HOME | `bash .ci/run` | 54 s | 60 min |

The whole CI run includes creating `.venv` and installing its packages from PyPI,
which took most of its time.

The device study and the sizing came next. `taskset -c 0,1 make test` on the working
tree before the sizing commit took 63 s. That time includes rebuilding the primitive
GDS, which depends on every `tilemint` module, and building the study's tt subset
once (11 s). pytest alone took 45 s. CI does not run the full study or the sizing.
With the op-amp's netlist, schematic views and benches, `taskset -c 0,1 make test`
took 1 min 45 s on the working tree of that step, pytest alone 88 s, and `make
check-schematic` under a second.

Outside CI, `make study` took 34 to 62 s and `make sizing` about 6.5 minutes on
eight cores here, and about 9 minutes once it also trimmed the beta multiplier at
every corner. With the class-AB loop solved at every corner, `make sizing` took
9 min 8 s on the working tree that became commit 996cabc, the device study's 32 s
included. Most of its time goes to the input-stage runs that choose the CCDA unit
counts, two batches of six tries at 27 corners.

## The op-amp's sign-off

The op-amp is signed off on its schematic until its layout exists. The run below was
seen on the working tree that added the dc and startup benches, on top of commit
efc782f, with two cores of a shared eight-core machine.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Op-amp's sign-off, fault included | `taskset -c 0,1 signoff run signoff/opamp.toml` | 31 s in each of two runs, of which the fault took 11 s and 13 s | 30 min |
| One dc run at tt | `ngspice -b run.sp` in `build/signoff/opamp/spec/dc/tt`, one core | 1.1 s | |
| One startup run at tt, 10 us ramp | the same in `spec/startup/tt_ramp_us_10` | 2.9 s | |
| One startup run at tt, 10 ms ramp | the same in `spec/startup/tt_ramp_us_10000` | 3.2 s | |

Each startup run is an operating point and one transient. The transient's step is
a thousandth of the ramp and the 50 us hold after it, so both ramps come to between
1,014 and 1,063 time points at the three corners. A 10 ns step would make the 10 ms
ramp about a million points.

The fault `startup_removed` deletes the start-up device from the netlist. After the
10 us ramp the bias and both tail currents stay below 0.03 % of their operating-point
values at all three corners, so `startup_currents` catches it. The startup row alone
does not. A copy of the configuration with `fails = "spec:startup/schematic"`, run
with `signoff run COPY --only faults`, reported that no item went from pass to fail.
Its `settle_us` was 0 us at tt and ff_cold and 16.1 us at ss_hot, because a dead bias
is settled from the start. After the 10 ms ramp the bias started at tt and ss_hot
without the device, and stayed off at ff_cold.

With the loop, noise and step benches of step 3a and four faults, the same command
on the working tree of that step took 5 min 39 s, of which the spec check took 104 s
and the faults 234 s. `make test` on two cores (`taskset -c 0,1 make test`) took
2 min 2 s, pytest alone 1 min 49 s for 580 tests. The three test files of step 3a
(`tests/test_loop_bench.py`, `tests/test_noise_step.py` and
`tests/test_characterise.py`) took 32 s together on two cores. Both ran while other
jobs used the machine's other cores. The whole of `.ci/run` on a clean clone of commit
8faf5f7, which held the step's first sizing (CCDA2 at 2:34), took 8 min 9 s with an
empty HOME, pinned to two cores, and on commit 86bd72e, with CCDA2 at 2:32, 8 min 4 s.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Op-amp's sign-off, four faults included | `taskset -c 0,1 signoff run signoff/opamp.toml` | 5 min 39 s | 30 min |
| One loop run at tt | `signoff sim` of the loop bench, one core | 45 to 50 s | |
| One gm run at tt | the same for the gm bench | 42 to 45 s | |
| Tests | `taskset -c 0,1 make test` | 2 min 2 s | 5 min |

The GBW cross-check then moved onto the loop bench itself, which runs all 37 steps
at tt in about 50 s, once plain and once as its planted copy. On the working tree
that became commit 1054844, `taskset -c 0,1 make test` took 2 min 52 s, pytest alone
2 min 49 s for 669 tests, with the machine's other cores idle. The whole of `.ci/run` on a clean clone of
commit d6ad47c, which differs from it only in the documents, took 9 min 25 s with an
empty HOME, pinned to two cores. Its pytest took 2 min 57 s.

## Seven corners

Step 3b gave the op-amp's sign-off the lock's two passive corners and two corners of
the project's (`ss_hot_rc_low` and `ff_hot_low_rc_high`), seven in all. The op-amp's
sign-off makes 84 ngspice runs: the dc, loop, noise and step benches at seven corners
(28), the startup bench three times a corner (21), the start-up fault at both ramps
(14), and the three loop faults at seven corners (21). Against the 36 runs of the
three corners of step 3a that is 2.33 times as many, and the loop bench's 49 runs take
most of the time. On commit 8c0d3b1, `taskset -c 4,5 signoff run signoff/opamp.toml`
took 15 min 23 s on two cores of the shared eight-core machine, of which the spec
check took 296 s and the faults 626 s.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Op-amp's sign-off at seven corners, four faults included | `taskset -c 4,5 signoff run signoff/opamp.toml` | 15 min 23 s | 30 min |

The whole of `.ci/run` on a clean clone of commit 328d670 took 20 min 23 s with an
empty HOME, pinned to two cores (`taskset -c 0,1`), while other jobs used the
machine's other cores. Its pytest took 3 min 50 s for 932 tests, the op-amp's spec
check 257 s and its four faults 650 s.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Tests | pytest within `make test` in `.ci/run` | 3 min 50 s | 5 min |
| Op-amp's sign-off, spec and faults | `signoff run signoff/opamp.toml` in `.ci/run` | 257 s and 650 s | 30 min |
| Whole CI on a clean clone, empty HOME | `taskset -c 0,1 bash .ci/run` | 20 min 23 s | 60 min |

The sign-off of the schematic therefore takes about half its budget. After the
layout, each netlist-patching fault rebuilds and re-extracts the layout, and the
30 minutes hold only if an extracted run takes at most about 1.9 times its schematic
time. The ratio for one extracted loop run waits for the op-amp's layout (R5-5).
Outside CI, on the same machine with all its cores, `make sizing` took 10 min 50 s
over the 81 corners of the box, `make characterise` 13 min 35 s for 78 `signoff sim`
runs holding 150 simulations, three at a time, and `make supply` 2 min 52 s for 49
runs.

## Offset, rejection and swing benches

Step 3c added the `offset`, `cmrr`, `psrr` and `swing` benches. The sign-off runs the
three that feed rows, `cmrr`, `psrr` and `swing`, at the seven corners, 21 runs of a
few seconds each, and runs no fault on them. The offset bench feeds no row. In
`make test` the offset cross-check, the three second simulations and the planted
benches add 47 s on two cores, most of it the ripple transient. The whole of
`.ci/run` on a clean clone of commit 9cb80fe took 17 min 21 s with an empty HOME,
pinned to two cores (`taskset -c 0,1`). Its pytest took 3 min 44 s for 1,078 tests,
the op-amp's spec check 228 s and its four faults 530 s. The spread against the
earlier 20 min 23 s comes from the load of the machine's other cores, which ran
`make characterise` at the same time in both runs.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Tests | pytest within `make test` in `.ci/run` | 3 min 44 s | 5 min |
| Op-amp's sign-off, spec and faults | `signoff run signoff/opamp.toml` in `.ci/run` | 228 s and 530 s | 30 min |
| Whole CI on a clean clone, empty HOME | `taskset -c 0,1 bash .ci/run` | 17 min 21 s | 60 min |

`make mismatch` took 742 s for its four runs, 82 ngspice runs three at a time, and
`make characterise` 814 s for 122 `signoff sim` runs holding 275 simulations.

## Trim

Step 4 added the trim bench, whose row `offset_trimmed` runs 40 mismatch samples at
tt, and the fault `trim_msb_open`, which runs all 40 again. One sample is one DC sweep
of 64 operating points, about 21 s on one core. The whole of `.ci/run` on a clean
clone of commit 03773e5 took 32 min 48 s with an empty HOME, pinned to two cores
(`taskset -c 0,1`), while `make characterise` used three of the machine's other
cores. Its pytest took 4 min 29 s for 1,196 tests, the op-amp's spec check 577 s and
its five faults 1,064 s. Against commit 9cb80fe the spec check grew by 349 s and the
faults by 534 s, which is the 80 trim sweeps on two cores and the other runs' spread.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Tests | pytest within `make test` in `.ci/run` | 4 min 29 s | 5 min |
| Op-amp's sign-off, spec and faults | `signoff run signoff/opamp.toml` in `.ci/run` | 577 s and 1,064 s | 30 min |
| Whole CI on a clean clone, empty HOME | `taskset -c 0,1 bash .ci/run` | 32 min 48 s | 60 min |

The op-amp's sign-off takes 27 min 21 s of its 30 minutes, and the tests 4 min 29 s of
their 5, so both budgets are nearly spent on the schematic alone. Before the layout's
extracted runs come in, the loop bench's AC points are the first to cut (R5-5). The
trim study took 353 s for its two runs, 47 ngspice runs three at a time, within
`make characterise` on the same commit.

## Quads, mirrors and interdigitated rows

Step 5a added ten matched cells to the primitives, the quad and mirror benches, and
two geometry faults. The whole of `.ci/run` on a clean clone of commit b27d0d7 took
31 min 36 s with an empty HOME, pinned to two cores (`taskset -c 0,1`), and nothing
else of ours ran on the machine. Its pytest took 4 min 12 s for 1,338 tests.

| Step | Command | Time seen | Budget |
|---|---|---|---|
| Tests | pytest within `make test` in `.ci/run` | 4 min 12 s | 5 min |
| Primitives' sign-off | `signoff run signoff/primitives.toml` in `.ci/run` | 3 min 15 s | 10 min |
| Op-amp's sign-off, spec and faults | `signoff run signoff/opamp.toml` in `.ci/run` | 541 s and 959 s | 30 min |
| Whole CI on a clean clone, empty HOME | `taskset -c 0,1 bash .ci/run` | 31 min 36 s | 60 min |

The primitives' sign-off spent 12 s in DRC, 24 s in LVS, 57 s in extraction, 87 s in
the benches and 15 s in its four faults, so its 26 cells leave most of the 10 minutes
free. The pair bench's test now includes the kit's tt section file by file, as the
quad and mirror test does, rather than through `.lib`, which ngspice reads about 3 s
slower a run.

## ngspice runs

| Configuration or test | Runs | What they are |
|---|---|---|
| `signoff/primitives.toml` | 9 | the pair, quad and mirror benches at tt, ss_hot and ff_cold, each on its four extracted cells in one deck; the mirror bench's post script simulates nothing |
| `tests/test_pair_bench.py` | 4 | the pair bench on the schematics, plain and with three planted gate offsets |
| `tests/test_quad_mirror_bench.py` | 6 | the quad and mirror benches on the schematics, each plain and with two planted cases |
| `tests/test_mirror_hand.py` | 1 | the mirror bench on the schematics at tt through `signoff sim`, for the post script's real chain |
| the study subset (`make test`, once) | 4 | a VGS sweep and a bias-point run for each lvt model at tt, 27 °C |
| `tests/test_study.py` | 1 | a single-device run against the subset's table |
| `tests/test_input_stage.py` | 5 | plain, flat and ratio-1 sweeps, a supply sweep and a single-device run, at tt |
| `tests/test_sizing_simulated.py` | 4 | the noise and Gm deck at tt, and the class-AB stack and headroom deck at tt, ss_cold_low and ff_hot_low |
| `tests/test_opamp_netlist.py` | 12 | the op-amp's operating point at tt, ss_cold_low and ff_hot_low, and the bias with the trim DAC at 9 codes |
| `signoff/opamp.toml` | 185 | the trim bench over 40 samples at tt and again under the fault `trim_msb_open` (80), the dc, loop, noise, step, cmrr, psrr and swing benches at seven corners (49), the startup bench at seven corners for the startup and bias_op rows and at `ramp_us` 10 and 10000 for startup_currents (21), the start-up fault, which reruns startup_currents alone (14), and the three faults on the loop bench, each at seven corners (21); the gm bench feeds no row and does not run |
| `tests/test_opamp_benches.py` | 16 | both benches on planted currents, with level 1 stand-ins of the kit devices and no kit models |
| `tests/test_loop_bench.py` | 39 | the loop and gm benches on planted op-amps whose loop gain is known by hand, with no kit models |
| `tests/test_noise_step.py` | 17 | the noise, step and loop benches and the loop bench's planted copy on the schematic at tt (4), and the benches on planted op-amps (13) |
| `tests/test_offset.py` | 17 | the offset bench and its swapped-sense copy on the schematic at tt and code 0 (2), and the bench on planted op-amps (15) |
| `tests/test_rejection.py` | 24 | the cmrr, psrr and swing benches, the ripple transient, the offset bench at two common modes and the input sweep on the schematic at tt (7), and the three benches on planted op-amps (17) |
| `tests/test_trim.py` | 3 | the trim bench, and the offset bench at its chosen code and at code 32, on one mismatch sample of the schematic at tt |
| `tests/test_calibrate.py`, `tests/test_trim_study.py` | 0 | the trim-code search on made-up tables, and the trim study's judging and reading on written runs |
| `tests/test_mismatch.py` | 0 | the mismatch study's statistics and reading, on written runs and a stand-in for `signoff` |
| `tests/test_characterise.py` | 0 | the characterisation's parsing and judging, on written logs and a stand-in for `signoff` |
| `tests/test_supply.py` | 5 | the dc bench and the branches deck at tt, the branches deck at 1.62 V and 1.98 V, and the DC sweep of VDD, through `signoff sim` |
| `tests/test_sizing_box.py` | 0 | the box's corners, budgets, supply items and area on made-up figures and the kit's parameter files |
| `tests/test_spice.py` | 2 | a tiny bench built by `tilemint.spice.bench_deck`, with a parameter's default and with it overridden |

The startup row's run and the startup_currents run at `ramp_us` 10 are the same
simulation, because the locked startup row sets no `ramp_us`. That costs three runs
a sign-off. The fault compares with the clean sign-off's own results and runs no
clean copy.

No fault of the primitives simulates. The poly-spacing fault is judged by DRC, and
the ring, quad and mirror faults by `make check-geometry`.
