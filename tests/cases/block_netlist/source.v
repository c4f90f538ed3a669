// Two-gate source for the block netlist tests
module pair (
  input  wire a,
  input  wire b,
  output wire y
);
  wire n;

  sg13g2_nand2_1 u_nand (.A(a), .B(b), .Y(n));
  sg13g2_inv_1   u_inv  (.A(n), .Y(y));
endmodule
