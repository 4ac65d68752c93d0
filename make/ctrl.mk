# =============================================================================
# ctrl.mk: build rules of the sram_ctrl access controller
# =============================================================================

CTRL_BUILD   := build/ctrl
CTRL_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB     := $(CTRL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS   := $(CTRL_KIT)/spice/sg13g2_stdcell.spice
CTRL_MODELS  := $(CTRL_KIT)/verilog/sg13g2_stdcell.v $(CTRL_KIT)/verilog/sg13g2_udp.v

YOSYS        ?= yosys
IVERILOG     ?= iverilog
VVP          ?= vvp
PYTHON       ?= python3

.PHONY: ctrl ctrl-smoke

ctrl: $(CTRL_BUILD)/sram_ctrl.spice

# Synthesis
# abc hangs when TMPDIR is a long path, so yosys runs with TMPDIR=/tmp.
$(CTRL_BUILD)/sram_ctrl.v: rtl/sram_ctrl.sv synth/synth.tcl $(CTRL_LIB)
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_BUILD)/yosys.log -c synth/synth.tcl

# SPICE netlist
$(CTRL_BUILD)/sram_ctrl.spice: $(CTRL_BUILD)/sram_ctrl.v tools/verilog_to_spice.py $(CTRL_CELLS)
	$(PYTHON) tools/verilog_to_spice.py --cells $(CTRL_CELLS) -o $@ $<

# Gate-level smoke test
# Icarus prints a "sorry" line for each unsupported specify path of the kit
# models, so its messages go to a log that is shown only on failure.
ctrl-smoke: $(CTRL_BUILD)/sram_ctrl.v tests/ctrl_smoke.v
	$(IVERILOG) -g2012 -o $(CTRL_BUILD)/ctrl_smoke.vvp tests/ctrl_smoke.v $< \
	    $(CTRL_MODELS) 2> $(CTRL_BUILD)/iverilog.log \
	    || { cat $(CTRL_BUILD)/iverilog.log; exit 1; }
	$(VVP) -n $(CTRL_BUILD)/ctrl_smoke.vvp

# Controller bench and reset test
# Both run the RTL inside the timed model with the figures of CTRL_TIMING,
# which the benches include as timing.svh.
CTRL_BENCH_DIR ?= build/ctrl_bench
CTRL_TIMING    ?= model/timing_tt.svh
CTRL_SOURCES   := model/sram16x16.sv rtl/sram_ctrl.sv

.PHONY: ctrl-bench

ctrl-bench:
	@mkdir -p $(CTRL_BENCH_DIR)
	@cp $(CTRL_TIMING) $(CTRL_BENCH_DIR)/timing.svh
	@for bench in ctrl_bench ctrl_reset; do \
	  $(IVERILOG) -g2012 -I $(CTRL_BENCH_DIR) -s $$bench -o $(CTRL_BENCH_DIR)/$$bench.vvp \
	    benches/$$bench.sv $(CTRL_SOURCES) $(CTRL_MODELS) 2> $(CTRL_BENCH_DIR)/$$bench.iverilog.log \
	    || { cat $(CTRL_BENCH_DIR)/$$bench.iverilog.log; exit 1; }; \
	done
	$(VVP) -n $(CTRL_BENCH_DIR)/ctrl_bench.vvp
	$(VVP) -n $(CTRL_BENCH_DIR)/ctrl_reset.vvp
