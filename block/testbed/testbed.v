// ---------------------------------------------------------------------------
// testbed.v   four of every library cell, in chains
// ---------------------------------------------------------------------------

module testbed (
    input  iso_in,
    input  slp_in,
    input  th_in,
    input  lsh_in,
    input  th12_in,
    input  th23_in,
    input  sleep,
    input  sel,
    input  b,
    input  c,
    output iso_out,
    output slp_out,
    output th_out,
    output lsh_out,
    output th12_out,
    output th23_out
);
    localparam LENGTH = 4;

    wire [LENGTH:0] iso_chain, slp_chain, th_chain, lsh_chain, th12_chain, th23_chain;

    assign iso_chain[0]  = iso_in;
    assign slp_chain[0]  = slp_in;
    assign th_chain[0]   = th_in;
    assign lsh_chain[0]  = lsh_in;
    assign th12_chain[0] = th12_in;
    assign th23_chain[0] = th23_in;

    genvar i;
    generate
        for (i = 0; i < LENGTH; i = i + 1) begin : stage
            iso0_1   iso  (.A(iso_chain[i]), .SLEEP(sleep), .X(iso_chain[i + 1]));
            slpgen_1 slp  (.A(slp_chain[i]), .B_N(sel), .X(slp_chain[i + 1]));
            th22s_1  th   (.A(th_chain[i]), .B(b), .SLEEP(sleep), .X(th_chain[i + 1]));
            lsh_1    lsh  (.A(lsh_chain[i]), .X(lsh_chain[i + 1]));
            th12s_1  th12 (.A(th12_chain[i]), .B(b), .SLEEP(sleep), .X(th12_chain[i + 1]));
            th23s_1  th23 (.A(th23_chain[i]), .B(b), .C(c), .SLEEP(sleep), .X(th23_chain[i + 1]));
        end
    endgenerate

    assign iso_out  = iso_chain[LENGTH];
    assign slp_out  = slp_chain[LENGTH];
    assign th_out   = th_chain[LENGTH];
    assign lsh_out  = lsh_chain[LENGTH];
    assign th12_out = th12_chain[LENGTH];
    assign th23_out = th23_chain[LENGTH];
endmodule
