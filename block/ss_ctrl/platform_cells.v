// ---------------------------------------------------------------------------
// platform_cells.v   sky130hs platform cells for simulation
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

// ------------------------------------------------------------ taps and fill
// The flow writes these with no connections when a netlist keeps them.
`celldefine
module sky130_fd_sc_hs__tapvpwrvgnd_1 ();
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hs__fill_1 ();
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hs__fill_2 ();
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hs__fill_4 ();
endmodule
`endcelldefine

`celldefine
module sky130_fd_sc_hs__fill_8 ();
endmodule
`endcelldefine
