# tilemint: every layout and netlist with `make`, the tests with `make test`

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

PRIMITIVES := $(wildcard design/primitives/*.spice)
PRIMITIVE_GDS := $(patsubst design/primitives/%.spice,build/gds/%.gds,$(PRIMITIVES))

.PHONY: all gds netlists check-geometry test clean

all: gds

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# The schematics are committed; this target types them out again from their script.
netlists: $(STAMP)
	$(PY) design/primitives/write_netlists.py

gds: $(STAMP) $(PRIMITIVE_GDS)

build/gds/%.gds: design/primitives/%.spice $(wildcard tilemint/*.py) $(STAMP)
	@mkdir -p build/gds
	$(PY) -m tilemint.build $< build/gds

check-geometry: gds
	$(PY) -m tilemint.check $(PRIMITIVE_GDS)

test: gds
	$(PY) -m pytest -q

clean:
	rm -rf build
