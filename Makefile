# ingtot build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all readout venv test check signoff sim crossings clean

all: readout

# Python measurements
$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# Main function at one corner
readout: $(PYTHON)
	signoff sim signoff/ingtot.toml readout --corner $(CORNER) -j 1

# One bench while designing: make sim BENCH=pulse CORNER=ss_cold
sim: $(PYTHON)
	signoff sim signoff/ingtot.toml $(BENCH) --corner $(CORNER) -j 1

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS); done

check: test signoff

clean:
	rm -rf build spec
