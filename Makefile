PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export FLOW_HOME ?= /opt/orfs/flow

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4
OSDI := build/model/lna.osdi

.PHONY: all deps sim layout macro flow model test pytest signoff pending crossings mismatch settling model-records pictures curves datasheet clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/ready
	@for tool in ngspice signoff magic netgen klayout iverilog vvp openroad yosys openvaf; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME has no OpenROAD flow"; exit 1; }

sim: deps layout flow model
	signoff sim signoff/lna.toml system --corner tt

# each drawn cell, redrawn when its drawing, its device list or the shared geometry changes
DRAWN := lna_core bias_ref bias_mirror rail_filter detector test_bus
GDS := $(DRAWN:%=build/gds/%.gds)

layout: deps $(GDS)

build/gds/%.gds: layout/%.py layout/%.tcl layout/draw.py layout/geometry.py layout/devices.tcl | deps
	python3 layout/draw.py $*

# routed decoder, rebuilt when the RTL, the flow or the list of extracted kit cells changes
FLOW_NETLIST := build/flow/test_decoder.spice
FLOW_SOURCES := rtl/test_decoder.sv flow/config.mk flow/test_decoder.sdc flow/run.sh flow/cdl.tcl flow/netlist.py signoff/lna.toml

flow: deps $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES) | deps
	flow/run.sh

# the macro from every drawn cell and the routed decoder, with its LVS netlist and its LEF
MACRO := build/gds/coexist_lna.gds

macro: deps layout flow $(MACRO)

$(MACRO): layout/coexist_lna.py layout/geometry.py $(GDS) $(FLOW_NETLIST) $(wildcard cells/*.spice) | deps
	python3 layout/coexist_lna.py

model: $(OSDI)

$(OSDI): model/lna.va | deps
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

test: pytest signoff pending

pytest: deps
	python3 -m pytest -q

signoff: deps layout flow model macro
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# records outside CI, written into doc/
crossings: deps layout flow model
	python3 -m benches.records crossings -j $(JOBS)

mismatch: deps layout flow model
	python3 -m benches.records mismatch -j $(JOBS)

settling: deps layout flow model
	python3 -m benches.records settling -j $(JOBS)

model-records: deps layout flow model
	python3 -m benches.records model -j $(JOBS)

pictures: deps layout macro
	python3 layout/pictures.py

# datasheet curves outside CI, with MODEL=folder for the model's CSV files
curves: deps layout flow model
	python3 -m benches.curves -j $(JOBS) $(if $(MODEL),--model $(MODEL))

# datasheet tables from the sign-off runs of a clean clone, RUN=that clone
datasheet: deps
	@test -n "$(RUN)" || { echo "RUN must name the clone in which .ci/run ran"; exit 1; }
	python3 -m benches.datasheet $(RUN) --markdown build/datasheet_table.md

clean:
	rm -rf build
