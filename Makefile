# every build step of the cells, the sign-off runs and the datasheets

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
PYTHON_BASE ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := $(basename $(notdir $(wildcard designs/*.yaml)))
SOURCES := $(wildcard dufpal/*.py dufpal/*/*.py templates/*.j2)
CONFIGS := primitives sar_core

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# the configuration that lists each cell, for its extraction
PRIMITIVE_CELLS := $(shell $(PYTHON_BASE) -c 'import tomllib; print(*tomllib.load(open("signoff/primitives.toml", "rb"))["library"]["cells"])')
config_of = $(if $(filter $(1),$(PRIMITIVE_CELLS)),signoff/primitives.toml,signoff/sar_core.toml)

# an array is drawn from the capacitor descriptions it names
ARRAYS := $(basename $(notdir $(wildcard designs/capacitor_array_*.yaml)))
CAPACITORS := $(filter-out $(ARRAYS:%=designs/%.yaml),$(wildcard designs/*capacitor*.yaml))
$(ARRAYS:%=build/spice/%.spice) $(ARRAYS:%=build/tcl/%.tcl): $(CAPACITORS)

# the split dac draws the sampling switch that it names, and arrays of the capacitor cells
build/spice/split_dac.spice build/tcl/split_dac.tcl: designs/bootstrapped_switch.yaml $(CAPACITORS)

# descriptions whose generator groups units about a centroid, for the centroid check
CENTROID := $(ARRAYS) diffpair_test strongarm split_dac

.PHONY: all views test pytest signoff datasheet pending centroid clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views signoff datasheet

# the pinned run and test lists of pyproject.toml
$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	packages="$$($(PYTHON_BASE) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"])')" && \
		test -n "$$packages" && $(PYTHON) -m pip install --quiet --disable-pip-version-check $$packages
	touch $@

# the package is run from this folder, never installed, so a patched copy runs its own code
build/spice/%.spice build/tcl/%.tcl: designs/%.yaml $(SOURCES) $(VENV)/done
	$(PYTHON) -m dufpal.build $< --out build

build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl
	@mkdir -p build/gds build/lef build/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) build/tcl/$*.tcl > build/magic/$*.log 2>&1 || (tail -n 30 build/magic/$*.log; exit 1)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# the netlist with parasitics that sign-off simulates, for benches run while designing
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract $(call config_of,$*) $* > /dev/null

views: $(SPICE) $(GDS) $(LEF) $(EXTRACTED)

pytest: views
	$(PYTHON) -m pytest -q tests

# the project's centroid check on every array and pair
centroid: $(CENTROID:%=build/gds/%.gds)
	@status=0; for cell in $(CENTROID); do \
		$(PYTHON) -m dufpal.centroid designs/$$cell.yaml build/gds/$$cell.gds || status=1; \
	done; exit $$status

# descriptions whose capacitors the wiring check compares with the extracted capacitor cells
WIRING := $(ARRAYS) split_dac

# the project's capacitor wiring check on every array and the split dac
.PHONY: wiring
wiring: $(WIRING:%=build/extracted/%.spice) $(CAPACITORS:designs/%.yaml=build/extracted/%.spice)
	@status=0; for cell in $(WIRING); do \
		$(PYTHON) -m dufpal.wiring designs/$$cell.yaml build/extracted/$$cell.spice || status=1; \
	done; exit $$status

# one sign-off pass per configuration; the datasheets are written from these runs
signoff: views
	@for config in $(CONFIGS); do \
		echo "== signoff run signoff/$$config.toml"; \
		start=$$(date +%s); \
		signoff run signoff/$$config.toml || exit 1; \
		echo "== signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done

datasheet: $(VENV)/done
	$(PYTHON) -m dufpal.datasheet $(CONFIGS:%=build/signoff/%) --out build/datasheet

pending:
	@echo "== signoff/pending"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending || echo "(empty)"

test: pytest centroid wiring signoff datasheet pending

clean:
	rm -rf build/spice build/tcl build/gds build/lef build/magic build/extracted build/signoff build/datasheet
