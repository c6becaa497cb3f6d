# Every block's shortest bench and the modulator at the crossings of crossings/crossings.toml,
# outside CI. A row judged there prints its verdict beside the figures.
RUNS ?= build/runs
SIM_JOBS ?= 3
# The drawn cells run extracted. SIM_VIEW=--schematic runs the schematics instead.
SIM_VIEW ?=
CROSSINGS ?= ff_hot_lowv,ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc
CROSSING_BENCHES := clkgen_timing comparator_decision dacsel_check switch_ron bias_op follower_step

.PHONY: block-crossings modulator-crossings
block-crossings:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(SIM_JOBS) \
		$(SIM_VIEW) --out $(RUNS)/block-crossings | tee $(RUNS)/block-crossings.log

# the R6 case, a 0.9 V input sample at ss_cold, runs with the crossings
modulator-crossings:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim crossings/crossings.toml modulator --corner $(CROSSINGS) --at xin=-0.5,0.5 --samples 0 \
		-j $(SIM_JOBS) $(SIM_VIEW) --out $(RUNS)/modulator-crossings | tee $(RUNS)/modulator-crossings.log
	$(SIGNOFF) sim signoff/pamsd.toml modulator --corner ss_cold --at xin=0.75 --samples 0 \
		-j $(SIM_JOBS) $(SIM_VIEW) --out $(RUNS)/modulator-r6 | tee $(RUNS)/modulator-r6.log
