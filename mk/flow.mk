# ============================================================================
# flow.mk  OpenROAD flow of the phase sequencer
# ============================================================================

PYTHON ?= python3

.PHONY: flow

# Routed sequencer with its slack and tap delays, in build/flow
flow:
	$(PYTHON) flow/run.py
