# shunt-tiles: sizes the driver, draws every layout and writes every netlist into build/

SHELL := bash
PYTHON ?= python3
VENV := build/venv
HDL21_VENV := build/venv-hdl21
PY := $(VENV)/bin/python

export PYTHONPATH := $(CURDIR)/src
export SPICE_USERINIT_DIR := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

# hdl21 7.0.0 wants a Python of at least 3.10 and below 3.13, so its venv takes the newest such one on PATH
HDL21_PYTHON ?= $(shell for candidate in python3.12 python3.11 python3.10 python3; do \
	$$candidate -c 'import sys; sys.exit(not (3, 10) <= sys.version_info[:2] < (3, 13))' 2>/dev/null && { echo $$candidate; break; }; done)

# the parallel workers of the unit tests
TEST_JOBS ?= $(shell nproc)

SOURCES := $(shell find src -name '*.py')
SIZING_SOURCES := $(filter-out %/report.py,$(wildcard src/shunt_tiles/driver/sizing/*.py)) src/shunt_tiles/spice.py src/shunt_tiles/params.py src/shunt_tiles/sizes.py src/shunt_tiles/driver/prbs.py src/shunt_tiles/driver/eye.py src/shunt_tiles/driver/edges.py

.PHONY: all test unit rules signoff sizing-search sizing-report crossings wiring-corner wiring-fit clean

# the tile examples' cells, from the fixed list in src/shunt_tiles/examples.py
EXAMPLES := $(shell PYTHONPATH=src $(PYTHON) -m shunt_tiles.examples)
ifeq ($(EXAMPLES),)
$(error the tile examples could not be listed from src/shunt_tiles/examples.py)
endif
EXAMPLE_GDS := $(EXAMPLES:%=build/gds/%.gds)
EXAMPLE_SPICE := $(EXAMPLES:%=build/spice/%.spice)

# the set maximum finger width that the driver and the examples are sized to
FINGER_MAX_UM := $(shell PYTHONPATH=src $(PYTHON) -c 'from shunt_tiles.params import FINGER_MAX_UM; print(FINGER_MAX_UM)')
ifeq ($(FINGER_MAX_UM),)
$(error the set maximum finger width could not be read from src/shunt_tiles/params.py)
endif

all: build/gds/driver.gds build/spice/driver.spice $(EXAMPLE_GDS) $(EXAMPLE_SPICE) build/benches/driver/prbs.sp build/benches/driver/edges.sp build/views/driver.lef build/views/driver.sym build/views/driver.osdi build/spice/chargepump.spice build/gds/chargepump.gds build/spice/bias.spice build/gds/bias.gds build/spice/vco.spice

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q klayout==0.30.12 numpy==2.4.6 pytest==9.2.0 pytest-xdist==3.8.0 matplotlib==3.10.8
	touch $@

# Hdl21 pins its own pydantic, so it gets a venv of its own
$(HDL21_VENV)/ready:
	@[ -n "$(HDL21_PYTHON)" ] || { echo "make: hdl21 7.0.0 needs a Python from 3.10 to 3.12, and none of python3.12, python3.11, python3.10 or python3 on PATH is one; put one on PATH or name it with HDL21_PYTHON=..."; exit 1; }
	$(HDL21_PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install -q hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# the sizes file is committed; CI runs its chain once more at the search's corners instead of searching again
SIZES := src/shunt_tiles/driver/sizing.json

build/driver/sizing.json: $(VENV)/ready $(SIZES) $(SIZING_SOURCES) .spiceinit
	$(PY) -m shunt_tiles.driver.sizing --confirm $(SIZES) --out $@

# outside CI: the whole search from the calibration on; commit the sizes file with the change that moved it
sizing-search: $(VENV)/ready
	$(PY) -m shunt_tiles.driver.sizing --search --out $(SIZES) --work build/driver/sizing_runs

build/gds/driver.gds: build/driver/sizing.json $(SOURCES)
	$(PY) -m shunt_tiles.layout --sizing $< --out build/gds

build/spice/driver.spice: build/driver/sizing.json $(HDL21_VENV)/ready $(SOURCES)
	$(HDL21_VENV)/bin/python -m shunt_tiles.netlist --sizing $< --out build/spice

$(EXAMPLE_GDS) &: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.layout --examples --out build/gds

$(EXAMPLE_SPICE) &: $(HDL21_VENV)/ready $(SOURCES)
	$(HDL21_VENV)/bin/python -m shunt_tiles.netlist --examples --out build/spice

# the charge pump's schematic, written as plain SPICE, and its layout from the tiles
build/spice/chargepump.spice: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.chargepump.schematic $@

build/gds/chargepump.gds: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.layout --chargepump --out build/gds

# the PLL's bias reference, its schematic in plain SPICE because the kit's poly resistor has no Hdl21 binding here
build/spice/bias.spice: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.pll.bias $@

build/gds/bias.gds: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.pll.layout_bias --out build/gds

# the PLL's ring oscillator, plain SPICE for the kit's MIM capacitor
build/spice/vco.spice: $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.pll.vco $@

# benches/driver/prbs.sp is committed too, and signoff compares it with this one
build/benches/driver/prbs.sp: $(VENV)/ready src/shunt_tiles/driver/prbs.py
	$(PY) -m shunt_tiles.driver.prbs $@

# benches/driver/edges.sp is committed too; its delays pair the input and output edges as the sizes file's polarity says
build/benches/driver/edges.sp: build/driver/sizing.json $(VENV)/ready src/shunt_tiles/driver/edges.py src/shunt_tiles/sizes.py
	$(PY) -m shunt_tiles.driver.edges $< $@

# views/driver.lef and views/driver.sym are committed too; signoff compares the LEF and a test the symbol
build/views/driver.lef: build/gds/driver.gds $(VENV)/ready $(SOURCES)
	$(PY) -m shunt_tiles.driver.views.lef $< $@

build/views/driver.sym: build/driver/sizing.json $(HDL21_VENV)/ready $(SOURCES)
	$(HDL21_VENV)/bin/python -m shunt_tiles.driver.views.symbol --sizing $< $@

# views/driver.va is written by python -m shunt_tiles.driver.views.characterise from the extracted driver;
# openvaf builds for the host's own CPU unless told otherwise
build/views/driver.osdi: views/driver.va
	mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# signoff's own extraction of the driver, then the same flow at the kit's wiring corners, Magic's
# ngspice(hrhc) and ngspice(lrlc) styles, with the same ports and net names
build/extracted/driver.spice: build/gds/driver.gds build/spice/driver.spice
	signoff extract -j 1 signoff/driver.toml driver --out build/extracted/driver.nominal --to build/extracted

build/extracted/driver.%.spice: build/extracted/driver.spice $(VENV)/ready src/shunt_tiles/wiring_styles.py
	$(PY) -m shunt_tiles.wiring_styles $* signoff/driver.toml driver --out $@ --nominal $<

# The stand-in for the wiring corner that signoff can not extract: the edges deck on the hrhc
# extraction at ss, 100 C, 2.97 V. It exits 1 over 200 ps and 2 when it can not run, and leaves
# its figures in build/wiring_corner.txt either way.
wiring-corner: build/extracted/driver.hrhc.spice
	$(PY) -m shunt_tiles.stand_in edges $< --corner ss_hot --vdd 2.97 --max t_rise_ps=200 --max t_fall_ps=200 \
		--show c_in_ff --show t_delay_ps --record build/wiring_corner.txt

# outside CI: the three chains that the wiring constants of parasitics.py are fitted to, each extracted
# in signoff's flow at nominal, hrhc and lrlc into build/wiring_fit, and the fit of each style.
# After a layout change, copy the netlists to tests/cases and the constants to parasitics.py.
FIT_CHAINS := sizing_extracted_driver sizing_extraction_mixed_a sizing_extraction_mixed_b

wiring-fit: $(VENV)/ready $(HDL21_VENV)/ready
	@set -e; for chain in $(FIT_CHAINS); do \
		work=build/wiring_fit/$$chain; \
		mkdir -p $$work; \
		$(PY) -m shunt_tiles.layout --sizing tests/cases/$$chain.json --out $$work; \
		$(HDL21_VENV)/bin/python -m shunt_tiles.netlist --sizing tests/cases/$$chain.json --out $$work; \
		printf 'include = "signoff/driver.limits.toml"\n\n[[cell]]\nname = "driver"\nlayout = "%s/driver.gds"\nschematic = "%s/driver.spice"\nports = "in out vdd vss"\nparasitics = "rc"\n' \
			$$work $$work > $$work/config.toml; \
		signoff extract -j 1 $$work/config.toml driver --out $$work/nominal --to $$work/nominal/netlist; \
		cp $$work/nominal/netlist/driver.spice build/wiring_fit/$$chain.spice; \
		for style in hrhc lrlc; do \
			$(PY) -m shunt_tiles.wiring_styles $$style $$work/config.toml driver \
				--out build/wiring_fit/$$chain.$$style.spice --nominal build/wiring_fit/$$chain.spice; \
		done; \
	done
	$(PY) -m shunt_tiles.driver.sizing.extraction $(FIT_CHAINS:%=build/wiring_fit/%.spice)
	$(PY) -m shunt_tiles.driver.sizing.extraction --style hrhc --name LAYOUT_HRHC $(FIT_CHAINS:%=build/wiring_fit/%.hrhc.spice)
	$(PY) -m shunt_tiles.driver.sizing.extraction --style lrlc --name LAYOUT_LRLC $(FIT_CHAINS:%=build/wiring_fit/%.lrlc.spice)

# doc/sizing.rst is committed; run this after a sizing change and commit the page
sizing-report: build/driver/sizing.json
	$(PY) -m shunt_tiles.driver.sizing.report $< doc/sizing.rst

# outside CI: the corner crossings of the driver's edges and prbs benches, and doc/crossings.rst from them
crossings: all build/extracted/driver.hrhc.spice build/extracted/driver.lrlc.spice
	$(PY) -m shunt_tiles.crossings
	$(PY) -m shunt_tiles.crossings --report doc/crossings.rst --run "make crossings on commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"

unit: all build/extracted/driver.hrhc.spice
	$(PY) -m pytest -q -n $(TEST_JOBS) --dist loadfile

# the project's rule check; each example takes its supplies and any allowed guard ring from src/shunt_tiles/examples.py
rules: all
	$(PY) -m shunt_tiles.rules build/gds/driver.gds --finger-max $(FINGER_MAX_UM) --supply vdd --supply vss
	$(PY) -m shunt_tiles.rules --examples build/gds --finger-max $(FINGER_MAX_UM)
	$(PY) -m shunt_tiles.rules build/gds/chargepump.gds --finger-max $(FINGER_MAX_UM) --supply vdd --supply vss \
		--guard-rings-allowed "the guard rings of its pair tiles close round them on vdd and vss"
	$(PY) -m shunt_tiles.rules build/gds/bias.gds --finger-max $(FINGER_MAX_UM) --supply vdd --supply vss

# every configuration runs, even after one has failed; each must exit 0 and end in SIGNOFF PASS or OPEN
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@[ -n "$(CONFIGS)" ] || { echo "make: signoff/ holds no configuration"; exit 1; }
	@failed=""; \
	for config in $(CONFIGS); do \
		out=build/signoff-$$(basename $$config .toml).out; \
		signoff run $$config 2>&1 | tee $$out; \
		status=$${PIPESTATUS[0]}; \
		verdict=$$(tail -n 1 $$out); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ "$$status" = 0 ] || failed="$$failed $$config"; \
	done; \
	[ -z "$$failed" ] || { echo "make: signoff failed on$$failed"; exit 1; }

# the stand-in for what signoff can not run comes after signoff, so that signoff runs whatever it finds
test: unit rules signoff wiring-corner

clean:
	rm -rf build
