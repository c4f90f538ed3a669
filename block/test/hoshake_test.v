// ---------------------------------------------------------------------------
// hoshake_test.v    Release 1 test block: arbiter and two-stage pipeline
// ---------------------------------------------------------------------------
module hoshake_test (
  input  wire       reset_b,
  input  wire       r1,
  input  wire       r2,
  input  wire [3:0] d1,
  input  wire [3:0] d2,
  input  wire       aout,
  output wire       a1,
  output wire       a2,
  output wire       rout,
  output wire [3:0] q
);

  wire       m1, m2, g1, g2;
  wire       req_n, req, rin1, rout1, ain1, en1;
  wire       rin2, aout_n, en2;
  wire [3:0] sel_n, sel, s1;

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

  // Request and data select, idle at zero between grants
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

  // -------------------------------------------------------------------------
  // Stage 1: half-buffer controller
  // -------------------------------------------------------------------------

  // Kit delay cell as the matched delay until dlym4 is drawn
  sg13g2_dlygate4sd1_1 u_match1 (.A(req), .X(rin1));

  hoshake_hbctl_1 u_ctl1 (.RIN(rin1), .AOUT(rout), .RESET_B(reset_b),
                          .ROUT(rout1), .AIN(ain1), .EN(en1));

  sg13g2_dlhq_1 u_stage1_0 (.D(sel[0]), .GATE(en1), .Q(s1[0]));
  sg13g2_dlhq_1 u_stage1_1 (.D(sel[1]), .GATE(en1), .Q(s1[1]));
  sg13g2_dlhq_1 u_stage1_2 (.D(sel[2]), .GATE(en1), .Q(s1[2]));
  sg13g2_dlhq_1 u_stage1_3 (.D(sel[3]), .GATE(en1), .Q(s1[3]));

  // -------------------------------------------------------------------------
  // Stage 2: C-element controller
  // -------------------------------------------------------------------------

  // Kit delay cell as the matched delay until dlym8 is drawn
  sg13g2_dlygate4sd1_1 u_match2 (.A(rout1), .X(rin2));

  sg13g2_inv_1   u_aout_n (.A(aout), .Y(aout_n));
  hoshake_c2r_1  u_ctl2   (.A(rin2), .B(aout_n), .RESET_B(reset_b), .Q(rout));
  sg13g2_inv_1   u_en2    (.A(rout), .Y(en2));

  sg13g2_dlhq_1 u_stage2_0 (.D(s1[0]), .GATE(en2), .Q(q[0]));
  sg13g2_dlhq_1 u_stage2_1 (.D(s1[1]), .GATE(en2), .Q(q[1]));
  sg13g2_dlhq_1 u_stage2_2 (.D(s1[2]), .GATE(en2), .Q(q[2]));
  sg13g2_dlhq_1 u_stage2_3 (.D(s1[3]), .GATE(en2), .Q(q[3]));

endmodule
