// -----------------------------------------------------------------------------
// mcml_m2c_1.v: MCML-to-CMOS converter, function model
// -----------------------------------------------------------------------------
// Specified only for a complementary pair (A != A_N); Y is a CMOS output; VBN and VBP are
// bias rails.
`timescale 1ns/1ps
module mcml_m2c_1 (A, A_N, Y, VBN, VBP);
  input A, A_N, VBN, VBP;
  output Y;
  assign Y = A & ~A_N;
endmodule
