// -----------------------------------------------------------------------------
// ensteer_block.v: routed block of MCML cells beside kit cells
// -----------------------------------------------------------------------------
// Structural: the flow takes it as its synthesised netlist (Ensteer architecture, section 6).
module ensteer_block (din, gate, en_p, en_n, lclk_p, lclk_n, dout, VBN, VBP, clk, rst_n, d, q);
  input din, gate, en_p, en_n, lclk_p, lclk_n, VBN, VBP, clk, rst_n, d;
  output dout, q;
  wire p0, n0, p1, n1, p2, n2, p3, n3, p4, n4, p5, n5;
  wire dl, da, y, yb;
  wire d1, q0, qn0;

  // CMOS in: a kit latch and buffer abut the CMOS-to-MCML converter
  sg13g2_dlhq_1 cli (.D(din), .GATE(gate), .Q(dl));
  sg13g2_buf_1 cbi (.A(dl), .X(da));
  mcml_c2m_1 uc0 (.A(da), .Y(p0), .Y_N(n0), .VBN(VBN), .VBP(VBP));

  // MCML cluster: buffers, an AND2 and a latch in a chain, the pairs carried straight through
  mcml_buf_1 ub0 (.A(p0), .A_N(n0), .Y(p1), .Y_N(n1), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub1 (.A(p1), .A_N(n1), .Y(p2), .Y_N(n2), .VBN(VBN), .VBP(VBP));
  mcml_and2_1 ua0 (.A(p2), .A_N(n2), .B(en_p), .B_N(en_n), .Y(p3), .Y_N(n3), .VBN(VBN), .VBP(VBP));
  mcml_buf_1 ub2 (.A(p3), .A_N(n3), .Y(p4), .Y_N(n4), .VBN(VBN), .VBP(VBP));
  mcml_dlat_1 ul0 (.D(p4), .D_N(n4), .CLK(lclk_p), .CLK_N(lclk_n), .Q(p5), .Q_N(n5), .VBN(VBN), .VBP(VBP));

  // CMOS out: the MCML-to-CMOS converter abuts a kit buffer and latch
  mcml_m2c_1 um0 (.A(p5), .A_N(n5), .Y(y), .VBN(VBN), .VBP(VBP));
  sg13g2_buf_1 cbo (.A(y), .X(yb));
  sg13g2_dlhq_1 clo (.D(yb), .GATE(gate), .Q(dout));

  // CMOS beside it: a registered path on the CMOS ports.
  sg13g2_buf_1 cb0 (.A(d), .X(d1));
  sg13g2_dfrbp_1 cr0 (.CLK(clk), .RESET_B(rst_n), .D(d1), .Q(q0), .Q_N(qn0));
  sg13g2_inv_2 ci0 (.A(q0), .Y(q));
endmodule
