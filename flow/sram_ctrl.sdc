# =============================================================================
# sram_ctrl.sdc: timing constraints of the access controller
# =============================================================================

current_design sram_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set clk_period 10.0
set high_phase [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# 5% variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
set inputs [get_ports {ce we addr[*] din[*]}]

# The inputs change at the falling edge, half a period ahead of the rising
# edge that takes them. ce and we reach the clock gates, so this also times
# the gates' own setup and hold on GATE.
set_input_delay 0.0 -clock clk -clock_fall $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# The resets come from the always-on power sequencer and are released well
# ahead of the first edge (t_rst in the README), so recovery and removal
# are not timed.
set_false_path -from [get_ports {rst_n rst_data_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n rst_data_n}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
set strobes [get_ports {row_go wr_go rd_go}]
set address [get_ports {addr_q[*]}]
set data    [get_ports {din_q[*]}]

# Periphery gates and a wire across the 16 columns
set_load 0.010 [all_outputs]

# The strobes and addr_q start every access, so any delay the strobes gain
# adds to the read access and to the wake figure, which is 19.23 ns against
# 20 ns at ss_cold, 85 C. The netlist that the macro benches simulate
# reaches the strobes within 0.67 ns at the slow corner, so a budget of
# 1.2 ns keeps their gain inside the 0.77 ns left. addr_q shares the budget.
# Its lead on the delayed row enable is judged by macro_rw, not here.
set access_budget 1.2
set_output_delay [expr {$clk_period - $access_budget}] -max -clock clk $address
set_output_delay [expr {$clk_period - $access_budget}] -max -rise -clock clk $strobes

# The falling strobes end the access and start the precharge, which has
# the low phase. They get the same budget after the falling edge.
set_output_delay [expr {$high_phase - $access_budget}] -max -fall -clock clk $strobes

# A write keeps its wordline open for the whole high phase, and the write
# driver pulls a bitline below 10% in 0.5 ns at ss_cold. din_q settled by
# the middle of the high phase still leaves five times that.
set_output_delay [expr {$clk_period - $high_phase / 2}] -max -clock clk $data

# The previous access ended at the falling edge, so every output may change
# at once after the rising edge.
set_output_delay 0.0 -min -clock clk [all_outputs]
