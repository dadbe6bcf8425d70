# BAGEL build and checks
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/bagel*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl setup test check system signoff clean layout layout_rules extracted plots

all: rtl layout extracted

# drawn cells, each from its KLayout script; bagel_core draws the four blocks again inside itself
DRAWN := bagel_gm bagel_switch bagel_load bagel_trimdac bagel_core
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	klayout -zz -t -r $<

build/gds/bagel_core.gds: $(wildcard layout/bagel_*.py)

# Magic's extraction of the drawn core, its fingers merged, for the benches
extracted: build/extracted/bagel_core.merged.spice

build/extracted/bagel_core.merged.spice: build/gds/bagel_core.gds layout/merge_fingers.py spice/bagel_core.spice
	signoff extract signoff/bagel_core.toml bagel_core
	$(PYTHON) layout/merge_fingers.py build/extracted/bagel_core.spice $@

# the datasheet's plots from the last whole run; matplotlib only draws them, outside CI
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) doc/plots.py build/signoff/bagel/spec doc

# the kit's LU.b and wide-line spacing rules, by the project's own script
layout_rules: layout
	@set -e; for cell in $(DRAWN); do \
	    echo "== layout rules $$cell"; \
	    klayout -b -r layout/check_rules.py -rd gds=build/gds/$$cell.gds; \
	done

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

check: test layout_rules signoff

# main job: power-up, calibration and a downconverted tone on the worst seed, at typical
system: all
	signoff sim signoff/bagel.toml system --corner tt

clean:
	$(MAKE) -C rtl clean
	rm -rf build

# Calibration clock moved against the LO by quarter periods, outside CI. Two runs at a
# time; doc/clock_delay.md lists every run, failed ones too. CLOCK_DELAY_CORNERS=tt
# leaves ff_hot out, and the table then says so.
CLOCK_DELAY_CORNERS ?= tt ff_hot
CLOCK_DELAYS_PS := 0 102 205 307
CLOCK_DELAY_DIR := build/clock_delay
CLOCK_DELAY_RUNS := $(foreach corner,$(CLOCK_DELAY_CORNERS),$(foreach delay,$(CLOCK_DELAYS_PS),$(CLOCK_DELAY_DIR)/$(corner)-$(delay).status))

.PHONY: clock_delay clock_delay_runs

clock_delay: all
	rm -rf $(CLOCK_DELAY_DIR)
	$(MAKE) -j 2 clock_delay_runs
	$(PYTHON) benches/clock_delay.py $(CLOCK_DELAY_DIR) > doc/clock_delay.md
	cat doc/clock_delay.md

clock_delay_runs: $(CLOCK_DELAY_RUNS)

# the status file holds the exit status of signoff sim, so a failed run still reaches the table
$(CLOCK_DELAY_DIR)/%.status:
	@mkdir -p $(CLOCK_DELAY_DIR)
	signoff sim signoff/bagel.toml system --corner $(firstword $(subst -, ,$*)) \
	    --at clock_delay_ps=$(lastword $(subst -, ,$*)) --out $(CLOCK_DELAY_DIR)/$* -j 1 \
	    > $(CLOCK_DELAY_DIR)/$*.log 2>&1; echo $$? > $@

# Each block's shortest bench at the crossing corners, outside CI; doc/crossings.md keeps
# every verdict, misses too. The clock-delay run belongs to the same set.
.PHONY: crossings
crossings: all clock_delay
	$(PYTHON) crossings/run.py > build/crossings.md
	mv build/crossings.md doc/crossings.md
	cat doc/crossings.md
