# =============================================================================
# Makefile: netlists, controller and tests of the retention SRAM
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard schematic/*.cell)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics test clean
.DELETE_ON_ERROR:

all: netlists ctrl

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
# Tests
# -----------------------------------------------------------------------------
test: all
	python3 -m pytest -q tests

clean:
	rm -rf build
