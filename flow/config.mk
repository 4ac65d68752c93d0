# =============================================================================
# config.mk: stock flow settings of sram_ctrl on ihp-sg13g2
# =============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Design
export DESIGN_NAME   = sram_ctrl
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT)/rtl/sram_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/sram_ctrl.sdc

# Corners
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast

# Ports
# The ports are nets inside the macro, not pins of a block, so they get no
# port buffers.
export DONT_BUFFER_PORTS = 1

# Floorplan
# The stock power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, clocks included, so leaf
# clusters take 8 sinks at most. No register path runs between the flops on
# clk and those behind the write gate, so latency balancing would only delay
# addr_q and the access flop; it is turned off, and so are dummy loads.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -distance_between_buffers 100 \
                  -no_insertion_delay -dont_use_dummy_load

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export OR_SEED           = 1

# Fill
# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
