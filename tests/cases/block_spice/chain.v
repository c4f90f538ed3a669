// ---------------------------------------------------------------------------
// chain.v    Five-cell block for writing a part of it
// ---------------------------------------------------------------------------
module chain (
  input  wire       a,
  input  wire [1:0] d,
  output wire [1:0] q,
  output wire       y
);

  wire       z;
  wire [1:0] s;

  cell_inv u_head (.A(a), .Y(z));
  cell_and u_mid0 (.A(z), .B(d[0]), .Y(q[0]));
  cell_and u_mid1 (.A(s[1]), .B(d[1]), .Y(q[1]));
  cell_and u_tail (.A(q[1]), .B(z), .Y(y));
  cell_inv u_back (.A(y), .Y(s[1]));

endmodule
