# DATASHEET PLOTS
# From the run folders of the last signoff run of signoff/pamsd.toml
SIGNOFF_RUN ?= build/signoff/pamsd

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUN) --out doc
