// =============================================================================
// model_equations.sv: equations and timing of the model, printed
// =============================================================================

`timescale 1ns/1ps

module model_equations;

    logic        clk   = 1'b0;
    logic        ce    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'd0;
    logic [1:0]  trim  = 2'd0;
    logic        wake  = 1'b0;
    logic        rst_n = 1'b1;
    wire  [15:0] dout;
    wire         ready;

    real wake_time;
    real edge_time;
    real rst_data_rose;
    real rst_core_rose;
    real ready_rose = -1.0;
    real dout_moved = -1.0;
    logic data_first;

    sram16x16 #(
`include "timing.svh"
        .CORNER ("test")
    ) dut (
        .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim),
        .wake(wake), .rst_n(rst_n), .dout(dout), .ready(ready)
    );

    always #5 clk = ~clk;

    always @(posedge dut.rst_data_n) rst_data_rose = $realtime;
    always @(posedge dut.rst_core_n) begin
        rst_core_rose = $realtime;
        data_first    = dut.rst_data_n;
    end
    always @(posedge ready)          ready_rose    = $realtime;
    always @(dout)                   dout_moved    = $realtime;

    initial begin
        // Equations at each code
        for (int code = 0; code < 4; code++) begin
            trim = code;
            #0.1;
            $display("access_ns %0d = %0.4f", code, dut.access_ns);
            $display("split_mv %0d = %0.4f", code, dut.split_mv);
        end
        $display("leakage_na = %0.4f", dut.leakage_na);
        trim = 2'd2;
        #0.1;
        $display("wake_ns 1.0 = %0.4f", dut.wake_ns(1.0, 10.0));
        $display("wake_ns 6.25 = %0.4f", dut.wake_ns(6.25, 10.0));
        $display("wake_ns 6.5 = %0.4f", dut.wake_ns(6.5, 10.0));
        $display("wake_ns -3.5 = %0.4f", dut.wake_ns(-3.5, 10.0));

        // Release, 1 ns after a falling edge
        @(negedge clk);
        #1.0;
        wake = 1'b1;
        wake_time = $realtime;
        #20;
        $display("release_ns = %0.4f", ready_rose - wake_time);
        $display("data_ahead_ns = %0.4f", rst_core_rose - rst_data_rose);
        $display("data_first = %0d", data_first);

        // Write word 5, then read it at code 2
        @(negedge clk);
        ce = 1'b1; we = 1'b1; addr = 4'd5; din = 16'hBEEF;
        @(negedge clk);
        we = 1'b0;
        @(posedge clk);
        edge_time = $realtime;
        #4;
        $display("read_ns = %0.4f", dout_moved - edge_time);
        $display("dout = %0d", dout);
        $finish;
    end

endmodule
