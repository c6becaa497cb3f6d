LOGIC_DIR := build/logic
FLOW_DIR := build/flow

.PHONY: logic flow

# BOTH TESTBENCHES
logic:
	@mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) $(PYTHON) benches/logic/logic_bench.py

# ORFS RUN OF THE TEST LOGIC
flow:
	flow/run_flow.sh $(FLOW_DIR)
