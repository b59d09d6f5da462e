# ============================================================================
# sequencer.mk  sequencer co-simulation image and Icarus benches
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog

SEQUENCER_SOURCES := rtl/sequencer.sv \
                     rtl/sim/sky130_fd_sc_hd__dlygate4sd3_1.v \
                     rtl/sim/sequencer_cosim.sv

.PHONY: cosim test-sequencer

cosim: build/cosim/sequencer_cosim.vvp

build/cosim/sequencer_cosim.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s sequencer_cosim $(SEQUENCER_SOURCES)

test-sequencer:
	$(PYTHON) -m pytest -q tests/test_sequencer.py
