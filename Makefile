PYTHON ?= python3
SIGNOFF ?= signoff
# nproc alone follows OMP_NUM_THREADS, which is 1 for ngspice
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
XIN ?= 0.25
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := circuits/cap_int1.sp circuits/cap_int2.sp

.PHONY: all netlists pytest signoff test demo pending clean

all: netlists layout

# GENERATED NETLISTS
netlists: $(GENERATED)

$(GENERATED) &: scripts/gen_caps.py
	$(PYTHON) scripts/gen_caps.py

# TESTS
pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; runs=; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
		runs="$$runs build/signoff/$$(basename $$config .toml)"; \
	done; \
	echo "== run time of each bench"; \
	$(PYTHON) scripts/bench_times.py $$runs || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# MAIN JOB
demo: all
	$(SIGNOFF) sim signoff/pamsd.toml modulator --corner tt --at xin=$(XIN) --samples 0

pending:
	@cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk
