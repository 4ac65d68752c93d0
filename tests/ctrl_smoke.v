// =============================================================================
// ctrl_smoke.v: gate-level smoke testbench of sram_ctrl
// =============================================================================

`timescale 1ns/10ps

module ctrl_smoke;

    reg         clk = 1'b0;
    reg         ce = 1'b0;
    reg         we = 1'b0;
    reg  [3:0]  addr = 4'd0;
    reg  [15:0] din = 16'd0;
    reg         rst_n = 1'b0;
    reg         rst_data_n = 1'b0;
    wire [3:0]  addr_q;
    wire [15:0] din_q;
    wire        row_go, wr_go, rd_go;

    integer passed = 0;
    integer failed = 0;

    sram_ctrl dut (
        .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din),
        .rst_n(rst_n), .rst_data_n(rst_data_n),
        .addr_q(addr_q), .din_q(din_q),
        .row_go(row_go), .wr_go(wr_go), .rd_go(rd_go)
    );

    always #5 clk = ~clk;

    task check(input [2:0] strobes, input [3:0] addr_expected, input [15:0] din_expected);
        begin
            $display("%5.1f ns  row_go=%b wr_go=%b rd_go=%b addr_q=%h din_q=%h",
                     $realtime, row_go, wr_go, rd_go, addr_q, din_q);
            if ({row_go, wr_go, rd_go} === strobes && addr_q === addr_expected
                && din_q === din_expected)
                passed = passed + 1;
            else begin
                failed = failed + 1;
                $display("        expected strobes=%b addr_q=%h din_q=%h",
                         strobes, addr_expected, din_expected);
            end
        end
    endtask

    initial begin
        // Access held off by reset
        ce = 1'b1;
        we = 1'b1;
        #7  check(3'b000, 4'h0, 16'h0000);
        #5  ce = 1'b0;
        rst_n = 1'b1;
        rst_data_n = 1'b1;

        // Idle cycle
        #5  check(3'b000, 4'h0, 16'h0000);

        // Write
        #3  ce = 1'b1;
        we = 1'b1;
        addr = 4'h5;
        din = 16'ha5a5;
        #7  check(3'b110, 4'h5, 16'ha5a5);
        #4  check(3'b000, 4'h5, 16'ha5a5);

        // Read, din_q keeps the written word
        we = 1'b0;
        addr = 4'h9;
        din = 16'h0f0f;
        #5  check(3'b101, 4'h9, 16'ha5a5);

        // Deselected
        #5  ce = 1'b0;
        addr = 4'h3;
        #2  ce = 1'b1;
        #1  ce = 1'b0;
        #4  check(3'b000, 4'h3, 16'ha5a5);

        // Data reset
        rst_data_n = 1'b0;
        #1  check(3'b000, 4'h0, 16'h0000);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "ctrl_smoke failed");
        $finish;
    end

endmodule
