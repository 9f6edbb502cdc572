# ----------------------------------------------------------------------------
# Makefile: point-spread benches and checks
# ----------------------------------------------------------------------------
CORNER ?= tt_1v20_27C
VENV   := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: loop blocks model logic layout tables test unit signoff drawn pending sweep datasheet

# python environment
$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --upgrade pip
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

# the drawn oscillator, which every bench simulates from its extraction with
# the fingers merged
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT
export KLAYOUT_PATH
MERGED := build/layout/vco_merged.spice

build/layout/vco.gds: layout/vco.py circuits/vco.spice
	mkdir -p build/layout
	klayout -zz -r layout/vco.py

$(MERGED): build/layout/vco.gds layout/vco_netlist.py
	signoff extract -D merged= signoff/vco.toml vco
	python3 layout/vco_netlist.py build/extracted/vco.spice $@

# benches at one corner
LOOP_DIR := build/loop/$(CORNER)
LOOP_RUN := $(LOOP_DIR)/spec/loop/$(CORNER)

loop: $(VENV)/.ready $(MERGED)
	signoff sim signoff/sscg.toml loop --corner $(CORNER) --samples 0 --out $(LOOP_DIR)

blocks: $(VENV)/.ready $(MERGED)
	signoff sim signoff/sscg.toml blocks clockpath --corner $(CORNER) --samples 0

# model fitted at CORNER against the loop's settling run there, which the
# loop bench makes first when no run of it is found
model: $(VENV)/.ready
	test -f $(LOOP_RUN)/loop_settle/settle.dat || $(MAKE) --no-print-directory loop
	PYTHONPATH=$(CURDIR)/benches:$(CURDIR) python3 -m sscg.model_step --corner $(CORNER) \
		--dir build/model/$(CORNER) --loop-run $(LOOP_RUN)

# logic bench, reset test and the OpenROAD flow; tables remakes the bench's
# tuning tables
logic: $(VENV)/.ready
	signoff sim signoff/sscg.toml logic flow --corner tt_1v20_27C

tables: $(VENV)/.ready $(MERGED)
	python3 benches/logic/tuning_tables.py

# tests and the whole sign-off
unit: $(VENV)/.ready
	python3 -m pytest -q tests

# Every corner's and sample's bench starts at once. signoff would hold the
# loop benches, the longest chain, until the blocks benches and samples free
# a core; the blocks bench runs niced instead.
SIGNOFF_JOBS ?= 16

signoff: $(VENV)/.ready $(MERGED)
	signoff run -j $(SIGNOFF_JOBS) signoff/sscg.toml

# the oscillator drawn, checked (DRC, LVS) and extracted, then the loop bench
# on its extraction at CORNER; drawn is its whole sign-off, tuning table and
# layout fault included
layout: $(VENV)/.ready $(MERGED)
	signoff run signoff/vco.toml --only drc,lvs,pex
	$(MAKE) --no-print-directory loop

drawn: $(VENV)/.ready $(MERGED)
	signoff run -j 3 signoff/vco.toml

datasheet: $(VENV)/.ready
	python3 doc/datasheet.py

# Outside CI, about two hours on 8 cores: cold start at every N, two whole
# spread periods of the loop, the block benches and the loop's settling run
# at the corner crossings, and the power by block, at the locked corners or
# the crossings of sweep/sscg_sweep.toml. Each script records its results in
# doc/results even where a run fails, and make fails after the last one.
SWEEPS := cold_start spread crossings power

sweep: $(VENV)/.ready $(MERGED)
	@status=0; for script in $(SWEEPS); do \
		python3 sweep/$$script.py || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending (open items):"
	@sed 's/^/  /' signoff/pending

# The unit tests run beside the sign-off; each prints when it ends, and
# make fails if either does.
test: $(VENV)/.ready
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory -j3 --output-sync=target unit signoff drawn
