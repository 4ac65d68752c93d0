* =============================================================================
* sram_row_decoder.spice: predecoders and row NOR3 gates
* =============================================================================

.include ../build/netlist/sram_predecode.spice
.include ../build/netlist/sram_row_nor.spice

.subckt sram_row_decoder addr_q3 addr_q2 addr_q1 addr_q0 row_en_n
+ wlx0 wlx1 wlx2 wlx3 wlx4 wlx5 wlx6 wlx7 wlx8 wlx9 wlx10 wlx11 wlx12 wlx13 wlx14 wlx15 vvp vss

* predecode
xlow  addr_q1 addr_q0 p0_low_n p1_low_n p2_low_n p3_low_n vvp vss sram_predecode
xhigh addr_q3 addr_q2 p0_high_n p1_high_n p2_high_n p3_high_n vvp vss sram_predecode

* predecoded line wire, four NOR3 inputs each
xwire_low0  p0_low_n  vss cparasitic c=3f
xwire_low1  p1_low_n  vss cparasitic c=3f
xwire_low2  p2_low_n  vss cparasitic c=3f
xwire_low3  p3_low_n  vss cparasitic c=3f
xwire_high0 p0_high_n vss cparasitic c=3f
xwire_high1 p1_high_n vss cparasitic c=3f
xwire_high2 p2_high_n vss cparasitic c=3f
xwire_high3 p3_high_n vss cparasitic c=3f

* row gates
xrow0  p0_low_n p0_high_n row_en_n wlx0  vvp vss sram_row_nor
xrow1  p1_low_n p0_high_n row_en_n wlx1  vvp vss sram_row_nor
xrow2  p2_low_n p0_high_n row_en_n wlx2  vvp vss sram_row_nor
xrow3  p3_low_n p0_high_n row_en_n wlx3  vvp vss sram_row_nor
xrow4  p0_low_n p1_high_n row_en_n wlx4  vvp vss sram_row_nor
xrow5  p1_low_n p1_high_n row_en_n wlx5  vvp vss sram_row_nor
xrow6  p2_low_n p1_high_n row_en_n wlx6  vvp vss sram_row_nor
xrow7  p3_low_n p1_high_n row_en_n wlx7  vvp vss sram_row_nor
xrow8  p0_low_n p2_high_n row_en_n wlx8  vvp vss sram_row_nor
xrow9  p1_low_n p2_high_n row_en_n wlx9  vvp vss sram_row_nor
xrow10 p2_low_n p2_high_n row_en_n wlx10 vvp vss sram_row_nor
xrow11 p3_low_n p2_high_n row_en_n wlx11 vvp vss sram_row_nor
xrow12 p0_low_n p3_high_n row_en_n wlx12 vvp vss sram_row_nor
xrow13 p1_low_n p3_high_n row_en_n wlx13 vvp vss sram_row_nor
xrow14 p2_low_n p3_high_n row_en_n wlx14 vvp vss sram_row_nor
xrow15 p3_low_n p3_high_n row_en_n wlx15 vvp vss sram_row_nor
.ends sram_row_decoder
