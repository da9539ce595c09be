PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check signoff clean requirements

all: rtl

# PYTHON PACKAGES
# Installed on first use, so both make lock and make check run on a fresh machine.
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

include $(sort $(wildcard mk/*.mk))

test: all requirements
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
