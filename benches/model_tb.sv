// =============================================================================
// model_tb.sv: far-row reads and a wake-up on the timed model
// =============================================================================
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real T_WAKE_NS = 6.25;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [1:0]  trim = 2'(`TRIM_CODE);
    logic        wake = 1'b0;
    logic        rst_n = 1'b0;
    wire  [15:0] dout;
    wire         ready;

    integer failures = 0;
    real    access_one, access_zero, wake_time, wake_ns;

    sram16x16 #(
`include "timing.svh"
        .CORNER (`CORNER)
    ) dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // One access at the next rising edge, its inputs set at the falling edge before
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        ce   = 1'b1;
        we   = write;
        addr = address;
        din  = data;
        @(posedge clk);
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
    endtask

    // A read whose word differs from dout's: clock edge to the word on dout
    task automatic timed_read(input logic [3:0] address, input logic [15:0] word, output real delay);
        real edge_at;
        @(negedge clk);
        ce   = 1'b1;
        we   = 1'b0;
        addr = address;
        @(posedge clk);
        edge_at = $realtime;
        fork
            wait (dout === word);
            #(PERIOD_NS);
        join_any
        disable fork;
        if (dout !== word) begin
            failures += 1;
            delay = PERIOD_NS;
        end else begin
            delay = $realtime - edge_at;
        end
        @(negedge clk);
        ce = 1'b0;
    endtask

    initial begin
        // power-up
        #1.0 wake = 1'b1;
        #1.0 rst_n = 1'b1;
        wait (ready === 1'b1);
        repeat (2) @(posedge clk);

        // far row read as 1 and as 0
        access(1'b1, 4'd1, 16'h0000);
        access(1'b1, 4'd0, 16'hffff);
        timed_read(4'd0, 16'hffff, access_one);
        timed_read(4'd1, 16'h0000, access_zero);

        // power-down, then wake t_wake ahead of the edge that reads the far row
        @(negedge clk);
        wake = 1'b0;
        repeat (20) @(posedge clk);
        #(PERIOD_NS - T_WAKE_NS);
        wake = 1'b1;
        wake_time = $realtime;
        @(negedge clk);
        ce   = 1'b1;
        addr = 4'd0;
        @(posedge clk);
        fork
            wait (dout === 16'hffff);
            #(PERIOD_NS);
        join_any
        disable fork;
        if (dout !== 16'hffff) failures += 1;
        wake_ns = $realtime - wake_time;

        $display("model.access_ns = %0.4f", (access_one > access_zero) ? access_one : access_zero);
        $display("model.split_mv = %0.3f", dut.split_mv);
        $display("model.leakage_na = %0.3f", dut.leakage_na);
        $display("model.wake_ns = %0.4f", wake_ns);
        $display("model.failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs
    initial begin
        #5000;
        $display("model.failures = %0d", failures + 1000);
        $finish;
    end

endmodule
