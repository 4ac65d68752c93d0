// =============================================================================
// tiny.v: hand-written gate netlist for the SPICE converter tests
// =============================================================================

module tiny(clk, en, d, rst_n, q, gclk, q_copy);
  input clk;
  wire clk;
  input en;
  wire en;
  input [1:0] d;
  wire [1:0] d;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  output gclk;
  wire gclk;
  output q_copy;
  wire q_copy;
  wire _0_;
  wire gate;
  sg13g2_dfrbpq_1 flop (
    .CLK(clk),
    .D(d[1]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_nor2b_1 _1_ (
    .A(en),
    .B_N(1'h1),
    .Y(_0_)
  );
  sg13g2_lgcp_1 \clock.gate  (
    .CLK(clk),
    .GATE(gate),
    .GCLK(gclk)
  );
  assign gate = _0_;
  assign q_copy = q[0];
  assign q[1] = 1'b0;
endmodule
