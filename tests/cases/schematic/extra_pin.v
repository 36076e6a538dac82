// ---------------------------------------------------------------------------
// extra_pin.v   an iso0_1 pin that its subcircuit lacks
// ---------------------------------------------------------------------------
module pair (done,
    sleep,
    rail_l);
 output done;
 input sleep;
 input rail_l;

 iso0_1 clamp (.A(rail_l),
    .SLEEP(sleep),
    .SLEEP_B(sleep),
    .X(done));
endmodule
