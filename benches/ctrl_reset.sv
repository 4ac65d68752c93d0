// =============================================================================
// ctrl_reset.sv: unknown outputs after reset and after wake
// =============================================================================

`timescale 1ns/1ps

module ctrl_reset;

    localparam real PERIOD_NS     = 10.0;
    localparam real T_WAKE_NS     = 6.25;
    localparam real RST_PULSE_NS  = 7.0;
    localparam real POWER_DOWN_NS = 200.0;
    localparam real PHASE_STEP_NS = 0.5;
    localparam real SAMPLE_NS     = 0.001;   // after a change, past its delta cycles

    logic        clk   = 1'b0;
    logic        ce    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'd0;
    logic [1:0]  trim  = 2'd2;
    logic        wake  = 1'b0;
    logic        rst_n = 1'b0;
    wire  [15:0] dout;
    wire         ready;

    sram16x16 #(
`include "timing.svh"
        .CORNER ("tt")
    ) dut (
        .clk   (clk),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .trim  (trim),
        .wake  (wake),
        .rst_n (rst_n),
        .dout  (dout),
        .ready (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // =========================================================================
    // Watch
    // =========================================================================
    // dout and ready are judged from the first release on, the controller's
    // outputs from each release to the next power-down entry.
    bit     judging_pins = 1'b0;
    bit     judging_core = 1'b0;
    integer unknown      = 0;
    integer samples      = 0;

    task automatic judge(input bit unknown_now, input string name);
        if (unknown_now) begin
            unknown = unknown + 1;
            $display("UNKNOWN at %0.3f ns: %s", $realtime, name);
        end
    endtask

    always @(dout, ready, dut.addr_q, dut.din_q, dut.row_go, dut.wr_go, dut.rd_go, clk,
             judging_pins, judging_core) begin
        #(SAMPLE_NS);
        samples = samples + 1;
        if (judging_pins) begin
            judge($isunknown(dout),  "dout");
            judge($isunknown(ready), "ready");
        end
        if (judging_core) begin
            judge($isunknown(dut.addr_q), "addr_q");
            judge($isunknown(dut.din_q),  "din_q");
            judge($isunknown(dut.row_go), "row_go");
            judge($isunknown(dut.wr_go),  "wr_go");
            judge($isunknown(dut.rd_go),  "rd_go");
        end
    end

    // =========================================================================
    // Steps
    // =========================================================================
    task automatic cycle(input logic enable, input logic write, input int address, input logic [15:0] data);
        @(negedge clk);
        ce   = enable;
        we   = write;
        addr = address;
        din  = data;
        @(posedge clk);
        @(negedge clk);
        ce = 1'b0;
    endtask

    // the controller is judged from release, the pins from the first one on
    task automatic wake_up(input real offset_ns);
        @(negedge clk);
        #(offset_ns);
        wake = 1'b1;
        #(dut.T_RELEASE_NS);
        judging_pins = 1'b1;
        judging_core = 1'b1;
        #(T_WAKE_NS + PERIOD_NS);
    endtask

    task automatic power_down();
        @(posedge clk);
        #(1.0);
        judging_core = 1'b0;
        wake = 1'b0;
        #(POWER_DOWN_NS);
    endtask

    // the shortest pulse, from offset_ns after a rising edge
    task automatic reset_pulse(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        rst_n = 1'b0;
        #(RST_PULSE_NS);
        rst_n = 1'b1;
        #(PERIOD_NS);
    endtask

    task automatic traffic();
        cycle(1'b1, 1'b1, 4'd9, 16'hC3A5);
        cycle(1'b1, 1'b0, 4'd9, 16'h0000);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================
    initial begin
        // Power-up, wake in a high phase, then a reset in each phase
        #(3 * PERIOD_NS);
        rst_n = 1'b1;
        wake_up(PERIOD_NS / 2 + 1.0);
        traffic();
        reset_pulse(1.0);
        traffic();
        reset_pulse(6.0);
        traffic();

        // Power-down after traffic, then wake at every phase of the clock
        for (int step = 0; step < PERIOD_NS / PHASE_STEP_NS; step++) begin
            power_down();
            wake_up(step * PHASE_STEP_NS);
            traffic();
        end

        // Reset held across a power-down
        rst_n = 1'b0;
        power_down();
        wake_up(2.0);
        rst_n = 1'b1;
        #(PERIOD_NS);
        traffic();

        $display("ctrl_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
