PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4
OSDI := build/model/lna.osdi

.PHONY: all deps sim layout model test pytest signoff pending crossings mismatch settling model-records pictures clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/ready
	@for tool in ngspice signoff magic netgen klayout openvaf; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }

sim: deps layout model
	signoff sim signoff/lna.toml system --corner tt

layout: deps
	python3 layout/draw.py

model: $(OSDI)

$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf model/lna.va -o $@

test: pytest signoff pending

pytest: deps
	python3 -m pytest -q

signoff: deps layout model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# records outside CI, written into doc/
crossings: deps layout model
	python3 -m benches.records crossings -j $(JOBS)

mismatch: deps layout model
	python3 -m benches.records mismatch -j 8

settling: deps layout model
	python3 -m benches.records settling -j 5

model-records: deps layout model
	python3 -m benches.records model -j 2

pictures: deps layout
	python3 layout/pictures.py

clean:
	rm -rf build
