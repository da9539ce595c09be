# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# The four corners run side by side, one ngspice thread each; doc/crossings.md is written from their tables.
CROSSING_CORNERS := slow_cold fast_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES ?= line ms strobe model
CROSSING_RUNS := $(addprefix build/crossings/,$(addsuffix /spec/table.md,$(CROSSING_CORNERS)))

.PHONY: crossings

crossings: rtl
	rm -rf build/crossings
	$(MAKE) -j4 $(CROSSING_RUNS)
	$(PYTHON) doc/crossings.py build/crossings $(CROSSING_CORNERS)

# A bench that fails at a crossing is a result too, so the run's status is kept in its log.
build/crossings/%/spec/table.md:
	mkdir -p build/crossings
	-signoff sim mk/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; echo "exit = $$?" >> build/crossings/$*.log
	@test -f $@ || { mkdir -p $(dir $@); echo "no table: see build/crossings/$*.log" > $@; }
