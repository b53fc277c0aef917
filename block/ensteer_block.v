// -----------------------------------------------------------------------------
// ensteer_block.v: routed block of MCML cells beside kit cells
// -----------------------------------------------------------------------------
// Structural: the flow takes it as its synthesised netlist (Ensteer architecture, section 6).
module ensteer_block (in_p, in_n, en_p, en_n, lclk_p, lclk_n, out_p, out_n, VBN, VBP, clk,
                      rst_n, d, q);
  input in_p, in_n, en_p, en_n, lclk_p, lclk_n, VBN, VBP, clk, rst_n, d;
  output out_p, out_n, q;
  wire p0, n0, p1, n1, p2, n2, p3, n3, p4, n4;
  wire d1, q0, qn0;

  // MCML cluster: buffers, an AND2 and a latch in a chain, the pairs carried straight through
  mcml_buf_1 ub0 (.A(in_p), .A_N(in_n), .Y(p0), .Y_N(n0), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub1 (.A(p0), .A_N(n0), .Y(p1), .Y_N(n1), .VBN(VBN), .VBP(VBP));
  mcml_and2_1 ua0 (.A(p1), .A_N(n1), .B(en_p), .B_N(en_n), .Y(p2), .Y_N(n2), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub2 (.A(p2), .A_N(n2), .Y(p3), .Y_N(n3), .VBN(VBN), .VBP(VBP));
  mcml_dlat_1 ul0 (.D(p3), .D_N(n3), .CLK(lclk_p), .CLK_N(lclk_n), .Q(p4), .Q_N(n4), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub3 (.A(p4), .A_N(n4), .Y(out_p), .Y_N(out_n), .VBN(VBN), .VBP(VBP));

  // CMOS beside it: a registered path on the CMOS ports.
  sg13g2_buf_1 cb0 (.A(d), .X(d1));
  sg13g2_dfrbp_1 cr0 (.CLK(clk), .RESET_B(rst_n), .D(d1), .Q(q0), .Q_N(qn0));
  sg13g2_inv_2 ci0 (.A(q0), .Y(q));
endmodule
