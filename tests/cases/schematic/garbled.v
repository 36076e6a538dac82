// ---------------------------------------------------------------------------
// garbled.v   a connection list without its comma
// ---------------------------------------------------------------------------
module pair (done,
    sleep,
    rail_l);
 output done;
 input sleep;
 input rail_l;

 iso0_1 clamp (.A(rail_l)
    .SLEEP(sleep),
    .X(done));
endmodule
