# CLOSED LOOP
# The loop bench at the typical corner, both rates, through the sign-off tool. Each rate that
# settles leaves its lock transient in its run folder, which is copied into doc/. signoff sim
# exits non-zero when any row it prints is missed, so the exit status here is lock_tt's alone,
# read from the run's values: 0 only when the loop locked at both rates.
LOCK_OUT := build/lock
LOCK_RATES := tt fclk=533333000.0,tt fclk=800000000.0
LOCK_POLL := 10

.PHONY: lock

# signoff sim prints its table only at the end, so a loop in the shell reports each run as it
# starts (its command log appears) and as it ends (the bench prints its CPU seconds or fails).
lock: rtl requirements
	@mkdir -p build
	@echo "make lock: the loop bench at tt, both rates, about 15 minutes on 8 cores; the table follows at the end"
	@signoff sim signoff/sabrik.toml loop --corner tt --samples 0 --out $(LOCK_OUT) > $(LOCK_OUT).txt 2>&1 & \
	  simulation=$$!; started=""; ended=""; \
	  report() { \
	    for log in $(LOCK_OUT)/spec/*/*/command.log; do \
	      [ -f "$$log" ] || continue; \
	      folder=$$(dirname $$log); run=$$(basename $$folder); bench=$$(basename $$(dirname $$folder)); \
	      corner=$${run%%_*}; rate=$$(echo $$run | sed -n 's/.*fclk_\([0-9]*\)[0-9]\{6\}\..*/\1 MHz/p'); \
	      case " $$started " in *" $$bench/$$run "*) ;; *) \
	        echo "$$(date +%H:%M:%S) started $$bench at $$corner, $$rate: log $$log"; started="$$started $$bench/$$run";; \
	      esac; \
	      case " $$ended " in *" $$bench/$$run "*) continue;; esac; \
	      if grep -q "^cpu_s = " $$log || grep -q "bench failed" $$log || [ "$$1" = last ]; then \
	        cpu=$$(sed -n 's/^cpu_s = \(.*\)/\1 CPU s/p' $$log); \
	        echo "$$(date +%H:%M:%S) ended $$bench at $$corner, $$rate: $${cpu:-no CPU figure, see the log}"; \
	        ended="$$ended $$bench/$$run"; \
	      fi; \
	    done; \
	  }; \
	  while kill -0 $$simulation 2>/dev/null; do report; sleep $(LOCK_POLL); done; \
	  wait $$simulation; report last; \
	  cat $(LOCK_OUT).txt
	@for plot in $(LOCK_OUT)/spec/loop/*/lock.png; do \
	  [ -f "$$plot" ] || continue; \
	  rate=$$(basename $$(dirname $$plot) | sed 's/.*fclk_\([0-9][0-9][0-9]\).*/\1/'); \
	  cp $$plot doc/lock_tt_$${rate}.png; echo "wrote doc/lock_tt_$${rate}.png"; \
	done
	@awk -F, -v rates="$(LOCK_RATES)" ' \
	  BEGIN { wanted = split(rates, rate, ",") } \
	  $$1 == "lock_tt" && $$3 + 0 == 1 { locked[$$2] = 1 } \
	  END { for (i = 1; i <= wanted; i++) if (!(rate[i] in locked)) { print "lock_tt missed at " rate[i]; failed = 1 } \
	        if (!failed) print "lock_tt met at both rates"; exit failed }' $(LOCK_OUT)/spec/values.csv
