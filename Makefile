# =============================================================================
# Makefile: netlists, controller and tests of the retention SRAM
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SUBLEAVES := $(basename $(notdir $(wildcard xschem/*.sym)))
CELLS     := $(filter-out $(SUBLEAVES),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlists count read-path crossings test check clean
.DELETE_ON_ERROR:

all: deps
	@$(MAKE) --no-print-directory netlists ctrl layout

# Python packages and patch where the machine lacks them; the EDA tools and
# the kit are the machine's own.
deps:
	@python3 -c "import numpy, pytest, klayout" 2>/dev/null || python3 -m pip install -q numpy pytest klayout
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

# A leaf with a symbol is drawn inside another leaf, and xschem writes its
# subcircuit into that leaf's netlist. xschem exits 1 with no netlist where
# HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch $(SUBLEAVES:%=xschem/%.sym) $(SUBLEAVES:%=xschem/%.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$<
	@grep -q '^.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------
-include make/ctrl.mk
-include make/flow.mk
-include make/layout.mk
-include make/rules.mk
-include make/wake.mk

# -----------------------------------------------------------------------------
# Figures while designing
# -----------------------------------------------------------------------------
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

count: netlists ctrl
	python3 tools/device_count.py sram16x16 spice/*.spice build/netlist/*.spice build/ctrl/sram_ctrl.spice $(KIT_CELLS)

# The trim search at the typical corner. signoff sim exits 1 where a row is
# missed, which is for make check to judge, so only a run that left no
# figures fails here.
read-path: all
	@rm -rf build/read_path
	-signoff sim -j 1 signoff/sram16x16.toml trim --corner tt --at vdd=1.2 --at temp=25 --out build/read_path > build/read_path.log 2>&1
	python3 tools/read_path.py build/read_path.log

# Shortest bench of each block at the crossings of the ranges, outside CI.
# The trim bench runs at these crossings in CI (rows at ss_cold at 85 C and
# at ff_hot at 1.08 V). The passive corners are left out, because signoff
# sim sets temperature and supply at a corner but not its resistor and
# capacitor corners.
CROSSINGS      := ss_cold:temp=85 ff_hot:vdd=1.08 ff_hot:temp=-40
CROSSING_BENCH := bitcell_snm sa_offset macro_wake

crossings: all
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$corner-$$(echo $$at | tr '=.' '__'); \
	  echo "crossing $$corner at $$at"; \
	  signoff sim signoff/sram16x16.toml $(CROSSING_BENCH) --corner $$corner --at $$at --samples 0 \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	  grep -v '^Not a sign-off' build/crossings/$$name.log; \
	done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q tests

# The configurations run side by side, so the short ones fill the cores that
# the first and longest leaves idle at its end. The first prints as it runs;
# each other one's log is printed whole once it has ended. Any failure fails
# the target.
check: test layout-rules
	@mkdir -p build/check
	@first=$(firstword $(CONFIGS)); \
	for config in $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	echo "signoff run $$first"; signoff run $$first; status=$$?; wait; \
	for config in $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------
# The PNG files in doc/ are made from a whole sign-off run of sram16x16; the
# committed ones come from the CI run of 031b2cd. Needs matplotlib.
PLOT_RUN ?= build/signoff/sram16x16/spec

.PHONY: plots
plots:
	python3 tools/datasheet_plots.py $(PLOT_RUN) doc
