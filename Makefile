# tilemint: every layout and netlist with `make`, the tests with `make test`

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

PRIMITIVES := $(wildcard design/primitives/*.spice)
PRIMITIVE_GDS := $(patsubst design/primitives/%.spice,build/gds/%.gds,$(PRIMITIVES))
STUDY_SUBSET := build/study/subset/.built
STUDY_JOBS ?=

.PHONY: all gds netlists check-geometry test clean

# The study subset is part of the build, because the mirror bench's post script reads it
all: gds $(STUDY_SUBSET)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# The schematics are committed; this target types them out again from their scripts.
netlists: $(STAMP)
	$(PY) design/primitives/write_netlists.py
	$(PY) design/opamp/write_netlist.py

gds: $(STAMP) $(PRIMITIVE_GDS)

build/gds/%.gds: design/primitives/%.spice $(wildcard tilemint/*.py) $(STAMP)
	@mkdir -p build/gds
	$(PY) -m tilemint.build $< build/gds

check-geometry: gds
	$(PY) -m tilemint.check $(PRIMITIVE_GDS)

test: gds $(STUDY_SUBSET)
	$(PY) -m pytest -q

# Study benches of the input stage: Gm against common mode and supply ramps, plots in doc/sizing
.PHONY: input-stage
input-stage: $(STAMP)
	$(PY) -m tilemint.input_stage design/opamp/sizing.toml --out doc/sizing

# Device study: every corner with `make study` (STUDY_JOBS=3 caps the parallel
# ngspice runs, one a core by default), and the tt, 27 C subset that the tests read
.PHONY: study sizing
STUDY_FULL := build/study/.built

study: $(STUDY_FULL)

$(STUDY_FULL): tilemint/study.py tilemint/spice.py design/opamp/targets.toml $(STAMP)
	$(PY) -m tilemint.study --out build/study $(if $(STUDY_JOBS),--jobs $(STUDY_JOBS))
	touch $@

# Hand sizing: writes design/opamp/sizing.toml and the tables of doc/sizing.md
sizing: $(STUDY_FULL)
	$(PY) -m tilemint.sizing

$(STUDY_SUBSET): tilemint/study.py tilemint/spice.py design/opamp/targets.toml $(STAMP)
	$(PY) -m tilemint.study --subset --out build/study/subset
	touch $@

# Schematic views of the op-amp: `make schematics` types them out from opamp.spice,
# `make check-schematic` netlists them with xschem and compares them with it in netgen
.PHONY: schematics check-schematic
schematics: $(STAMP)
	$(PY) design/opamp/write_schematics.py

check-schematic: $(STAMP)
	$(PY) -m tilemint.schematic design/opamp/opamp.sch design/opamp/opamp.spice --out build/schematic

# Corner crossings outside CI: dc, startup and the supply dip on the schematic at
# the corners of signoff/opamp_crossings.toml, three runs at a time, table in doc/opamp.md
.PHONY: crossings
crossings: $(STAMP)
	$(PY) benches/opamp/crossings.py

# Characterisation outside CI: the op-amp's benches on the schematic over the operating
# box and at every corner of signoff/opamp_characterise.toml, three runs at a time,
# tables and the Gm plot in doc/opamp.md; then the offset and loop benches over 40
# mismatch samples at tt, with the histogram of the untrimmed offset; then the trim
# study. The Gm plot takes the plain input stage's Gm from the runs that `make
# input-stage` leaves in INPUT_STAGE_RUNS. With INPUT_STAGE_RUNS= it is left out of
# the plot.
.PHONY: characterise mismatch trim
INPUT_STAGE_RUNS ?= build/input_stage

characterise: $(STAMP)
	$(PY) benches/opamp/characterise.py $(if $(INPUT_STAGE_RUNS),--study $(INPUT_STAGE_RUNS))
	$(PY) benches/opamp/mismatch.py
	$(PY) benches/opamp/trim_study.py

mismatch: $(STAMP)
	$(PY) benches/opamp/mismatch.py

# Trim study outside CI: the trim bench at every corner of signoff/opamp.toml against
# the sizing's reach, and over the 40 samples of the offset_trimmed row, into doc/opamp.md
trim: $(STAMP)
	$(PY) benches/opamp/trim_study.py

# Supply-current study outside CI: the current branch by branch at tt and
# ff_hot_rc_low, the shares of its spread over the box, and the least GBW split
# into Gm, Cc and the crossing's share, written into doc/opamp.md
.PHONY: supply
supply: $(STAMP)
	$(PY) benches/opamp/supply.py

clean:
	rm -rf build
