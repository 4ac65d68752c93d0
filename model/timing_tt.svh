// =============================================================================
// timing_tt.svh: figures of the timed model at tt
// =============================================================================
// Copied from the timing.svh that benches/model.py wrote from its block runs
// in `signoff sim signoff/sram16x16.toml model --corner tt` (schematic blocks,
// extracted column, Yosys's controller netlist), outside CI. The model bench
// writes its own table at each corner in CI and reads no copy.
.I_ALWAYS_ON_NA  (7.48164),
.I_CELL_NA       (0.0277805),
.I_DUMMY_NA      (0.00120935),
.I_HEADER_C_NA   (0.3434),
.I_HEADER_P_NA   (0.801268),
.SPLIT_MV_PER_NS (963.728),
.T_CLK_ROW_NS    (0.691845),
.T_RELEASE_NS    (3.16822),
.T_ROW_WL_NS     (0.297298),
.T_SE0_NS        (0.335774),
.T_SE1_NS        (0.398174),
.T_SE2_NS        (0.462967),
.T_SE3_NS        (0.510832),
.T_SENSE_OUT_NS  (0.643262),
