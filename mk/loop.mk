# CLOSED LOOP
# The loop bench at the typical corner, both rates, through the sign-off tool. Each rate that
# settles leaves its lock transient in its run folder, which is copied into doc/. signoff sim
# exits non-zero when any row it prints is missed, so the exit status here is lock_tt's alone,
# read from the run's values: 0 only when the loop locked at both rates.
LOCK_OUT := build/lock
LOCK_RATES := tt fclk=533333000.0,tt fclk=800000000.0

.PHONY: lock

lock: rtl requirements
	mkdir -p build
	-signoff sim signoff/sabrik.toml loop --corner tt --samples 0 --out $(LOCK_OUT) > $(LOCK_OUT).txt; \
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
