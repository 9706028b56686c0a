# nachain: build every view of every cell, then test and sign off.

SHELL := /bin/bash

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := nachain_maj3m_1 nachain_dicelat_1 nachain_tmrlat_1

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views check test chains signoff update-views clean

all: views

# Python environment with klayout and pytest from PyPI
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: gds lef

gds: $(GDS)

lef: $(LEF)

.SECONDEXPANSION:
build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.cdl tech/sky130A.toml nachain/*.py $(VENV)/installed
	$(PYTHON) cells/$*/layout.py -o $@

build/lef/%.lef: build/gds/%.gds nachain/lef.py tech/sky130A.toml $(VENV)/installed
	@mkdir -p build/lef
	$(PYTHON) -m nachain.lef $< $* -o $@

# Copy rebuilt views and reports over the committed ones, after a deliberate change
update-views: lef pinaccess
	cp $(LEF) lef/
	cp $(PINACCESS_DIR)/pin_access_openroad.csv $(PINACCESS_DIR)/pin_access_openroad.md reports/

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Euler chainings against the brute-force reference. Misses are printed and do not fail.
CHAIN_CASES := tests/cases/chain/random.cdl tests/cases/chain/cells.cdl

chains: $(VENV)/installed
	$(PYTHON) -m nachain.chain $(CHAIN_CASES)

# signoff exits 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR. The verdict
# line is checked as well, so that a run that ends without one fails.
signoff: views showcase
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	$(SIGNOFF) run signoff/nachain.toml 2>&1 | tee build/signoff.out; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN) '

check: views test chains pinaccess showcase signoff

clean:
	rm -rf build

include flow/pinaccess/pinaccess.mk
include flow/showcase/showcase.mk
