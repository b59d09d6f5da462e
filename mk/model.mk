# ============================================================================
# model.mk  model tests and records too long for CI
# ============================================================================
# Each record target writes its part under build/model/records; the last
# step rewrites doc/model_records.rst from every part.

PYTHON ?= python3

.PHONY: test-model model-corners model-clock model-linearity model-records

test-model:
	$(PYTHON) -m pytest -q tests/test_model.py

# The model bench at tt, ss_cold, ss_hot and ff_hot, two runs at a time,
# on the extracted core
model-corners: layout
	$(PYTHON) model/records.py corners

# Noise from 0.5 Hz to 100 Hz against clock, tt parameters, and its plot
model-clock:
	$(PYTHON) model/records.py clock

# DC sweep of the static closed loop at tt
model-linearity:
	$(PYTHON) model/records.py linearity

model-records: model-corners
	$(PYTHON) model/records.py clock linearity write
