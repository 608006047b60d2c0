# zadiab: adiabatic cell library for IHP SG13G2.
#   make        set up the venv (requirements.txt) and build the library
#   make test   run the tests (kit DRC and LVS included)
SHELL := /bin/bash
# ngspice's .spiceinit and the kit scripts read PDK/PDK_ROOT; this machine
# exports PDK=sky130A, so set ours here.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all venv build views char security mismatch datasheets drc lvs qa gallery test report docs clean block demo shuttle buildtime shortfalls release tools kitxor verification sbox
all: build

$(STAMP): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(STAMP)

# the library is rebuilt when what draws it changes
LIB_SRC := $(wildcard netlists/*/*.cdl) templates/devices.toml templates/routing.toml \
	$(wildcard zadiab/synth/*.py) zadiab/arch.py zadiab/rules.py \
	zadiab/cdl.py zadiab/template.py zadiab/library.py zadiab/lef.py zadiab/antenna.py \
	zadiab/char/coupling.py
LIB_STAMP := build/.library
# the list of netlists, rewritten only when it changes: a removed netlist
# rebuilds the library (whose build removes that cell's views)
NETLIST_LIST := build/.netlists
$(shell mkdir -p build && printf '%s\n' $(sort $(wildcard netlists/*/*.cdl)) \
	> $(NETLIST_LIST).new && { cmp -s $(NETLIST_LIST).new $(NETLIST_LIST) \
	|| mv $(NETLIST_LIST).new $(NETLIST_LIST); rm -f $(NETLIST_LIST).new; })

build: $(LIB_STAMP)

$(LIB_STAMP): $(STAMP) $(LIB_SRC) $(NETLIST_LIST)
	$(PY) -m zadiab.library
	touch $@

# characterisation: Magic extraction, one ngspice session per corner (typ,
# slow, fast) and bench, every cell at 1 and 10 MHz, on extracted netlists and on the
# sized schematics (with drivers, and with ideal inputs); redone when the
# library or the benches change (its last output is the stamp)
CHAR_STAMP := build/char/timing.json
$(CHAR_STAMP): $(LIB_STAMP) $(wildcard zadiab/char/*.py) zadiab/metrics.py \
		zadiab/functions.py
	$(PY) -m zadiab.char.run --corners typ slow fast

char: $(CHAR_STAMP)

# the committed views: LEF (from the build), the characterisation table and
# Liberty typ/slow/fast (from the characterisation), Verilog (with the
# Liberty's timing)
views: char
	cp build/lef/zadiab.lef views/zadiab.lef
	$(PY) -m zadiab.char.liberty
	$(PY) -m zadiab.verilog --from-liberty

# reports/build.csv: the whole library generated, its search steps counted
# (the limit: the same for any number of processes) and, for information,
# timed on 2 processes
buildtime: $(STAMP)
	$(PY) -m zadiab.library --jobs 2 --out build/buildtime --timing-csv reports/build.csv

# reports/shortfalls.md: the figures not yet met, from the measurements
shortfalls: $(STAMP)
	$(PY) -m zadiab.shortfalls

# a release is cut only when no figure is short
release: shortfalls
	$(PY) -m zadiab.shortfalls --check
	@echo "release: no shortfalls"

# the programs the checks need
tools:
	$(PY) -m zadiab.tools

# reports/security.md and security.csv: energy, peak current, NED/NSD per
# cell, style, corner and frequency; reports/transitions.csv: the report's
# per-input, per-transition energy and peak current; twin coupling; what
# balancing costs (reports/balancing.csv)
security: char reports/balancing.csv
	$(PY) -m zadiab.char.security

# reports/verification.md and verification.csv: the committed Liberty views,
# reports/security.csv and reports/transitions.csv against an independent
# bench (zadiab/verify/: its own decks, stimulus and measurements), every
# cell with logic at typ and slow, three at fast; then
# reports/shortfalls.md, which lists what does not agree
verification: $(LIB_STAMP)
	$(PY) -m zadiab.char.pex
	$(PY) -m zadiab.verify
	$(PY) -m zadiab.shortfalls

# reports/balancing.csv: every balanced CSSAL cell with and without its
# balancing devices (sized schematics), redone when a netlist, the template
# or the benches change
reports/balancing.csv: $(LIB_STAMP) $(wildcard zadiab/char/*.py)
	$(PY) -m zadiab.char.balcost

# reports/mismatch.csv and mismatch.md: NED under device mismatch (Monte
# Carlo with the kit's mismatch models, 20 samples of INV and AND2)
mismatch: $(CHAR_STAMP)
	$(PY) -m zadiab.char.mismatch

# one-page datasheets (HTML + PNG) in build/datasheets: the committed views'
# and reports' figures (each page checked against them before it is
# written), and a frequency sweep and current traces simulated on the build
datasheets: $(LIB_STAMP)
	$(PY) -m zadiab.char.datasheet

# abutment gallery: every cell beside and above others (row cells beside
# every cell, rows flipped and shifted by whole sites), kit DRC
gallery: build
	$(PY) -m zadiab.gallery

drc: build
	$(PY) -m zadiab.drc

lvs: build
	$(PY) -m zadiab.lvs

# place and route a structural Verilog netlist of zadiab cells, check its
# layout (kit DRC, LVS) and its function (Icarus on the Verilog views;
# REFERENCE: a Verilog module of the true rails or a CSV truth table):
#   make block NETLIST=my.v TOP=name [REFERENCE=ref.v]  -> build/blocks/<name>/
block: build
	@test -n "$(NETLIST)" || { echo "usage: make block NETLIST=file.v TOP=module [REFERENCE=file]"; exit 2; }
	$(PY) -m zadiab.block $(NETLIST) $(TOP) $(if $(REFERENCE),--reference $(REFERENCE))

# the demonstrators (FA, RCA4, CLA4): P&R, kit DRC and LVS, reports/demo.md;
# redone when the library or the block flow changes (the stamp is written
# only when every design passed)
DEMO_STAMP := build/demo/.passed
$(DEMO_STAMP): $(LIB_STAMP) $(wildcard zadiab/block/*.py zadiab/block/*.tcl \
		zadiab/openroad/* views/*.lib) zadiab/pipeline.py zadiab/rows.py \
		zadiab/drc.py zadiab/lvs.py $(wildcard views/*.v)
	$(PY) -m zadiab.block.demo
	touch $@

demo: $(DEMO_STAMP)

# the shuttle die: the demonstrators in the kit's seal ring, the kit's fill,
# the kit's full DRC deck (density included), reports/shuttle.md
shuttle: $(DEMO_STAMP)
	$(PY) -m zadiab.block.shuttle

# reports/sbox.md and sbox.csv: the routed S-boxes of make demo extracted
# whole and simulated through every ordered pair of values at typ and slow,
# in 32 runs of one ngspice session each (SBOX_JOBS at once: 57 minutes
# with 5 on a loaded 8-core machine, 4 hours of ngspice in all)
SBOX_JOBS ?= 2
sbox: $(DEMO_STAMP)
	$(PY) -m zadiab.block.sboxsim --jobs $(SBOX_JOBS)
	$(PY) -m zadiab.shortfalls

# zadiab's own QA deck (rings, symmetry, straight gates, tracks, rails)
qa: build
	$(PY) -m zadiab.qa

# no cell of ours is a copy of a kit cell (Activ/GatPoly/Metal1 XOR, any
# orientation)
kitxor: build
	$(PY) -m zadiab.kitxor

# reports/cells.md from fresh kit DRC and LVS results (written even when a
# cell fails: the report says so)
report: build
	$(PY) -m zadiab.drc; $(PY) -m zadiab.lvs; $(PY) -m zadiab.qa; \
	$(PY) -m zadiab.report

# the generated parts of docs/architecture.md and docs/architecture.svg
docs: $(STAMP)
	$(PY) -m zadiab.docs

test: $(STAMP)
	$(PY) -m pytest -q --durations=15 tests

clean:
	rm -rf build
