# =============================================================================
# flow.mk: stock OpenROAD flow of the sram_ctrl access controller
# =============================================================================

FLOW_BUILD := build/flow

.PHONY: flow

# Routed controller, its violations and its slack at the slow and fast
# corners, in build/flow
flow:
	bash flow/run.sh $(FLOW_BUILD)
