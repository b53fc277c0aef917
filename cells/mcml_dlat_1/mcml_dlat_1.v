// -----------------------------------------------------------------------------
// mcml_dlat_1.v: MCML D-latch, function model
// -----------------------------------------------------------------------------
// Specified only for complementary pairs (D != D_N, CLK != CLK_N); VBN and VBP are bias rails.
`timescale 1ns/1ps
module mcml_dlat_1 (D, D_N, CLK, CLK_N, Q, Q_N, VBN, VBP);
  input D, D_N, CLK, CLK_N, VBN, VBP;
  output Q, Q_N;
  reg Q, Q_N;
  always @*
    if (CLK & ~CLK_N) begin
      Q = D & ~D_N;
      Q_N = D_N & ~D;
    end
endmodule
