// -----------------------------------------------------------------------------
// chain_unknown_cell.v: a chain naming a cell the library lacks
// -----------------------------------------------------------------------------
module chain_unknown_cell (in_p, in_n, on_p, on_n, out_p, out_n, vbn, vbp);
  input in_p, in_n, on_p, on_n, vbn, vbp;
  output out_p, out_n;
  wire d_p, d_n;
  mcml_buf_1 drive (.A(in_p), .A_N(in_n), .Y(d_p), .Y_N(d_n), .VBN(vbn), .VBP(vbp));
  mcml_or2_1 u1 (.A(d_p), .A_N(d_n), .B(on_p), .B_N(on_n), .Y(out_p), .Y_N(out_n), .VBN(vbn), .VBP(vbp));
endmodule
