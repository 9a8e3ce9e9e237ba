# tilemint

tilemint is a Python library that draws analog layout on SKY130 with `klayout.db`,
and the blocks that prove it. The anchor block is a rail-to-rail-input op-amp with
constant transconductance and a class-AB output, the 1.8 V column buffer of a test
imager. A 3T pixel and a column circuit tiled over eight columns follow.

Today the project holds the layout primitives and the op-amp's device study, hand
sizing and transistor-level netlist, which is signed off on its schematic until its
layout exists. These are unit MOS cells of
the kit's lvt, standard 1.8 V and native devices with shorted dummies, closed guard
rings, common-centroid ABBA pairs and ABBA/BAAB quads, ratioed mirrors as M:N unit
counts on one centroid, interdigitated rows, and the geometric check that holds
matched groups and rings. Each cell is generated from its SPICE subcircuit in `design/primitives/`,
which is also its schematic for LVS. `doc/primitives.md` describes the cells and
their results. `doc/sizing.md` explains the op-amp's sizes, which
`design/opamp/sizing.toml` holds, `doc/opamp.md` describes the op-amp's netlist,
benches and corner crossings, and `doc/design_review.rst` follows each finding
of the plan's review to the run that covers it. `signoff/pending` lists everything
of the specification that is not built or not met yet.

## Set-up and use

Two commands do everything on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the virtual environment `.venv`, builds every layout into `build/gds/` and the device study's tt subset into `build/study/subset/` |
| `make test` | runs the tests |

Other targets are these.

| Target | What it does |
|---|---|
| `make check-geometry` | checks centroids and guard rings of every built cell |
| `make netlists` | types the primitive schematics and the op-amp's netlist out again from their scripts |
| `make study` | runs the device study of both lvt models at every corner into `build/study/` |
| `make sizing` | sizes the op-amp from the study over the 81 corners of the operating box, writing `design/opamp/sizing.toml` and the tables of `doc/sizing.md` |
| `make input-stage` | runs the input stage's study benches and writes the plots in `doc/sizing/` |
| `make schematics` | types the op-amp's xschem views out again from `design/opamp/opamp.spice` |
| `make check-schematic` | netlists the xschem views and compares them with `design/opamp/opamp.spice` in netgen |
| `make crossings` | runs the op-amp's benches at the corner crossings outside CI and writes their table into `doc/opamp.md` |
| `make characterise` | runs the op-amp's dc, noise, psrr, cmrr and swing benches at the 36 extreme corners of the operating box and its loop bench at the 24 with the passives low or high, the other benches at the named corners, and writes each row's worst corner, the tables and the Gm and GBW plot into `doc/opamp.md`; then runs `make mismatch` and `make trim` |
| `make mismatch` | runs the offset and loop benches over 40 fixed-seed mismatch samples at tt, holds the untrimmed offset's σ against the sizing's σ(Vos) and every sample against the sizing's trim reach, and writes the tables and the offset histogram into `doc/opamp.md` |
| `make trim` | runs the trim bench at every corner of `signoff/opamp.toml` and over the 40 samples of the `offset_trimmed` row, holds the measured trim reach against the sizing's prediction and the trim budget, and writes the tables and a plot of offset against code into `doc/opamp.md` |
| `make supply` | studies the op-amp's supply current (branch by branch, the shares of its spread over the box, its supply coefficient), splits the least GBW into Gm, Cc and the crossing's share, and holds the class-AB loop's predicted output current against the operating points, into `doc/opamp.md` |

The op-amp's netlist is typed out from the sizing by `design/opamp/write_netlist.py`,
which `make netlists` runs.

`make` and `make test` build a small part of the study (tt at 27 °C) once and reuse it. CI runs `.ci/run`, which calls both
commands, then the sign-off, then prints the pending list.

## Tools the project needs

These must be on the machine, because no registry serves them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, extraction and the benches after extraction |
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 and netgen | extraction and LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| xschem | the op-amp's schematic views, netlisted by `make check-schematic` |
| GNU patch | applies planted test bugs from `tests/faults/` to copies in `make test` (`.ci/run` installs it when it is missing) |
| the sky130A PDK in `$PDK_ROOT` | models, layer map and rule decks |

`signoff run signoff/primitives.toml` judges the primitives and `signoff run
signoff/opamp.toml` the op-amp. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which is not a sign-off.

The Python packages named in the plan (numpy, scipy, klayout, gdstk, pytest and
matplotlib) are all served by PyPI, so none is replaced. `make` installs them into
`.venv` from `pyproject.toml`.
