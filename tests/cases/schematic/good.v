// ---------------------------------------------------------------------------
// good.v   two clamped rails in the routed netlist's form
// ---------------------------------------------------------------------------
module pair (done,
    sleep,
    rail_l,
    rail);
 output done;
 input sleep;
 input [1:0] rail_l;
 output [0:1] rail;

 wire [1:0] shifted;

 lsh_1 shift_0 (.A(rail_l[0]),
    .X(shifted[0]));
 lsh_1 shift_1 (.A(rail_l[1]),
    .X(shifted[1]));
 iso0_1 clamp_0 (.A(shifted[0]),
    .SLEEP(sleep),
    .X(rail[0]));
 iso0_1 clamp_1 (.X(rail[1]),
    .SLEEP(sleep),
    .A(shifted[1]));
 sky130_fd_sc_hs__and2_1 both (.A(rail[0]),
    .B(rail[1]),
    .X(done));
 sky130_fd_sc_hs__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hs__fill_4 FILLER_0_12 ();
endmodule
