# ============================================================================
# Makefile  build, test and sign-off of the moipong gain stage
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/moipong.toml

.PHONY: all tables sizing cosim test signoff check demo converge clean

all: tables sizing cosim

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

tables: build/sizing/.done

build/sizing/.done: sizing/gmid.py
	$(PYTHON) sizing/gmid.py
	touch $@

sizing: tables
	$(PYTHON) sizing/check.py

include mk/sequencer.mk

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: tables cosim
	$(PYTHON) -m pytest -q tests

signoff: tables cosim
	$(SIGNOFF) run $(CONFIG)

# The test command: every test, then the whole sign-off run. The pending
# list is printed so that every open row shows in the log.
check: tables sizing cosim
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# The amplifier at tt with a small plot of its output.
demo: tables cosim
	$(SIGNOFF) sim $(CONFIG) pingpong --corner tt
	$(PYTHON) benches/plot_pingpong.py build/signoff/moipong.sim.pingpong/spec/pingpong/tt doc/pingpong_tt.png

# Micro-volt figures rerun at a tenth of the tolerance, one sample a corner.
converge: tables cosim
	$(PYTHON) benches/converge.py

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
# Each writes a generated table under doc/ from its own run folders in build/.

.PHONY: crossings montecarlo

# Shortest benches at the 40 crossings of process, supply, temperature and
# passives, through a configuration generated under build/crossings.
crossings: tables cosim
	$(PYTHON) benches/crossings.py

# Fixed-seed mismatch samples, 200 of offset at tt and 24 of droop at ff_hot.
montecarlo: tables cosim
	$(PYTHON) benches/montecarlo.py

clean:
	rm -rf build
