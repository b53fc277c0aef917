// -----------------------------------------------------------------------------
// chain_open_pin.v: a chain leaving a cell's input open
// -----------------------------------------------------------------------------
module chain_open_pin (in_p, in_n, on_p, on_n, out_p, out_n, vbn, vbp);
  input in_p, in_n, on_p, on_n, vbn, vbp;
  output out_p, out_n;
  mcml_buf_1 drive (.A(in_p), .Y(out_p), .Y_N(out_n), .VBN(vbn), .VBP(vbp));
endmodule
