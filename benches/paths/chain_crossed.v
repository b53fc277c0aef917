// -----------------------------------------------------------------------------
// chain_crossed.v: inverting links, so each rail runs on both
// -----------------------------------------------------------------------------
module chain_crossed (in_p, in_n, on_p, on_n, out_p, out_n, vbn, vbp);
  input in_p, in_n, on_p, on_n, vbn, vbp;
  output out_p, out_n;
  wire d_p, d_n, e_p, e_n, s1_p, s1_n, s2_p, s2_n, s3_p, s3_n;

  // driver and enable
  mcml_buf_1 drive (.A(in_p), .A_N(in_n), .Y(d_p), .Y_N(d_n), .VBN(vbn), .VBP(vbp));
  mcml_buf_1 hold (.A(on_p), .A_N(on_n), .Y(e_p), .Y_N(e_n), .VBN(vbn), .VBP(vbp));

  // chain, each link after the first inverting
  mcml_buf_1 u1 (.A(d_p), .A_N(d_n), .Y(s1_p), .Y_N(s1_n), .VBN(vbn), .VBP(vbp));
  mcml_buf_1 u2 (.A(s1_n), .A_N(s1_p), .Y(s2_p), .Y_N(s2_n), .VBN(vbn), .VBP(vbp));
  mcml_and2_1 u3 (.A(s2_n), .A_N(s2_p), .B(e_p), .B_N(e_n), .Y(s3_p), .Y_N(s3_n), .VBN(vbn), .VBP(vbp));
  mcml_buf_1 u4 (.A(s3_n), .A_N(s3_p), .Y(out_p), .Y_N(out_n), .VBN(vbn), .VBP(vbp));
endmodule
