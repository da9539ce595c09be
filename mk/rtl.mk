# CONTROLLER RTL
RTL_SOURCES := $(addprefix rtl/,sync2.sv clock_gate.sv ref_watchdog.sv lock_detect.sv dll_fsm.sv regs.sv sabrik_ctrl.sv)
RTL_COSIM := build/rtl/sabrik_ctrl_cosim.so
RTL_BENCH := tests/rtl/sabrik_ctrl_tb.sv
RTL_RESET := tests/rtl/sabrik_ctrl_reset_tb.sv
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator

.PHONY: rtl rtl-test rtl-lint rtl-bench rtl-bench-verilator rtl-reset rtl-cosim

rtl: $(RTL_COSIM)

# vlnggen names the library after the .v file among its arguments, so the
# wrapper is passed through a .v link (Verilator parses it as SystemVerilog).
$(RTL_COSIM): $(RTL_SOURCES) rtl/sabrik_ctrl_cosim.sv
	rm -rf build/rtl/vlnggen
	mkdir -p build/rtl/vlnggen
	ln -s $(abspath rtl/sabrik_ctrl_cosim.sv) build/rtl/vlnggen/sabrik_ctrl_cosim.v
	cd build/rtl/vlnggen && ngspice vlnggen -- --top-module sabrik_ctrl_cosim \
	  $(abspath $(RTL_SOURCES)) sabrik_ctrl_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/rtl/vlnggen/sabrik_ctrl_cosim.so || { cat build/rtl/vlnggen/vlnggen.log; exit 1; }
	mv build/rtl/vlnggen/sabrik_ctrl_cosim.so $@

rtl-test: rtl-lint rtl-bench rtl-reset rtl-bench-verilator rtl-cosim

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module sabrik_ctrl_cosim $(RTL_SOURCES) rtl/sabrik_ctrl_cosim.sv

# Each run prints its figures, and fails unless its own count is zero.
rtl-bench: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/bench.vvp $(RTL_SOURCES) $(RTL_BENCH)
	$(VVP) -n build/rtl/bench.vvp > build/rtl/bench.log; cat build/rtl/bench.log
	grep -q '^failures = 0$$' build/rtl/bench.log

rtl-reset: $(RTL_SOURCES) $(RTL_RESET)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/reset.vvp $(RTL_SOURCES) $(RTL_RESET)
	$(VVP) -n build/rtl/reset.vvp > build/rtl/reset.log; cat build/rtl/reset.log
	grep -q '^unknown_outputs = 0$$' build/rtl/reset.log

rtl-bench-verilator: $(RTL_SOURCES) $(RTL_BENCH)
	rm -rf build/rtl/verilator
	$(VERILATOR) --binary --timing -j 2 --timescale 1ps/1ps -Wno-ZERODLY --Mdir build/rtl/verilator \
	  --top-module sabrik_ctrl_tb -o bench $(RTL_SOURCES) $(RTL_BENCH) > build/rtl/verilator.log 2>&1 \
	  || { cat build/rtl/verilator.log; exit 1; }
	build/rtl/verilator/bench > build/rtl/bench_verilator.log; \
	  sed -n 's/^\(cases_run\|failures\) = /verilator.\1 = /p' build/rtl/bench_verilator.log
	grep -q '^failures = 0$$' build/rtl/bench_verilator.log

rtl-cosim: $(RTL_COSIM)
	ngspice -b tests/rtl/cosim_smoke.cir > build/rtl/cosim.log 2>&1; status=$$?; \
	  grep '^cosim\.' build/rtl/cosim.log; exit $$status
