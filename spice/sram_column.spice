* =============================================================================
* sram_column.spice: one bit column, the drawn core
* =============================================================================
* Row 0 is farthest from the sense amplifier. This is the drawn column's
* schematic, so its bitline wire loads sit at the level above.

.include ../build/netlist/sram_bitcell.spice
.include ../build/netlist/sram_dummy_cell.spice
.include ../build/netlist/sram_precharge.spice
.include ../build/netlist/sram_write_driver.spice
.include ../build/netlist/sram_sense_amp.spice
.include ../build/netlist/sram_out_latch.spice

.subckt sram_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p d sae rst_n dq bl blb vdd vvp vss

* edge dummies
xdummy_top    vdd vss sram_dummy_cell
xdummy_bottom vdd vss sram_dummy_cell

* cells
xcell0  bl blb wl0  vdd vss sram_bitcell
xcell1  bl blb wl1  vdd vss sram_bitcell
xcell2  bl blb wl2  vdd vss sram_bitcell
xcell3  bl blb wl3  vdd vss sram_bitcell
xcell4  bl blb wl4  vdd vss sram_bitcell
xcell5  bl blb wl5  vdd vss sram_bitcell
xcell6  bl blb wl6  vdd vss sram_bitcell
xcell7  bl blb wl7  vdd vss sram_bitcell
xcell8  bl blb wl8  vdd vss sram_bitcell
xcell9  bl blb wl9  vdd vss sram_bitcell
xcell10 bl blb wl10 vdd vss sram_bitcell
xcell11 bl blb wl11 vdd vss sram_bitcell
xcell12 bl blb wl12 vdd vss sram_bitcell
xcell13 bl blb wl13 vdd vss sram_bitcell
xcell14 bl blb wl14 vdd vss sram_bitcell
xcell15 bl blb wl15 vdd vss sram_bitcell

* periphery
xprecharge bl blb pre_n vvp sram_precharge
xwrite     bl blb d we_p vvp vss sram_write_driver
xsense     bl blb sae q_n qb_n vvp vss sram_sense_amp
xlatch     q_n qb_n rst_n dq vvp vss sram_out_latch
.ends sram_column
