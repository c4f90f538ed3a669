module pair (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n;
 wire net1;

 sg13g2_inv_1 u_inv (.Y(y),
    .A(net1));
 sg13g2_nand2_1 u_nand (.Y(n),
    .A(a),
    .B(b));
 sg13g2_buf_1 rebuffer1 (.A(n),
    .X(net1));
endmodule
