// -----------------------------------------------------------------------------
// mcml_c2m_1.v: CMOS-to-MCML converter, function model
// -----------------------------------------------------------------------------
// A is a CMOS input (0 / VDD), Y and Y_N are MCML outputs; VBN and VBP are bias rails.
`timescale 1ns/1ps
module mcml_c2m_1 (A, Y, Y_N, VBN, VBP);
  input A, VBN, VBP;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;
endmodule
