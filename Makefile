# shunt-tiles: sizes the driver, draws every layout and writes every netlist into build/

PYTHON ?= python3
VENV := build/venv
HDL21_VENV := build/venv-hdl21
PY := $(VENV)/bin/python

export PYTHONPATH := $(CURDIR)/src
export SPICE_USERINIT_DIR := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

SOURCES := $(shell find src -name '*.py')
SIZING_SOURCES := $(filter-out %/report.py,$(wildcard src/shunt_tiles/sizing/*.py)) src/shunt_tiles/spice.py src/shunt_tiles/params.py src/shunt_tiles/prbs.py src/shunt_tiles/eye.py

.PHONY: all test unit signoff sizing-report clean

# the tile examples' cells, from the fixed list in src/shunt_tiles/examples.py
EXAMPLES := $(shell PYTHONPATH=src $(PYTHON) -m shunt_tiles.examples)
ifeq ($(EXAMPLES),)
$(error the tile examples could not be listed from src/shunt_tiles/examples.py)
endif
EXAMPLE_GDS := $(EXAMPLES:%=build/gds/%.gds)
EXAMPLE_SPICE := $(EXAMPLES:%=build/spice/%.spice)

all: build/gds/driver.gds build/spice/driver.spice $(EXAMPLE_GDS) $(EXAMPLE_SPICE) build/benches/prbs.sp

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q klayout==0.30.12 numpy==2.4.6 pytest==9.2.0
	touch $@

# Hdl21 pins its own pydantic, so it gets a venv of its own
$(HDL21_VENV)/ready:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install -q hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

build/driver/sizing.json: $(VENV)/ready $(SIZING_SOURCES) .spiceinit
	$(PY) -m shunt_tiles.sizing --out $@

build/gds/driver.gds: build/driver/sizing.json $(SOURCES)
	$(PY) -m shunt_tiles.layout --sizing $< --out build/gds

build/spice/driver.spice: build/driver/sizing.json $(HDL21_VENV)/ready $(SOURCES)
	$(HDL21_VENV)/bin/python -m shunt_tiles.netlist --sizing $< --out build/spice

$(EXAMPLE_GDS) &: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.layout --examples --out build/gds

$(EXAMPLE_SPICE) &: $(HDL21_VENV)/ready $(SOURCES)
	$(HDL21_VENV)/bin/python -m shunt_tiles.netlist --examples --out build/spice

# benches/prbs.sp is committed too, and signoff compares it with this one
build/benches/prbs.sp: $(VENV)/ready src/shunt_tiles/prbs.py
	$(PY) -m shunt_tiles.prbs $@

# doc/sizing.rst is committed; run this after a sizing change and commit the page
sizing-report: build/driver/sizing.json
	$(PY) -m shunt_tiles.sizing.report $< doc/sizing.rst

unit: all
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/driver.toml

test: unit signoff

clean:
	rm -rf build
