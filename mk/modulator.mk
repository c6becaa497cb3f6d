# Whole modulator with fixed-seed mismatch at ss_cold and xin = 0.5, the point of row dc_mismatch,
# chopped and unchopped. Both modes run with the same seeds, sample by sample, and each mode adds
# one nominal run for the other modulator rows, so the default is 14 runs.
MISMATCH_SAMPLES ?= 6
MISMATCH_CORNERS ?= ss_cold
MISMATCH_LOG := build/modulator-mismatch.log

.PHONY: modulator-mismatch int1-transfer
modulator-mismatch:
	@mkdir -p build
	$(SIGNOFF) sim signoff/pamsd.toml modulator --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
		--at xin=0.5 --at chop=1,0 -j $(SIM_JOBS) | tee $(MISMATCH_LOG)
	@cp build/signoff/pamsd.sim.modulator/spec/values.csv build/modulator-mismatch.csv
	$(PYTHON) scripts/mismatch_table.py --samples $(MISMATCH_SAMPLES) build/modulator-mismatch.csv \
		| tee build/modulator-mismatch.rst

# First integrator charge transfer against the input, d forced to 0 and to 1, at the four
# sign-off corners and at the fast, hot, low-supply crossing
TRANSFER_XIN := -0.5,-0.375,-0.25,-0.125,0,0.125,0.25,0.375,0.5
TRANSFER_LOG := build/int1-transfer.log

int1-transfer:
	@mkdir -p build
	$(SIGNOFF) sim signoff/pamsd.toml int1_transfer --corner tt,ss_hot,ss_cold,ff_cold \
		--at xin=$(TRANSFER_XIN) | tee $(TRANSFER_LOG)
	$(SIGNOFF) sim crossings/crossings.toml int1_transfer --corner ff_hot_lowv \
		--at xin=$(TRANSFER_XIN) | tee -a $(TRANSFER_LOG)
	@# a run that failed prints no figures, and a corner or input that is missing fails too
	$(PYTHON) scripts/int1_transfer_curve.py --csv build/int1-transfer.csv \
		--corners tt,ss_hot,ss_cold,ff_cold,ff_hot_lowv $(TRANSFER_LOG)

# TEST-MODE EXIT AND OVERRANGE RECOVERY
# test_exit counts its 32 + 128 cycles from the clk fall that takes the fall of test. overrange
# holds xin = +0.9 for 64 cycles and averages from 32 cycles after the return to +0.5.
RUNS ?= build/runs
SIM_JOBS ?= 3
SIM_VIEW ?=
EXIT_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
OVERRANGE_CORNERS ?= ss_cold,ff_cold

.PHONY: test-exit overrange modulator-unchopped
test-exit:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/pamsd.toml test_exit --corner $(EXIT_CORNERS) --at xin=0.5 -j $(SIM_JOBS) \
		$(SIM_VIEW) --out $(RUNS)/test-exit | tee $(RUNS)/test-exit.log

overrange:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/pamsd.toml overrange --corner $(OVERRANGE_CORNERS) -j $(SIM_JOBS) \
		$(SIM_VIEW) --out $(RUNS)/overrange | tee $(RUNS)/overrange.log

# UNCHOPPED MODE
# chop low holds OTA1's chopper in state 0. --samples 0 leaves out the mismatch row, which would
# otherwise run its samples at tt too.
modulator-unchopped:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/pamsd.toml modulator --corner tt --at xin=0 --at chop=0 --samples 0 \
		$(SIM_VIEW) --out $(RUNS)/modulator-unchopped | tee $(RUNS)/modulator-unchopped.log

# LONG RECORDS
# 4,360 cycles from reset with a -6 dBFS 250 Hz sine at each corner, and the model on the same
# input. Each run takes about two and a half hours on one core.
LONG_CORNERS ?= tt,ss_hot,ss_cold,ff_cold

.PHONY: long-records
long-records:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/pamsd.toml long_record --corner $(LONG_CORNERS) --samples 0 -j 4 \
		$(SIM_VIEW) --out $(RUNS)/long-records | tee $(RUNS)/long-records.log
