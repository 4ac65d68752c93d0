# =============================================================================
# synth.tcl: Yosys synthesis of sram_ctrl onto sg13g2_stdcell
# =============================================================================

yosys -import

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir  build/ctrl
file mkdir $out_dir

# Read design
read_liberty -lib $liberty
read_verilog -sv rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl

# Generic synthesis
synth -top sram_ctrl -flatten

# Technology mapping
# The flop without Q_N is two transistors smaller than sg13g2_dfrbp_1.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_*
abc -liberty $liberty
opt_clean -purge

# Reports and netlist
check -assert
tee -o $out_dir/sram_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/sram_ctrl.v
