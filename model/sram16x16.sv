// =============================================================================
// sram16x16.sv: timed model of the retention SRAM macro
// =============================================================================

`timescale 1ns/1ps

module sram16x16 #(
    // Read path
    parameter real   T_CLK_ROW_NS    = -1.0,
    parameter real   T_ROW_WL_NS     = -1.0,
    parameter real   T_SE0_NS        = -1.0,
    parameter real   T_SE1_NS        = -1.0,
    parameter real   T_SE2_NS        = -1.0,
    parameter real   T_SE3_NS        = -1.0,
    parameter real   T_SENSE_OUT_NS  = -1.0,
    parameter real   SPLIT_MV_PER_NS = -1.0,

    // Wake
    parameter real   T_RELEASE_NS    = -1.0,

    // Power-down leakage
    parameter real   I_CELL_NA       = -1.0,
    parameter real   I_DUMMY_NA      = -1.0,
    parameter real   I_HEADER_P_NA   = -1.0,
    parameter real   I_HEADER_C_NA   = -1.0,
    parameter real   I_ALWAYS_ON_NA  = -1.0,

    // Corner of the figures, for messages
    parameter string CORNER          = ""
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [1:0]  trim,
    input  logic        wake,
    input  logic        rst_n,
    output logic [15:0] dout,
    output logic        ready
);

    // -------------------------------------------------------------------------
    // Pin rules and fixed figures
    // -------------------------------------------------------------------------
    localparam real T_WAKE_NS       = 6.25;   // wake to the first access edge
    localparam real T_RST_NS        = 2.0;    // rst_n rise to the first access edge
    localparam real T_RST_PULSE_NS  = 7.0;    // shortest rst_n pulse
    localparam real T_DATA_RESET_NS = 1.0;    // rst_data_n fall behind rst_core_n
    localparam real T_ENTRY_NS      = 2.0;    // wake fall to headers off

    localparam int  WORDS       = 16;
    localparam int  BITS        = 16;
    localparam int  CELLS       = WORDS * BITS;
    localparam int  DUMMY_CELLS = 2 * BITS + 36;   // two a column, 18 at each side of the array

    // Every figure must come from the include file of the corner
    initial begin
        if (T_CLK_ROW_NS < 0 || T_ROW_WL_NS < 0 || T_SENSE_OUT_NS < 0 || SPLIT_MV_PER_NS < 0)
            $fatal(1, "sram16x16: read-path figures missing for corner '%s'", CORNER);
        if (T_SE0_NS < 0 || T_SE1_NS < 0 || T_SE2_NS < 0 || T_SE3_NS < 0)
            $fatal(1, "sram16x16: sense-enable delays missing for corner '%s'", CORNER);
        if (T_SE0_NS < T_ROW_WL_NS)
            $fatal(1, "sram16x16: sae at code 0 ahead of the wordline for corner '%s'", CORNER);
        if (T_RELEASE_NS < 0)
            $fatal(1, "sram16x16: release time missing for corner '%s'", CORNER);
        if (I_CELL_NA < 0 || I_DUMMY_NA < 0 || I_HEADER_P_NA < 0 || I_HEADER_C_NA < 0 || I_ALWAYS_ON_NA < 0)
            $fatal(1, "sram16x16: leakage figures missing for corner '%s'", CORNER);
    end

    // =========================================================================
    // Equations
    // =========================================================================

    function automatic real sense_delay_ns(input logic [1:0] code);
        case (code)
            2'd0:    return T_SE0_NS;
            2'd1:    return T_SE1_NS;
            2'd2:    return T_SE2_NS;
            default: return T_SE3_NS;
        endcase
    endfunction

    // Bitline development, from the far wordline at 50% to sae at 50%
    function automatic real development_ns(input logic [1:0] code);
        return sense_delay_ns(code) - T_ROW_WL_NS;
    endfunction

    function automatic real access_at(input logic [1:0] code);
        return T_CLK_ROW_NS + T_ROW_WL_NS + development_ns(code) + T_SENSE_OUT_NS;
    endfunction

    function automatic real split_at(input logic [1:0] code);
        return SPLIT_MV_PER_NS * development_ns(code);
    endfunction

    // At the code on the trim pins, -1 while the code is unknown
    real access_ns;
    real split_mv;

    always_comb begin
        access_ns = $isunknown(trim) ? -1.0 : access_at(trim);
        split_mv  = $isunknown(trim) ? -1.0 : split_at(trim);
    end

    real leakage_na = CELLS * I_CELL_NA + DUMMY_CELLS * I_DUMMY_NA
                    + I_HEADER_P_NA + I_HEADER_C_NA + I_ALWAYS_ON_NA;

    // Wake to valid read data, for wake rising edge_ns ahead of a rising clock
    // edge (any value, taken modulo the period). The first access comes at the
    // first edge that is at least t_wake after wake and not ahead of release.
    function automatic real wake_ns(input real edge_ns, input real period_ns);
        real earliest;
        real first_edge;
        if (period_ns <= 0)
            $fatal(1, "sram16x16: wake_ns needs a positive clock period");
        earliest   = (T_RELEASE_NS > T_WAKE_NS) ? T_RELEASE_NS : T_WAKE_NS;
        first_edge = edge_ns + period_ns * $ceil((earliest - edge_ns) / period_ns);
        wake_ns = first_edge + access_ns;
    endfunction

    // =========================================================================
    // Power sequencer
    // =========================================================================
    // sram_power_ctrl releases the clamps and holds first, then rst_data_n,
    // then rst_core_n. Here the three come at one time step, in that order.
    logic awake;          // release_n low
    logic clamp_on;
    logic hold;
    logic run;
    logic rst_data_n;
    logic rst_core_n;
    logic rails_up;

    assign #(T_RELEASE_NS, 0) awake = (wake === 1'b1);
    assign #(0, T_ENTRY_NS)   rails_up = (wake === 1'b1);

    assign clamp_on = !awake;
    assign hold     = !awake;
    assign run      = awake && (rst_n === 1'b1);

    // A low pulse of run shorter than the data delay leaves rst_data_n high
    assign #(0, T_DATA_RESET_NS) rst_data_n = run;
    assign rst_core_n = run && rst_data_n;

    // =========================================================================
    // Controller
    // =========================================================================
    // The controller's rail is down while the headers are off, so its inputs
    // are unknown there and its clock-gate latches power up unknown.
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        row_go;
    logic        wr_go;
    logic        rd_go;

    sram_ctrl controller (
        .clk        (rails_up ? clk  : 1'bx),
        .ce         (rails_up ? ce   : 1'bx),
        .we         (rails_up ? we   : 1'bx),
        .addr       (rails_up ? addr : 4'bx),
        .din        (rails_up ? din  : 16'bx),
        .rst_n      (rst_core_n),
        .rst_data_n (rst_data_n),
        .addr_q     (addr_q),
        .din_q      (din_q),
        .row_go     (row_go),
        .wr_go      (wr_go),
        .rd_go      (rd_go)
    );

    // =========================================================================
    // Array
    // =========================================================================
    logic [BITS-1:0] word [WORDS];
    logic [BITS-1:0] latch_q;

    // Wordline open, or possibly open where a strobe is unknown
    wire write_open = (row_go !== 1'b0) && (wr_go !== 1'b0) && (clamp_on === 1'b0);
    wire read_open  = (row_go !== 1'b0) && (rd_go !== 1'b0) && (clamp_on === 1'b0);

    integer resets = 0;

    always @(negedge rst_core_n)
        resets = resets + 1;

    // Write
    // A write whose strobes end while the clock is still high was cut by a
    // reset or a power-down, and leaves its word unknown.
    always @(posedge write_open) begin : write
        logic [3:0] row;
        logic       whole;
        whole = (row_go === 1'b1) && (wr_go === 1'b1);
        #(T_CLK_ROW_NS);
        row = addr_q;
        wait (write_open === 1'b0);
        whole = whole && (clk === 1'b0);
        if ($isunknown(row))
            for (int w = 0; w < WORDS; w++) word[w] = 'x;
        else
            word[row] = whole ? din_q : 'x;
    end

    // Read
    // The output latch is set at sae, and only by a read whose strobes last
    // until then. A reset clears it.
    always @(posedge read_open) begin : read
        logic [3:0]      row;
        logic [BITS-1:0] data;
        logic [1:0]      code;
        integer          resets_at_edge;
        resets_at_edge = resets;
        code = trim;
        #(T_CLK_ROW_NS);
        row  = addr_q;
        data = $isunknown(row) ? 'x : word[row];
        #(sense_delay_ns(code));
        if (rd_go !== 1'b1 || row_go !== 1'b1 || $isunknown(code) || code !== trim)
            data = 'x;
        #(T_SENSE_OUT_NS);
        if (resets == resets_at_edge && rst_core_n === 1'b1)
            latch_q = data;
    end

    always begin
        wait (rst_core_n !== 1'b1);
        latch_q = '0;
        wait (rst_core_n === 1'b1);
    end

    // =========================================================================
    // Outputs
    // =========================================================================
    assign dout  = hold ? '0 : latch_q;
    assign ready = hold ? 1'b0 : rst_core_n;

    // =========================================================================
    // Pin rules
    // =========================================================================
    integer rule_breaks = 0;
    real    wake_rose   = -1.0e9;
    real    rst_rose    = -1.0e9;
    real    rst_fell    = -1.0e9;

    always @(posedge wake) wake_rose = $realtime;
    always @(posedge rst_n) begin
        rst_rose = $realtime;
        if (rst_rose - rst_fell < T_RST_PULSE_NS) begin
            rule_breaks = rule_breaks + 1;
            $display("sram16x16: rst_n pulse of %0.3f ns at %0.3f ns, shorter than %0.2f ns",
                     rst_rose - rst_fell, $realtime, T_RST_PULSE_NS);
        end
    end
    always @(negedge rst_n) rst_fell = $realtime;

    always @(posedge clk)
        if (ce !== 1'b0 && wake === 1'b1) begin
            if ($realtime - wake_rose < T_WAKE_NS) begin
                rule_breaks = rule_breaks + 1;
                $display("sram16x16: access at %0.3f ns, %0.3f ns after wake, inside t_wake",
                         $realtime, $realtime - wake_rose);
            end
            else if (rst_n !== 1'b1 || $realtime - rst_rose < T_RST_NS) begin
                rule_breaks = rule_breaks + 1;
                $display("sram16x16: access at %0.3f ns inside reset or t_rst", $realtime);
            end
        end

endmodule
