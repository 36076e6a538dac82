// ---------------------------------------------------------------------------
// unknown_cell.v   a buffer that has no subcircuit in the project
// ---------------------------------------------------------------------------
module pair (done,
    sleep);
 output done;
 input sleep;

 sky130_fd_sc_hs__buf_1 drive (.A(sleep),
    .X(done));
endmodule
