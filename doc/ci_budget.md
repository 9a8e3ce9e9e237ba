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
which took most of its time. The op-amp's sign-off does not exist yet.

The device study and the sizing came next. `taskset -c 0,1 make test` on the working
tree before the sizing commit took 63 s. That time includes rebuilding the primitive
GDS, which depends on every `tilemint` module, and building the study's tt subset
once (11 s). pytest alone took 45 s. CI does not run the full study or the sizing.
Outside CI, `make study` took 34 to 62 s and `make sizing` about 6.5 minutes on
eight cores here. Most of the sizing's time goes to the input-stage runs that choose
the CCDA unit counts, two batches of six tries at 27 corners.

## ngspice runs

| Configuration or test | Runs | What they are |
|---|---|---|
| `signoff/primitives.toml` | 3 | the pair bench at tt, ss_hot and ff_cold, each on the four extracted pairs in one deck |
| `tests/test_pair_bench.py` | 4 | the pair bench on the schematics, plain and with three planted gate offsets |
| the study subset (`make test`, once) | 4 | a VGS sweep and a bias-point run for each lvt model at tt, 27 °C |
| `tests/test_study.py` | 1 | a single-device run against the subset's table |
| `tests/test_input_stage.py` | 5 | plain, flat and ratio-1 sweeps, a supply sweep and a single-device run, at tt |
| `tests/test_sizing_simulated.py` | 4 | the noise and Gm deck at tt, and the class-AB stack and headroom deck at tt, ss_cold_low and ff_hot_low |

Neither fault of the primitives simulates. The poly-spacing fault is judged by DRC,
and the ring fault by `make check-geometry`.
