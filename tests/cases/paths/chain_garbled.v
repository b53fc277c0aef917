// -----------------------------------------------------------------------------
// chain_garbled.v: a chain with a statement that is no declaration or instance
// -----------------------------------------------------------------------------
module chain_garbled (in_p, in_n, on_p, on_n, out_p, out_n, vbn, vbp);
  input in_p, in_n, on_p, on_n, vbn, vbp;
  output out_p, out_n;
  assign out_p = in_p;
  mcml_buf_1 drive (.A(in_p), .A_N(in_n), .Y(out_p), .Y_N(out_n), .VBN(vbn), .VBP(vbp));
endmodule
