// =============================================================================
// sram_ctrl.sv: access controller of the retention SRAM
// =============================================================================

module sram_ctrl (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        rst_n,
    input  logic        rst_data_n,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        row_go,
    output logic        wr_go,
    output logic        rd_go
);

    logic qual;
    logic access_clk;
    logic write_clk;
    logic read_clk;

    // Access qualifier
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) qual <= 1'b0;
        else        qual <= 1'b1;

    // Clock gates
    // The gates latch ce and we while clk is low, so the enables need no flop.
    sg13g2_lgcp_1 access_gate (.GCLK(access_clk), .GATE(ce),        .CLK(clk));
    sg13g2_lgcp_1 write_gate  (.GCLK(write_clk),  .GATE(ce & we),   .CLK(clk));
    sg13g2_lgcp_1 read_gate   (.GCLK(read_clk),   .GATE(ce & ~we),  .CLK(clk));

    // Strobes
    // The gate latches have no reset and can power up open, so every strobe
    // is qualified with the reset flop.
    assign row_go = access_clk & qual;
    assign wr_go  = write_clk & qual;
    assign rd_go  = read_clk & qual;

    // Address and data registers
    // din_q is clocked by the write gate, so it loads only for a write and the
    // write-driver gates, which couple into the bitlines, hold still during a
    // read. A load enable would put 16 multiplexers on vvc that switch with
    // din at every falling edge.
    always_ff @(posedge clk or negedge rst_data_n)
        if (!rst_data_n) addr_q <= '0;
        else             addr_q <= addr;

    always_ff @(posedge write_clk or negedge rst_data_n)
        if (!rst_data_n) din_q <= '0;
        else             din_q <= din;

endmodule
