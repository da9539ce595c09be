# STROBE SWEEP
# Every code change moved across the whole DQS period, at several coarse codes, at the typical
# corner and both rates. It takes hours, so it is not part of CI. Each run covers a block of
# phases at one code and appends its figures to build/strobe_sweep.txt.
STROBE_SWEEP_OUT := build/strobe_sweep
STROBE_SWEEP_CODES ?= 1 4 8 14
STROBE_SWEEP_PHASES ?= 16
STROBE_SWEEP_BLOCK ?= 2

.PHONY: strobe-sweep

strobe-sweep:
	mkdir -p $(STROBE_SWEEP_OUT)
	: > $(STROBE_SWEEP_OUT).txt
	@for code in $(STROBE_SWEEP_CODES); do \
	  for first in $$(seq 0 $(STROBE_SWEEP_BLOCK) $$(($(STROBE_SWEEP_PHASES) - 1))); do \
	    echo "coarse $$code, phases $$first to $$(($$first + $(STROBE_SWEEP_BLOCK) - 1)) of $(STROBE_SWEEP_PHASES)" | tee -a $(STROBE_SWEEP_OUT).txt; \
	    STROBE_SWEEP_CODE=$$code STROBE_SWEEP_PHASES=$(STROBE_SWEEP_PHASES) STROBE_SWEEP_FIRST=$$first \
	      STROBE_SWEEP_COUNT=$(STROBE_SWEEP_BLOCK) signoff sim signoff/sabrik.toml strobe --corner tt --samples 0 \
	      --out $(STROBE_SWEEP_OUT)/coarse$${code}_phase$${first} | tee -a $(STROBE_SWEEP_OUT).txt; \
	  done; \
	done
