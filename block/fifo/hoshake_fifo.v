// ---------------------------------------------------------------------------
// hoshake_fifo.v    Release 2 block: arbiter and four-stage FIFO
// ---------------------------------------------------------------------------
module hoshake_fifo (
  input  wire       reset_b,
  input  wire       r1,
  input  wire       r2,
  input  wire [7:0] d1,
  input  wire [7:0] d2,
  input  wire       aout,
  output wire       a1,
  output wire       a2,
  output wire       rout,
  output wire [7:0] q
);

  wire       m1, m2, g1, g2, req_n, req;
  wire       rin1, rin2, rin3, rin4;
  wire       rout1, rout2, rout3, rout4;
  wire       ain1, ain2, ain3, ain4;
  wire       en1, en2, en3, en4;
  wire [7:0] sel_n, sel, s1, s2, s3;

  // -------------------------------------------------------------------------
  // Arbiter
  // -------------------------------------------------------------------------

  // A client's mutex request is held by the first stage's AIN under its own
  // grant, so the request returns to zero once the stage has reset, and the
  // acknowledge falls only after the grant. A client that answers at once
  // therefore reaches the mutex only after its grant has fallen.
  sg13g2_a21o_1 u_hold1 (.A1(ain1), .A2(g1), .B1(r1), .X(m1));
  sg13g2_a21o_1 u_hold2 (.A1(ain1), .A2(g2), .B1(r2), .X(m2));

  hoshake_mutex2_1 u_mutex (.R1(m1), .R2(m2), .G1(g1), .G2(g2));

  // Acknowledge rises with the first stage's AIN under the grant and falls
  // with the grant
  hoshake_ac2p_1 u_ack1 (.A(g1), .P(ain1), .Q(a1));
  hoshake_ac2p_1 u_ack2 (.A(g2), .P(ain1), .Q(a2));

  // Request and data select. With both grants low the select is idle at
  // 8'h00, the value that the first latch passes between tokens.
  sg13g2_a22oi_1 u_req_n (.A1(g1), .A2(r1), .B1(g2), .B2(r2), .Y(req_n));
  sg13g2_inv_1   u_req   (.A(req_n), .Y(req));

  sg13g2_a22oi_1 u_select_n0 (.A1(g1), .A2(d1[0]), .B1(g2), .B2(d2[0]), .Y(sel_n[0]));
  sg13g2_inv_1   u_select0  (.A(sel_n[0]), .Y(sel[0]));
  sg13g2_a22oi_1 u_select_n1 (.A1(g1), .A2(d1[1]), .B1(g2), .B2(d2[1]), .Y(sel_n[1]));
  sg13g2_inv_1   u_select1  (.A(sel_n[1]), .Y(sel[1]));
  sg13g2_a22oi_1 u_select_n2 (.A1(g1), .A2(d1[2]), .B1(g2), .B2(d2[2]), .Y(sel_n[2]));
  sg13g2_inv_1   u_select2  (.A(sel_n[2]), .Y(sel[2]));
  sg13g2_a22oi_1 u_select_n3 (.A1(g1), .A2(d1[3]), .B1(g2), .B2(d2[3]), .Y(sel_n[3]));
  sg13g2_inv_1   u_select3  (.A(sel_n[3]), .Y(sel[3]));
  sg13g2_a22oi_1 u_select_n4 (.A1(g1), .A2(d1[4]), .B1(g2), .B2(d2[4]), .Y(sel_n[4]));
  sg13g2_inv_1   u_select4  (.A(sel_n[4]), .Y(sel[4]));
  sg13g2_a22oi_1 u_select_n5 (.A1(g1), .A2(d1[5]), .B1(g2), .B2(d2[5]), .Y(sel_n[5]));
  sg13g2_inv_1   u_select5  (.A(sel_n[5]), .Y(sel[5]));
  sg13g2_a22oi_1 u_select_n6 (.A1(g1), .A2(d1[6]), .B1(g2), .B2(d2[6]), .Y(sel_n[6]));
  sg13g2_inv_1   u_select6  (.A(sel_n[6]), .Y(sel[6]));
  sg13g2_a22oi_1 u_select_n7 (.A1(g1), .A2(d1[7]), .B1(g2), .B2(d2[7]), .Y(sel_n[7]));
  sg13g2_inv_1   u_select7  (.A(sel_n[7]), .Y(sel[7]));

  // -------------------------------------------------------------------------
  // Stage 1
  // -------------------------------------------------------------------------

  hoshake_dlym4_1 u_match1 (.A(req), .Y(rin1));

  hoshake_hbctl_1 u_ctl1 (.RIN(rin1), .AOUT(ain2), .RESET_B(reset_b),
                          .ROUT(rout1), .AIN(ain1), .EN(en1));

  sg13g2_dlhq_1 u_stage1_0 (.D(sel[0]), .GATE(en1), .Q(s1[0]));
  sg13g2_dlhq_1 u_stage1_1 (.D(sel[1]), .GATE(en1), .Q(s1[1]));
  sg13g2_dlhq_1 u_stage1_2 (.D(sel[2]), .GATE(en1), .Q(s1[2]));
  sg13g2_dlhq_1 u_stage1_3 (.D(sel[3]), .GATE(en1), .Q(s1[3]));
  sg13g2_dlhq_1 u_stage1_4 (.D(sel[4]), .GATE(en1), .Q(s1[4]));
  sg13g2_dlhq_1 u_stage1_5 (.D(sel[5]), .GATE(en1), .Q(s1[5]));
  sg13g2_dlhq_1 u_stage1_6 (.D(sel[6]), .GATE(en1), .Q(s1[6]));
  sg13g2_dlhq_1 u_stage1_7 (.D(sel[7]), .GATE(en1), .Q(s1[7]));

  // -------------------------------------------------------------------------
  // Stage 2
  // -------------------------------------------------------------------------

  hoshake_dlym8_1 u_match2 (.A(rout1), .Y(rin2));

  hoshake_hbctl_1 u_ctl2 (.RIN(rin2), .AOUT(ain3), .RESET_B(reset_b),
                          .ROUT(rout2), .AIN(ain2), .EN(en2));

  sg13g2_dlhq_1 u_stage2_0 (.D(s1[0]), .GATE(en2), .Q(s2[0]));
  sg13g2_dlhq_1 u_stage2_1 (.D(s1[1]), .GATE(en2), .Q(s2[1]));
  sg13g2_dlhq_1 u_stage2_2 (.D(s1[2]), .GATE(en2), .Q(s2[2]));
  sg13g2_dlhq_1 u_stage2_3 (.D(s1[3]), .GATE(en2), .Q(s2[3]));
  sg13g2_dlhq_1 u_stage2_4 (.D(s1[4]), .GATE(en2), .Q(s2[4]));
  sg13g2_dlhq_1 u_stage2_5 (.D(s1[5]), .GATE(en2), .Q(s2[5]));
  sg13g2_dlhq_1 u_stage2_6 (.D(s1[6]), .GATE(en2), .Q(s2[6]));
  sg13g2_dlhq_1 u_stage2_7 (.D(s1[7]), .GATE(en2), .Q(s2[7]));

  // -------------------------------------------------------------------------
  // Stage 3
  // -------------------------------------------------------------------------

  hoshake_dlym8_1 u_match3 (.A(rout2), .Y(rin3));

  hoshake_hbctl_1 u_ctl3 (.RIN(rin3), .AOUT(ain4), .RESET_B(reset_b),
                          .ROUT(rout3), .AIN(ain3), .EN(en3));

  sg13g2_dlhq_1 u_stage3_0 (.D(s2[0]), .GATE(en3), .Q(s3[0]));
  sg13g2_dlhq_1 u_stage3_1 (.D(s2[1]), .GATE(en3), .Q(s3[1]));
  sg13g2_dlhq_1 u_stage3_2 (.D(s2[2]), .GATE(en3), .Q(s3[2]));
  sg13g2_dlhq_1 u_stage3_3 (.D(s2[3]), .GATE(en3), .Q(s3[3]));
  sg13g2_dlhq_1 u_stage3_4 (.D(s2[4]), .GATE(en3), .Q(s3[4]));
  sg13g2_dlhq_1 u_stage3_5 (.D(s2[5]), .GATE(en3), .Q(s3[5]));
  sg13g2_dlhq_1 u_stage3_6 (.D(s2[6]), .GATE(en3), .Q(s3[6]));
  sg13g2_dlhq_1 u_stage3_7 (.D(s2[7]), .GATE(en3), .Q(s3[7]));

  // -------------------------------------------------------------------------
  // Stage 4
  // -------------------------------------------------------------------------

  hoshake_dlym8_1 u_match4 (.A(rout3), .Y(rin4));

  hoshake_hbctl_1 u_ctl4 (.RIN(rin4), .AOUT(aout), .RESET_B(reset_b),
                          .ROUT(rout4), .AIN(ain4), .EN(en4));

  sg13g2_dlhq_1 u_stage4_0 (.D(s3[0]), .GATE(en4), .Q(q[0]));
  sg13g2_dlhq_1 u_stage4_1 (.D(s3[1]), .GATE(en4), .Q(q[1]));
  sg13g2_dlhq_1 u_stage4_2 (.D(s3[2]), .GATE(en4), .Q(q[2]));
  sg13g2_dlhq_1 u_stage4_3 (.D(s3[3]), .GATE(en4), .Q(q[3]));
  sg13g2_dlhq_1 u_stage4_4 (.D(s3[4]), .GATE(en4), .Q(q[4]));
  sg13g2_dlhq_1 u_stage4_5 (.D(s3[5]), .GATE(en4), .Q(q[5]));
  sg13g2_dlhq_1 u_stage4_6 (.D(s3[6]), .GATE(en4), .Q(q[6]));
  sg13g2_dlhq_1 u_stage4_7 (.D(s3[7]), .GATE(en4), .Q(q[7]));

  // -------------------------------------------------------------------------
  // Output request
  // -------------------------------------------------------------------------

  hoshake_dlym8_1 u_match5 (.A(rout4), .Y(rout));

endmodule
