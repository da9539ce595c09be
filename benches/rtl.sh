#!/usr/bin/env bash
# Controller bench in Icarus: the self-checking bench around its behavioural line, then the reset test.
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"
sources=$(printf "$root/rtl/%s " sync2.sv clock_gate.sv ref_watchdog.sv lock_detect.sv dll_fsm.sv regs.sv sabrik_ctrl.sv)
iverilog -g2012 -o bench.vvp $sources "$root/tests/rtl/sabrik_ctrl_tb.sv"
vvp -n bench.vvp > bench.log
grep -E '^(cases_run|failures) = [0-9]+$' bench.log
[ "$(grep -cE '^(cases_run|failures) = [0-9]+$' bench.log)" = 2 ] || { echo "the bench printed no counts"; exit 1; }

# LOCK TIMES
grep -E '^(lock_cycles_worst|relock_cycles_worst|bias_wait_cycles) = [0-9.]+$' bench.log
[ "$(grep -cE '^(lock_cycles_worst|relock_cycles_worst) = [0-9]+$' bench.log)" = 2 ] || { echo "the bench printed no lock times"; exit 1; }

iverilog -g2012 -o reset.vvp $sources "$root/tests/rtl/sabrik_ctrl_reset_tb.sv"
vvp -n reset.vvp > reset.log
grep -E '^unknown_outputs = [0-9]+$' reset.log || { echo "the reset test printed no count"; exit 1; }

# CPU TIME OF THE CHILDREN
times > times.txt
tail -1 times.txt | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.2f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }'
