PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test pytest signoff pending clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/ready
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }

sim: deps
	signoff sim signoff/lna.toml system --corner tt

test: pytest signoff pending

pytest: deps
	python3 -m pytest -q

signoff: deps
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
