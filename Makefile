# ==========================================================================
# Makefile  build, simulate and sign off trilna
# ==========================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/trilna.toml
CONFIGS     := signoff/lna_core.toml signoff/trilna.toml
BENCHES     := sp noise wake powerup startup power pd p1db det cmp model logic top
CROSSED     := corners/crossed.toml
CORNERS     := typ slow_hot slow_cold fast_cold
CROSSINGS   := ss_cold_typical_passives ff_hot_low_supply tt_wcs_passives tt_bcs_passives \
               ss_bcs_passives ff_wcs_passives

.PHONY: all venv build sizing detector-law model-records coil-search layout layout-png figures corner-table flow sim logic crossed test signoff pytest clean

all: build

# --------------------------------------------------------------------------
# Python environment
# --------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# --------------------------------------------------------------------------
# Build from source
# --------------------------------------------------------------------------

build: venv layout
	$(MAKE) -C rtl cosim

# fT and NFmin table of npn13G2, committed with its plot
sizing: venv
	$(PY) sizing/ft_nfmin.py --out sizing

# reading law of the detector, from the typical schematic without mismatch
detector-law: build
	TRILNA_DET_FIT=1 signoff sim $(CONFIG) det --corner typ --samples 0

# records of the behavioural model, from its block simulations at every corner
model-records: build
	rm -rf build/model
	mkdir -p build/model
	for corner in $(CORNERS); do \
	  TRILNA_MODEL_RECORDS=$(CURDIR)/build/model \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/signoff/model_$$corner; \
	done
	$(PY) model/records.py build/model model/records

# search of the coils and tank capacitors on the block records in build/model,
# outside CI; the best candidates go to build/coil_search.csv
coil-search: venv
	$(PY) model/coil_search.py build/model --out build/coil_search.csv

# drawn core, GDS under build/layout; PCells are made under $(PYTHON_EXE)
layout: venv
	$(PY) layout/lna_core.py

# picture of the drawn core for the datasheet
layout-png: layout
	$(PY) layout/lna_core.py --png doc/lna_core_layout.png

# datasheet plots and the table of every row at every corner, from the
# folder of the last whole run of trilna.toml (make signoff)
RUN    ?= build/signoff/trilna
COMMIT ?= $(shell git rev-parse --short HEAD)

figures: venv
	$(PY) doc/figures.py $(RUN) --out doc

corner-table: venv
	$(PY) doc/corner_table.py $(RUN) --commit $(COMMIT)

# sequencer through the stock ORFS flow, timed slow and fast, under build/flow
flow: venv
	$(PY) flow/sequencer_flow.py

# --------------------------------------------------------------------------
# Simulation and sign-off
# --------------------------------------------------------------------------

# every bench once at the typical corner; a missed row fails at the end
sim: build
	@status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typ --samples 0 || status=1; \
	done; \
	exit $$status

# sequencer testbench and reset test in Icarus, into build/logic
logic: venv
	$(PY) benches/logic.py

# each block's shortest bench at the crossed corners, outside CI
crossed: build
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in sp noise startup wake det cmp p1db; do \
	    signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	exit $$status

pytest: venv
	$(PY) -m pytest -q tests

# every configuration, the drawn core first; a failed one fails at the end
signoff: build
	mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

test: build pytest signoff

clean:
	rm -rf build
