// ---------------------------------------------------------------------------
// platform_cells.v   sky130hs platform gates for simulation
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

`celldefine
module sky130_fd_sc_hs__and2_1 (X, A, B);
  output X;
  input A;
  input B;

  assign X = A & B;
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hs__or2_1 (X, A, B);
  output X;
  input A;
  input B;

  assign X = A | B;
endmodule
`endcelldefine
