# =============================================================================
# Makefile: netlists, controller and tests of the retention SRAM
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard schematic/*.cell)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics benches count read-path test check clean
.DELETE_ON_ERROR:

all: netlists ctrl benches

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------
schematics: $(CELLS:%=xschem/%.sch)
netlists: $(NETLISTS)

xschem/%.sch: schematic/%.cell tools/schematic.py
	python3 tools/schematic.py $< $@

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$<
	@grep -q '^.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------
-include make/ctrl.mk

# -----------------------------------------------------------------------------
# Whole-macro decks
# -----------------------------------------------------------------------------
BENCH_DECKS := benches/macro_rw.sp benches/macro_power.sp benches/macro_leakage.sp

benches: $(BENCH_DECKS)

$(BENCH_DECKS) &: benches/stimulus.py benches/sequence.py
	python3 benches/stimulus.py

# -----------------------------------------------------------------------------
# Figures while designing
# -----------------------------------------------------------------------------
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

count: netlists ctrl
	python3 tools/device_count.py sram16x16 spice/*.spice build/netlist/*.spice build/ctrl/sram_ctrl.spice $(KIT_CELLS)

read-path: all
	signoff sim signoff/sram16x16.toml trim --corner tt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
