# NOISE BUDGET OF THE MODEL
# The model at -6 dBFS, 250 Hz on a dithered floor (kT/C only), the floor with each source, and
# every source on, at the four sign-off corners. Each corner characterises its blocks once.
NOISE_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
NOISE_JOBS ?= 2
NOISE_LOG := build/noise-budget.log

.PHONY: noise-budget
noise-budget:
	@mkdir -p build
	$(SIGNOFF) sim signoff/pamsd.toml noise_budget --corner $(NOISE_CORNERS) --samples 0 -j $(NOISE_JOBS) \
		| tee $(NOISE_LOG)
	$(PYTHON) scripts/noise_table.py build/signoff/pamsd.sim.noise_budget/spec/noise_budget \
		--corners $(NOISE_CORNERS)
