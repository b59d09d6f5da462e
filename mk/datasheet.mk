# ============================================================================
# datasheet.mk  curves and results tables of the datasheet
# ============================================================================

.PHONY: datasheet-curves datasheet-table

# Closed-loop gain and noise density from the model bench's run at tt.
datasheet-curves: tables cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) benches/plot_datasheet.py

# Results tables from the last whole run of both configurations. RUN names
# that run in the generated file, for example RUN="make signoff at 1234abc".
datasheet-table:
	$(PYTHON) benches/datasheet_table.py --run "$(RUN)"
