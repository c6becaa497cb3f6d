# Clock generator, comparator and DAC select at the corners, outside CI
SIGNOFF ?= signoff
CLOCKING_CONFIG ?= signoff/pamsd.toml
CLOCKING_CORNERS ?= tt ss_hot ss_cold ff_cold
CLOCKING_OUT ?= build/clocking
# clkgen also runs at the fast, hot, low-supply crossing, where its post-test flip-flops once
# changed state within one time step (doc/notes.rst)
CLKGEN_CONFIG ?= crossings/crossings.toml
CLKGEN_CORNERS ?= $(CLOCKING_CORNERS) ff_hot_lowv

.PHONY: clkgen-corners comparator-corners comparator-levels dacsel-corners

clkgen-corners: $(CLOCKING_OUT)/table.awk
	$(call clocking_corners,clkgen_timing,$(CLKGEN_CONFIG),$(CLKGEN_CORNERS))

comparator-corners: $(CLOCKING_OUT)/table.awk
	$(call clocking_corners,comparator_decision,$(CLOCKING_CONFIG),$(CLOCKING_CORNERS))

comparator-levels: $(CLOCKING_OUT)/table.awk
	$(call clocking_corners,comparator_levels,$(CLOCKING_CONFIG),$(CLOCKING_CORNERS))

dacsel-corners: $(CLOCKING_OUT)/table.awk
	$(call clocking_corners,dacsel_check,$(CLOCKING_CONFIG),$(CLOCKING_CORNERS))

# RUN ONE BENCH AT EVERY CORNER
# Arguments are the bench, the configuration and the corners. Figures go to BENCH.txt as "corner
# name value", a failed run as "corner FAILED first line of its output", and BENCH.rst holds the
# table for doc/clocking.rst. The target fails after the table is written if any corner failed.
define clocking_corners
	@rm -f $(CLOCKING_OUT)/$(1).txt
	@for corner in $(3); do \
		echo "== $(1) $$corner"; \
		log=$(CLOCKING_OUT)/$(1).$$corner.log; \
		if $(SIGNOFF) sim $(2) $(1) --corner $$corner > $$log 2>&1; then \
			grep -E '^[a-z0-9_]+ = [^ ]+$$' build/signoff/$(basename $(notdir $(2))).sim.$(1)/spec/$(1)/$$corner/run.log \
				| awk -v corner=$$corner '{ print corner, $$1, $$3 }' >> $(CLOCKING_OUT)/$(1).txt; \
		else \
			echo "$$corner FAILED $$(head -1 $$log)" >> $(CLOCKING_OUT)/$(1).txt; \
		fi; \
	done
	@awk -v corners="$(3)" -f $(CLOCKING_OUT)/table.awk $(CLOCKING_OUT)/$(1).txt > $(CLOCKING_OUT)/$(1).rst
	@cat $(CLOCKING_OUT)/$(1).rst
	@! grep -q '^[a-z_]* FAILED ' $(CLOCKING_OUT)/$(1).txt
endef

# RST TABLE, ONE COLUMN A CORNER
define clocking_table
BEGIN { count = split(corners, column, " ") }
$$2 == "FAILED" { failed[$$1] = $$0; next }
{
	if (!($$2 in seen)) { seen[$$2] = 1; order[++rows] = $$2 }
	value[$$2, $$1] = $$3
}
END {
	rule = "=========================="
	for (c = 1; c <= count; c++) rule = rule "  ============"
	print rule
	line = sprintf("%-26s", "Figure")
	for (c = 1; c <= count; c++) line = line sprintf("  %-12s", column[c])
	sub(/ +$$/, "", line)
	print line
	print rule
	for (r = 1; r <= rows; r++) {
		line = sprintf("%-26s", order[r])
		for (c = 1; c <= count; c++) {
			cell = ((order[r], column[c]) in value) ? value[order[r], column[c]] : "failed"
			line = line sprintf("  %-12s", cell)
		}
		sub(/ +$$/, "", line)
		print line
	}
	print rule
	for (c = 1; c <= count; c++) if (column[c] in failed) print "\n" failed[column[c]]
}
endef

$(CLOCKING_OUT)/table.awk: mk/clocking.mk | $(CLOCKING_OUT)
	$(file >$@,$(clocking_table))

$(CLOCKING_OUT):
	mkdir -p $@
