* =============================================================================
* sram16x16.spice: 16 x 16 retention SRAM macro top
* =============================================================================
* The bit column comes from the bench, schematic or extracted.

.include sram_rows.spice
.include ../build/netlist/sram_strobes.spice
.include ../build/netlist/sram_se_delay.spice
.include ../build/netlist/sram_dout.spice
.include ../build/netlist/sram_header.spice
.include ../build/netlist/sram_decap.spice
.include ../build/netlist/sram_power_ctrl.spice
.include ../build/ctrl/sram_ctrl.spice

.subckt sram16x16 clk ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ trim1 trim0 wake rst_n
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ ready vdd vddl vss

* -----------------------------------------------------------------------------
* Power control and gated rails
* -----------------------------------------------------------------------------
xpower wake rst_n vvp vvc hdr_n dis clamp_on hold rst_core_n rst_data_n vdd vss sram_power_ctrl

* periphery header, 7 x 20 um: about 43 ohm at fs_hot, so the rail's 26 pF
* ramps with a time constant near 1.1 ns (95% within 6 ns of wake), at
* about 9.4 nA off a unit at ff_hot
xheader_p0 vdd vvp hdr_n sram_header
xheader_p1 vdd vvp hdr_n sram_header
xheader_p2 vdd vvp hdr_n sram_header
xheader_p3 vdd vvp hdr_n sram_header
xheader_p4 vdd vvp hdr_n sram_header
xheader_p5 vdd vvp hdr_n sram_header
xheader_p6 vdd vvp hdr_n sram_header

* controller header, 3 x 20 um
xheader_c0 vddl vvc hdr_n sram_header
xheader_c1 vddl vvc hdr_n sram_header
xheader_c2 vddl vvc hdr_n sram_header

* decoupling, 20 units on vvp and 8 on vvc, so the dip as 16 sense amplifiers
* and outputs switch stays within 5% of vdd (DR11, doc/failures.rst 3.7)
xdecap_p0 vvp vss sram_decap
xdecap_p1 vvp vss sram_decap
xdecap_p2 vvp vss sram_decap
xdecap_p3 vvp vss sram_decap
xdecap_p4 vvp vss sram_decap
xdecap_p5 vvp vss sram_decap
xdecap_p6 vvp vss sram_decap
xdecap_p7 vvp vss sram_decap
xdecap_p8 vvp vss sram_decap
xdecap_p9 vvp vss sram_decap
xdecap_p10 vvp vss sram_decap
xdecap_p11 vvp vss sram_decap
xdecap_p12 vvp vss sram_decap
xdecap_p13 vvp vss sram_decap
xdecap_p14 vvp vss sram_decap
xdecap_p15 vvp vss sram_decap
xdecap_p16 vvp vss sram_decap
xdecap_p17 vvp vss sram_decap
xdecap_p18 vvp vss sram_decap
xdecap_p19 vvp vss sram_decap
xdecap_c0 vvc vss sram_decap
xdecap_c1 vvc vss sram_decap
xdecap_c2 vvc vss sram_decap
xdecap_c3 vvc vss sram_decap
xdecap_c4 vvc vss sram_decap
xdecap_c5 vvc vss sram_decap
xdecap_c6 vvc vss sram_decap
xdecap_c7 vvc vss sram_decap

* -----------------------------------------------------------------------------
* Controller and strobes
* -----------------------------------------------------------------------------
xctrl clk ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ rst_core_n rst_data_n addr_q3 addr_q2 addr_q1 addr_q0
+ din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8 din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+ row_go wr_go rd_go vvc vss sram_ctrl

xstrobes row_go wr_go rd_go sae pre_n row_en_n we_p se_go vvp vss sram_strobes
xsense_delay se_go trim1 trim0 sae vvp vss sram_se_delay

* strobe wires across 16 columns
xwire_pre   pre_n    vss cparasitic c=10f
xwire_we    we_p     vss cparasitic c=10f
xwire_sae   sae      vss cparasitic c=10f
xwire_row   row_en_n vss cparasitic c=8f

* -----------------------------------------------------------------------------
* Rows
* -----------------------------------------------------------------------------
xrows addr_q3 addr_q2 addr_q1 addr_q0 row_en_n clamp_on
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvp vss sram_rows

* -----------------------------------------------------------------------------
* Columns, bit 15 to bit 0
* -----------------------------------------------------------------------------
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q15 sae rst_core_n dq15 bl15 blb15 vdd vvp vss sram_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q14 sae rst_core_n dq14 bl14 blb14 vdd vvp vss sram_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q13 sae rst_core_n dq13 bl13 blb13 vdd vvp vss sram_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q12 sae rst_core_n dq12 bl12 blb12 vdd vvp vss sram_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q11 sae rst_core_n dq11 bl11 blb11 vdd vvp vss sram_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q10 sae rst_core_n dq10 bl10 blb10 vdd vvp vss sram_column
xcolumn9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q9 sae rst_core_n dq9 bl9 blb9 vdd vvp vss sram_column
xcolumn8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q8 sae rst_core_n dq8 bl8 blb8 vdd vvp vss sram_column
xcolumn7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q7 sae rst_core_n dq7 bl7 blb7 vdd vvp vss sram_column
xcolumn6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q6 sae rst_core_n dq6 bl6 blb6 vdd vvp vss sram_column
xcolumn5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q5 sae rst_core_n dq5 bl5 blb5 vdd vvp vss sram_column
xcolumn4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q4 sae rst_core_n dq4 bl4 blb4 vdd vvp vss sram_column
xcolumn3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q3 sae rst_core_n dq3 bl3 blb3 vdd vvp vss sram_column
xcolumn2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q2 sae rst_core_n dq2 bl2 blb2 vdd vvp vss sram_column
xcolumn1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q1 sae rst_core_n dq1 bl1 blb1 vdd vvp vss sram_column
xcolumn0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_p din_q0 sae rst_core_n dq0 bl0 blb0 vdd vvp vss sram_column

* dummy columns
xdummy_left0  vdd vss sram_dummy_cell
xdummy_left1  vdd vss sram_dummy_cell
xdummy_left2  vdd vss sram_dummy_cell
xdummy_left3  vdd vss sram_dummy_cell
xdummy_left4  vdd vss sram_dummy_cell
xdummy_left5  vdd vss sram_dummy_cell
xdummy_left6  vdd vss sram_dummy_cell
xdummy_left7  vdd vss sram_dummy_cell
xdummy_left8  vdd vss sram_dummy_cell
xdummy_left9  vdd vss sram_dummy_cell
xdummy_left10 vdd vss sram_dummy_cell
xdummy_left11 vdd vss sram_dummy_cell
xdummy_left12 vdd vss sram_dummy_cell
xdummy_left13 vdd vss sram_dummy_cell
xdummy_left14 vdd vss sram_dummy_cell
xdummy_left15 vdd vss sram_dummy_cell
xdummy_left16 vdd vss sram_dummy_cell
xdummy_left17 vdd vss sram_dummy_cell
xdummy_right0  vdd vss sram_dummy_cell
xdummy_right1  vdd vss sram_dummy_cell
xdummy_right2  vdd vss sram_dummy_cell
xdummy_right3  vdd vss sram_dummy_cell
xdummy_right4  vdd vss sram_dummy_cell
xdummy_right5  vdd vss sram_dummy_cell
xdummy_right6  vdd vss sram_dummy_cell
xdummy_right7  vdd vss sram_dummy_cell
xdummy_right8  vdd vss sram_dummy_cell
xdummy_right9  vdd vss sram_dummy_cell
xdummy_right10 vdd vss sram_dummy_cell
xdummy_right11 vdd vss sram_dummy_cell
xdummy_right12 vdd vss sram_dummy_cell
xdummy_right13 vdd vss sram_dummy_cell
xdummy_right14 vdd vss sram_dummy_cell
xdummy_right15 vdd vss sram_dummy_cell
xdummy_right16 vdd vss sram_dummy_cell
xdummy_right17 vdd vss sram_dummy_cell

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
xdout15 dq15 hold dout15 vvp vss sram_dout
xdout14 dq14 hold dout14 vvp vss sram_dout
xdout13 dq13 hold dout13 vvp vss sram_dout
xdout12 dq12 hold dout12 vvp vss sram_dout
xdout11 dq11 hold dout11 vvp vss sram_dout
xdout10 dq10 hold dout10 vvp vss sram_dout
xdout9  dq9  hold dout9  vvp vss sram_dout
xdout8  dq8  hold dout8  vvp vss sram_dout
xdout7  dq7  hold dout7  vvp vss sram_dout
xdout6  dq6  hold dout6  vvp vss sram_dout
xdout5  dq5  hold dout5  vvp vss sram_dout
xdout4  dq4  hold dout4  vvp vss sram_dout
xdout3  dq3  hold dout3  vvp vss sram_dout
xdout2  dq2  hold dout2  vvp vss sram_dout
xdout1  dq1  hold dout1  vvp vss sram_dout
xdout0  dq0  hold dout0  vvp vss sram_dout
xready rst_core_n hold ready vvp vss sram_dout
.ends sram16x16
