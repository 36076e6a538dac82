// ---------------------------------------------------------------------------
// ss_ctrl.v   Selective Sleeping controller, structural netlist
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ss_ctrl #(
    parameter N = 2,
    parameter W = 1
) (
    input              rst,
    input              slp_in,
    input  [N-1:0]     sel_l,
    input  [N-1:0]     ko_l,
    input  [N*W-1:0]   d_t_l,
    input  [N*W-1:0]   d_f_l,
    output [N-1:0]     slp,
    output             ko_comb,
    output [N*W-1:0]   q_t,
    output [N*W-1:0]   q_f
);

    wire [N-1:0]    sel;
    wire [N-1:0]    ko;
    wire [N-1:0]    th22;
    wire [N*W-1:0]  d_t;
    wire [N*W-1:0]  d_f;
    wire            ko_product;
    wire            th22_sum;

    genvar i, j;

    // ------------------------------------------------------------ pipelines
    generate
        for (i = 0; i < N; i = i + 1) begin : pipeline
            lsh_1    sel_shift (.X(sel[i]),  .A(sel_l[i]));
            lsh_1    ko_shift  (.X(ko[i]),   .A(ko_l[i]));
            slpgen_1 sleep_gen (.X(slp[i]),  .A(slp_in), .B_N(sel[i]));
            th22s_1  term      (.X(th22[i]), .A(sel[i]), .B(ko[i]), .SLEEP(rst));
        end
    endgenerate

    // ------------------------------------------------------------ output rails
    generate
        for (j = 0; j < N*W; j = j + 1) begin : data
            lsh_1  true_shift  (.X(d_t[j]), .A(d_t_l[j]));
            iso0_1 true_clamp  (.X(q_t[j]), .A(d_t[j]), .SLEEP(slp[j / W]));
            lsh_1  false_shift (.X(d_f[j]), .A(d_f_l[j]));
            iso0_1 false_clamp (.X(q_f[j]), .A(d_f[j]), .SLEEP(slp[j / W]));
        end
    endgenerate

    // ------------------------------------------------------------ Ko_Comb
    // Only the N = 2 tree of platform gates is built. N = 4 needs and4_1 and
    // th12s_1, which the library does not hold yet, so any other N (or a W
    // below 1) stops elaboration.
    generate
        if (N == 2 && W >= 1) begin : tree
            sky130_fd_sc_hs__and2_1 product (.X(ko_product), .A(ko[0]),      .B(ko[1]));
            sky130_fd_sc_hs__or2_1  sum     (.X(th22_sum),   .A(th22[0]),    .B(th22[1]));
            sky130_fd_sc_hs__or2_1  combine (.X(ko_comb),    .A(ko_product), .B(th22_sum));
        end else begin : unsupported
            $error("ss_ctrl: only N = 2 with W of 1 or more is built");
        end
    endgenerate

endmodule
