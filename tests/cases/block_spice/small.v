// ---------------------------------------------------------------------------
// small.v    Two-cell block with a bus for the netlist writer
// ---------------------------------------------------------------------------
module small (
  input  wire       a,
  input  wire [1:0] d,
  output wire [1:0] q
);

  wire n;

  cell_inv u_inv (.A(a), .Y(n));
  cell_and u_and0 (.A(n), .B(d[0]), .Y(q[0]));
  cell_and u_and1 (.B(d[1]), .A(n), .Y(q[1]));

endmodule
