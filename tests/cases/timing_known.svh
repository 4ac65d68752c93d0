// =============================================================================
// timing_known.svh: round figures for the model's equation test
// =============================================================================

.T_CLK_ROW_NS    (0.5),
.T_ROW_WL_NS     (0.25),
.T_SE0_NS        (0.3),
.T_SE1_NS        (0.4),
.T_SE2_NS        (0.6),
.T_SE3_NS        (0.9),
.T_SENSE_OUT_NS  (0.7),
.SPLIT_MV_PER_NS (1000.0),
.T_RELEASE_NS    (4.0),
.I_CELL_NA       (1.0),
.I_DUMMY_NA      (0.5),
.I_HEADER_P_NA   (20.0),
.I_HEADER_C_NA   (7.0),
.I_ALWAYS_ON_NA  (3.0),
