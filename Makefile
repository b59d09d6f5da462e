# ============================================================================
# Makefile  build, test and sign-off of the moipong gain stage
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/moipong.toml
CONFIGS := signoff/core.toml signoff/moipong.toml

.PHONY: all tables sizing cosim layout test signoff check demo converge clean

all: tables sizing cosim layout

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

tables: build/sizing/.done

build/sizing/.done: sizing/gmid.py
	$(PYTHON) sizing/gmid.py
	touch $@

sizing: tables
	$(PYTHON) sizing/check.py

include $(sort $(wildcard mk/*.mk))

# The drawn core, from the kit's device generator and the layout scripts,
# and its picture for the datasheet.
layout: build/gds/core.gds

build/gds/core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/core.py
	$(PYTHON) layout/plot_core.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: tables cosim
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, even after one has failed.
signoff: tables cosim layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The test command: every test, then the whole sign-off run of each
# configuration. The pending list is printed so that every open row shows
# in the log.
check: tables sizing cosim layout
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# The amplifier at tt with a small plot of its output.
demo: tables cosim layout
	$(SIGNOFF) sim $(CONFIG) pingpong --corner tt
	$(PYTHON) benches/plot_pingpong.py build/signoff/moipong.sim.pingpong/spec/pingpong/tt doc/pingpong_tt.png

# Micro-volt figures rerun at a tenth of the tolerance, one sample a corner.
converge: tables cosim layout
	$(PYTHON) benches/converge.py

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
# Each writes a generated table under doc/ from its own run folders in build/.

.PHONY: crossings montecarlo

# Shortest benches at the 40 crossings of process, supply, temperature and
# passives, through a configuration generated under build/crossings.
crossings: tables cosim layout
	$(PYTHON) benches/crossings.py

# Fixed-seed mismatch samples, 200 of offset at tt and 24 of droop at ff_hot,
# and 200 of offset at tt at -20 C and 85 C for each sample's drift.
montecarlo: tables cosim layout
	$(PYTHON) benches/montecarlo.py

clean:
	rm -rf build
