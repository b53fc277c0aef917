// Ensteer routed block (Ensteer architecture, section 6): every MCML row cell, in one
// abutting cluster so that the bias tracks join, with kit cells on the block's CMOS ports.
// Structural: the flow takes it as its synthesised netlist.
module ensteer_block (in_p, in_n, out_p, out_n, VBN, VBP, clk, rst_n, d, q);
  input in_p, in_n, VBN, VBP, clk, rst_n, d;
  output out_p, out_n, q;
  wire p0, n0, p1, n1, p2, n2;
  wire d1, q0, qn0;

  // MCML cluster: a chain of four buffers, the pairs carried straight through.
  mcml_buf_1 ub0 (.A(in_p), .A_N(in_n), .Y(p0), .Y_N(n0), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub1 (.A(p0), .A_N(n0), .Y(p1), .Y_N(n1), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub2 (.A(p1), .A_N(n1), .Y(p2), .Y_N(n2), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub3 (.A(p2), .A_N(n2), .Y(out_p), .Y_N(out_n), .VBN(VBN), .VBP(VBP));

  // CMOS beside it: a registered path on the CMOS ports.
  sg13g2_buf_1 cb0 (.A(d), .X(d1));
  sg13g2_dfrbp_1 cr0 (.CLK(clk), .RESET_B(rst_n), .D(d1), .Q(q0), .Q_N(qn0));
  sg13g2_inv_2 ci0 (.A(q0), .Y(q));
endmodule
