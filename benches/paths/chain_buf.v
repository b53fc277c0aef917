// -----------------------------------------------------------------------------
// chain_buf.v: three buffers in a row, pairs carried straight
// -----------------------------------------------------------------------------
module chain_buf (in_p, in_n, on_p, on_n, out_p, out_n, vbn, vbp);
  input in_p, in_n, on_p, on_n, vbn, vbp;
  output out_p, out_n;
  wire d_p, d_n, s1_p, s1_n, s2_p, s2_n;

  // driver
  mcml_buf_1 drive (.A(in_p), .A_N(in_n), .Y(d_p), .Y_N(d_n), .VBN(vbn), .VBP(vbp));

  // chain
  mcml_buf_1 u1 (.A(d_p), .A_N(d_n), .Y(s1_p), .Y_N(s1_n), .VBN(vbn), .VBP(vbp));
  mcml_buf_1 u2 (.A(s1_p), .A_N(s1_n), .Y(s2_p), .Y_N(s2_n), .VBN(vbn), .VBP(vbp));
  mcml_buf_1 u3 (.A(s2_p), .A_N(s2_n), .Y(out_p), .Y_N(out_n), .VBN(vbn), .VBP(vbp));
endmodule
