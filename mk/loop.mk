# CLOSED LOOP
# The loop bench at the typical corner, both rates, through the sign-off tool. Each rate that
# settles leaves its lock transient in its run folder, which is copied into doc/.
LOCK_OUT := build/lock

.PHONY: lock

lock: rtl
	mkdir -p build
	signoff sim signoff/sabrik.toml loop --corner tt --samples 0 --out $(LOCK_OUT) > $(LOCK_OUT).txt; \
	  status=$$?; cat $(LOCK_OUT).txt; exit $$status
	@for plot in $(LOCK_OUT)/spec/loop/*/lock.png; do \
	  [ -f "$$plot" ] || continue; \
	  rate=$$(basename $$(dirname $$plot) | sed 's/.*fclk_\([0-9][0-9][0-9]\).*/\1/'); \
	  cp $$plot doc/lock_tt_$${rate}.png; echo "wrote doc/lock_tt_$${rate}.png"; \
	done
