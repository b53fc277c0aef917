// mcml_buf_1: MCML buffer, function model. Inputs are a complementary pair (A, A_N);
// the cell is specified only for A != A_N, where Y = A and Y_N = !A.
// VBN and VBP are the tail and load bias rails: analog levels with no logic function.
`timescale 1ns/1ps
module mcml_buf_1 (A, A_N, Y, Y_N, VBN, VBP);
  input A, A_N, VBN, VBP;
  output Y, Y_N;
  assign Y = A & ~A_N;
  assign Y_N = A_N & ~A;
endmodule
