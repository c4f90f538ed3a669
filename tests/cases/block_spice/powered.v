// ---------------------------------------------------------------------------
// powered.v    Two inverters with their supply pins connected
// ---------------------------------------------------------------------------
module powered (
  input  wire a,
  output wire y
);

  wire n;

  cell_inv u_one (.A(a), .Y(n), .VDD(VDD), .VSS(VSS));
  cell_inv u_two (.A(n), .Y(y), .VDD(VDD), .VSS(VSS));

endmodule
