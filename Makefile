# BAGEL build and checks
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/bagel*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl setup test check system signoff clean

all: rtl

rtl:
	$(MAKE) -C rtl

# pytest is the only package that the machine image lacks
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet pytest

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done; \
	echo "== signoff/pending"; cat signoff/pending

check: test signoff

# main job: power-up, calibration and a downconverted tone on the worst seed, at typical
system: all
	signoff sim signoff/bagel.toml system --corner tt

clean:
	$(MAKE) -C rtl clean
	rm -rf build
