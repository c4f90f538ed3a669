module pair (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n;

 sg13g2_inv_1 u_inv (.Y(y),
    .A(n));
 sg13g2_nand2_1 u_nand (.Y(n),
    .A(a),
    .B(b));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_1 ();

