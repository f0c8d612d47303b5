# ============================================================================
# crossings.mk    block benches at the crossings of the ranges
# ============================================================================

CROSSINGS      := crossings/crossings.toml
CROSSINGS_OUT  := build/crossings
CROSSINGS_JOBS ?= 2

# benches that no row judges without mismatch samples
CROSSINGS_PRINTED := comp_offset clkgen_timing

.PHONY: crossings

# ----------------------------------------------------------------------------
# Shortest bench of each block at every crossing corner, outside CI
# ----------------------------------------------------------------------------
# signoff run skips a bench that no row reads, so comp_offset and clkgen_timing
# go through signoff sim at every corner of the configuration, and what they
# print is kept in sim.log. Both commands run to the end before either failure
# is reported, so one miss still leaves the whole table.
crossings: cells
	@mkdir -p $(CROSSINGS_OUT)
	@rm -f $(CROSSINGS_OUT)/table.md $(CROSSINGS_OUT)/values.csv \
		$(CROSSINGS_OUT)/run.log $(CROSSINGS_OUT)/sim.log
	@corners=$$(python3 -c 'import sys, tomllib; print(",".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSINGS)) \
		&& test -n "$$corners" \
		|| { echo "crossings: no corner could be read from $(CROSSINGS)" >&2; exit 1; }; \
	echo "signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS) --out $(CROSSINGS_OUT)/run"; \
	signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS) --out $(CROSSINGS_OUT)/run \
		> $(CROSSINGS_OUT)/run.log 2>&1; \
	run_status=$$?; \
	cat $(CROSSINGS_OUT)/run.log; \
	echo "signoff sim -j $(CROSSINGS_JOBS) $(CROSSINGS) $(CROSSINGS_PRINTED) --corner $$corners --samples 0 --out $(CROSSINGS_OUT)/sim"; \
	signoff sim -j $(CROSSINGS_JOBS) $(CROSSINGS) $(CROSSINGS_PRINTED) --corner $$corners \
		--samples 0 --out $(CROSSINGS_OUT)/sim > $(CROSSINGS_OUT)/sim.log 2>&1; \
	sim_status=$$?; \
	cat $(CROSSINGS_OUT)/sim.log; \
	cp $(CROSSINGS_OUT)/run/spec/table.md $(CROSSINGS_OUT)/run/spec/values.csv $(CROSSINGS_OUT)/ \
		|| { echo "crossings: signoff run left no table in $(CROSSINGS_OUT)/run/spec" >&2; exit 1; }; \
	echo "crossings: table in $(CROSSINGS_OUT)/table.md, printed figures in $(CROSSINGS_OUT)/sim.log"; \
	test $$run_status -eq 0 && test $$sim_status -eq 0 \
		|| { echo "crossings: failed (signoff run exit $$run_status, signoff sim exit $$sim_status)" >&2; exit 1; }
