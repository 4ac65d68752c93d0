# =============================================================================
# layout.mk: drawn bit column of the SRAM
# =============================================================================

LAYOUT_BUILD   := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC          ?= magic

.PHONY: layout

layout: $(LAYOUT_BUILD)/sram_column.gds

$(LAYOUT_BUILD)/sram_column.gds: layout/sram_column.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/sram_column.tcl \
	    < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
	    || { cat $(LAYOUT_BUILD)/magic.log; exit 1; }
	@test -s $@ || { cat $(LAYOUT_BUILD)/magic.log; echo "no GDS written"; exit 1; }
