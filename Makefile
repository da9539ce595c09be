PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check signoff clean

all: rtl

include $(sort $(wildcard mk/*.mk))

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-lint rtl-cosim

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
