// =============================================================================
// timing_tt.svh: placeholder figures of the timed model at tt
// =============================================================================
// These are placeholder figures read from the CI run of 031b2cd, to be
// replaced by the model bench's table. Access at code 2 (1.839 ns) is the
// trim bench's at tt (README section 4), and release (3.24 ns) is macro_wake's
// at tt, -40 C (doc/solver.rst 2.7), as no 25 C point was run. The split of
// the access into its stages comes from the waveforms of trim and macro_rw at
// tt in the CI run of 15ef5de, whose read path is that of 031b2cd: clock to
// row_en_n 0.69 ns, row_en_n to wl0 0.29 ns, wl0 to sae 0.111, 0.171 and
// 0.214 ns at codes 1 to 3, sae to the slower dout bit 0.688 ns. Code 0 never
// ran at tt, so its delay is one step of 60 ps below code 1.
// SPLIT_MV_PER_NS is the split at code 2 (160.2 mV) over its development time.
// The records hold leakage only at ff_hot (467.7 nA), so the leakage lines
// are ff_hot figures: 9.4 nA a header unit (7 and 3 units), the 16.6 nA of
// clamp gate current as the always-on part, no current in the dummy cells,
// whose devices have every terminal on vss, and the rest shared over the
// 256 cells.

.T_CLK_ROW_NS    (0.690),
.T_ROW_WL_NS     (0.290),
.T_SE0_NS        (0.341),
.T_SE1_NS        (0.401),
.T_SE2_NS        (0.461),
.T_SE3_NS        (0.504),
.T_SENSE_OUT_NS  (0.688),
.SPLIT_MV_PER_NS (937.0),
.T_RELEASE_NS    (3.24),
.I_CELL_NA       (1.395),
.I_DUMMY_NA      (0.0),
.I_HEADER_P_NA   (65.8),
.I_HEADER_C_NA   (28.2),
.I_ALWAYS_ON_NA  (16.6),
