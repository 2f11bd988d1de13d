# Bowlog build and test

PYTHON_ENV := .venv
PYTHON := $(PYTHON_ENV)/bin/python
CONFIGS := signoff/cells.toml signoff/lowpass.toml

# Test workers, one a core that this job may use, each with its own run folders under build/pytest
TEST_WORKERS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

# Give xschem a home folder where HOME is empty, because it crashes without one
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all env layouts netlists sizing parasitics rule6 rule6-crossings room gmid noise-seeds check-layout signoff test pending crossings clean

all: layouts netlists signoff

# Python environment inside the project
env: $(PYTHON_ENV)/.done

$(PYTHON_ENV)/.done: pyproject.toml
	python3 -m venv $(PYTHON_ENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

layouts: env
	$(PYTHON) designs/cells/layout.py --out build

# bowlog.netlist creates ~/.xschem before it runs xschem
netlists: env
	$(PYTHON) designs/lowpass/schematic.py
	$(PYTHON) -m bowlog.netlist --out build
	$(PYTHON) designs/lowpass/noise.py record

# Lowpass sizes from the gm/ID tables and schematic runs
sizing: env
	$(PYTHON) designs/lowpass/sizing.py
	$(PYTHON) designs/lowpass/parasitics.py

# Layout capacitance of the follower loops, extracted with Magic
parasitics: env
	$(PYTHON) designs/lowpass/parasitics.py

# Kick deck of the sizing with twice the layout capacitance, at the sizing's set or at every
# crossing, and the room at s, e and x3, all on the committed sizes and outside CI
rule6: env
	$(PYTHON) designs/lowpass/sizing.py --kicks set

rule6-crossings: env
	$(PYTHON) designs/lowpass/sizing.py --kicks crossings

room: env
	$(PYTHON) designs/lowpass/sizing.py --room

# Noise bench with each study seed at every corner, outside CI
noise-seeds: netlists
	$(PYTHON) designs/lowpass/noise_study.py

# One bench of the lowpass at the crossings of its operating range, outside CI
BENCH ?= kick
JOBS ?= $(shell nproc)
CROSSINGS := designs/lowpass/crossings.toml

# Print where the values went even when a row misses, then exit with the status of signoff sim
crossings: netlists
	@corners=$$($(PYTHON) -c 'from bowlog import spice; print(",".join(c.name for c in spice.corners("$(CROSSINGS)")))') || exit 1; \
	echo "== signoff sim $(CROSSINGS) $(BENCH) at $$corners"; \
	status=0; signoff sim $(CROSSINGS) $(BENCH) --schematic -j $(JOBS) --corner "$$corners" --out build/crossings/$(BENCH) || status=$$?; \
	echo "== values in build/crossings/$(BENCH)/spec/values.csv, table in build/crossings/$(BENCH)/spec/table.md"; \
	exit $$status

# gm/ID tables, committed beside bowlog/gmid.py
gmid: env
	$(PYTHON) -m bowlog.gmid --out bowlog

# Dummies and guard rings of every library cell, read from its GDS
check-layout: layouts
	$(PYTHON) -m bowlog.layout_check --config signoff/cells.toml

# Sign off every configuration, the lowpass last
signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@test -r signoff/pending || { echo "error: signoff/pending is missing or unreadable" >&2; exit 1; }
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "(none)"

test: pending layouts netlists
	$(PYTHON) -m pytest tests -n $(TEST_WORKERS) --dist worksteal --basetemp=build/pytest
	@$(MAKE) --no-print-directory check-layout
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
