# =============================================================================
# rules.mk: LU.b and wide-metal spacing on the drawn column
# =============================================================================

RULES_GDS    := build/layout/sram_column.gds
RULES_REPORT := build/layout/sram_column.rules.txt

PYTHON       ?= python3

.PHONY: layout-rules

# The report is kept for sign-off, and the exit status of the check is
# passed on, so a violation or an unreadable GDS stops make.
layout-rules: $(RULES_GDS) layout/rules.py
	$(PYTHON) layout/rules.py $(RULES_GDS) > $(RULES_REPORT); status=$$?; cat $(RULES_REPORT); exit $$status
