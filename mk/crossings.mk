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

# SUPPLY GRID
# The line bench at every crossing of 1.71, 1.8 and 1.89 V with -40, 25 and 125 C on typical, slow and fast
# transistors, each with its corner's resistors and capacitors, outside CI; doc/supply_grid.md is written
# from the runs' logs. The bench's other rows run at each point too, and their table stays in the run folder;
# code_window_hot names 800 MHz, so each point also runs once under that name, which doubles the time.
.PHONY: supply-grid

supply-grid:
	rm -rf build/supply_grid
	mkdir -p build
	-signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at vdd=1.71,1.8,1.89 \
	  --at temp=-40,25,125 -j 6 --out build/supply_grid > build/supply_grid.log 2>&1; \
	  echo "exit = $$?" >> build/supply_grid.log
	$(PYTHON) doc/supply_grid.py build/supply_grid
