// ---------------------------------------------------------------------------
// open_pin.v   an iso0_1 with its SLEEP pin left out
// ---------------------------------------------------------------------------
module pair (done,
    rail_l);
 output done;
 input rail_l;

 iso0_1 clamp (.A(rail_l),
    .X(done));
endmodule
