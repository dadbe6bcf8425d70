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

# Calibration clock moved against the LO by quarter periods, outside CI. Three runs at a
# time; doc/clock_delay.md lists every run, failed ones too. CLOCK_DELAY_CORNERS=tt
# leaves ff_hot out, and the table then says so.
CLOCK_DELAY_CORNERS ?= tt ff_hot
CLOCK_DELAYS_PS := 0 102 205 307
CLOCK_DELAY_DIR := build/clock_delay
CLOCK_DELAY_RUNS := $(foreach corner,$(CLOCK_DELAY_CORNERS),$(foreach delay,$(CLOCK_DELAYS_PS),$(CLOCK_DELAY_DIR)/$(corner)-$(delay).status))

.PHONY: clock_delay clock_delay_runs

clock_delay: all
	rm -rf $(CLOCK_DELAY_DIR)
	$(MAKE) -j 3 clock_delay_runs
	$(PYTHON) benches/clock_delay.py $(CLOCK_DELAY_DIR) > doc/clock_delay.md
	cat doc/clock_delay.md

clock_delay_runs: $(CLOCK_DELAY_RUNS)

# the status file holds the exit status of signoff sim, so a failed run still reaches the table
$(CLOCK_DELAY_DIR)/%.status:
	@mkdir -p $(CLOCK_DELAY_DIR)
	signoff sim signoff/bagel.toml system --corner $(firstword $(subst -, ,$*)) \
	    --at clock_delay_ps=$(lastword $(subst -, ,$*)) --out $(CLOCK_DELAY_DIR)/$* -j 1 \
	    > $(CLOCK_DELAY_DIR)/$*.log 2>&1; echo $$? > $@

# Each block's shortest bench at the crossing corners, three runs at a time, outside CI;
# doc/crossings.md keeps every verdict, misses too. The clock-delay run belongs to the same set.
.PHONY: crossings
crossings: all clock_delay
	$(PYTHON) crossings/run.py > build/crossings.md
	mv build/crossings.md doc/crossings.md
	cat doc/crossings.md

# Both overlap modes over LO drive, cascode and switch width, outside CI. A point BENCH/VARIANT@DBM
# runs one bench on the schematic at tt in a copy of the project with benches/variants/VARIANT.patch
# applied (present: none) and the LO at DBM; three runs at a time, the longest first (about 166
# CPU-minutes in all). The status file holds the exit status of the copy, the patch and signoff sim,
# so a point that fails still reaches the table; the time file holds the CPU and wall seconds of
# signoff sim. OVERLAP_MAP_NOTE names the tree that the runs came from.
OVERLAP_MAP_DIR := build/overlap_map
OVERLAP_MAP_NOTE ?=
OVERLAP_MAP_POINTS := $(addprefix gate_transfer/,present@12 present@10 switch_40um@10 switch_10um@10 \
    attempt_1@6 attempt_3@6 no_cascode@10 no_cascode@6 present@6 attempt_2@6) \
    $(addprefix noise_modes/,present@10 switch_10um@10 no_cascode@6 present@6)

.PHONY: overlap_map overlap_map_runs

overlap_map:
	rm -rf $(OVERLAP_MAP_DIR)
	$(MAKE) -j 3 overlap_map_runs
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) benches/overlap_map.py $(OVERLAP_MAP_DIR) doc --note "$(OVERLAP_MAP_NOTE)"

overlap_map_runs: $(OVERLAP_MAP_POINTS:%=$(OVERLAP_MAP_DIR)/%/status)

$(OVERLAP_MAP_DIR)/%/status:
	@rm -rf $(@D) && mkdir -p $(@D)/tree
	( tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(@D)/tree && \
	  mkdir -p $(@D)/tree/build && ln -s $(CURDIR)/build/gds $(CURDIR)/build/extracted $(@D)/tree/build/ && \
	  variant=$(firstword $(subst @, ,$(notdir $*))) && \
	  { [ $$variant = present ] || patch -p1 -d $(@D)/tree < benches/variants/$$variant.patch; } && \
	  cd $(@D)/tree && /usr/bin/time -f '%U %S %e' -o ../time signoff sim signoff/bagel.toml \
	      $(patsubst %/,%,$(dir $*)) --corner tt --schematic --at lo_dbm=$(lastword $(subst @, ,$*)) -j 1 \
	      --out ../run ) > $(@D)/log 2>&1; echo $$? > $(@D)/status
