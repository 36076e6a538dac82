// ---------------------------------------------------------------------------
// flat.v   flat ss_ctrl in the flow's form, taps and fill
// ---------------------------------------------------------------------------
module ss_ctrl (rst,
    slp_in,
    sel_l,
    ko_l,
    d_t_l,
    d_f_l,
    slp,
    ko_comb,
    q_t,
    q_f);
 input rst;
 input slp_in;
 input [1:0] sel_l;
 input [1:0] ko_l;
 input [1:0] d_t_l;
 input [1:0] d_f_l;
 output [1:0] slp;
 output ko_comb;
 output [1:0] q_t;
 output [1:0] q_f;

 wire [1:0] sel;
 wire [1:0] ko;
 wire [1:0] th22;
 wire [1:0] d_t;
 wire [1:0] d_f;
 wire ko_product;
 wire th22_sum;

 lsh_1 pipeline_0__sel_shift (.X(sel[0]),
    .A(sel_l[0]));
 lsh_1 pipeline_0__ko_shift (.X(ko[0]),
    .A(ko_l[0]));
 slpgen_1 pipeline_0__sleep_gen (.X(slp[0]),
    .A(slp_in),
    .B_N(sel[0]));
 th22s_1 pipeline_0__term (.X(th22[0]),
    .A(sel[0]),
    .B(ko[0]),
    .SLEEP(rst));
 lsh_1 pipeline_1__sel_shift (.X(sel[1]),
    .A(sel_l[1]));
 lsh_1 pipeline_1__ko_shift (.X(ko[1]),
    .A(ko_l[1]));
 slpgen_1 pipeline_1__sleep_gen (.X(slp[1]),
    .A(slp_in),
    .B_N(sel[1]));
 th22s_1 pipeline_1__term (.X(th22[1]),
    .A(sel[1]),
    .B(ko[1]),
    .SLEEP(rst));

 lsh_1 data_0__true_shift (.X(d_t[0]),
    .A(d_t_l[0]));
 iso0_1 data_0__true_clamp (.X(q_t[0]),
    .A(d_t[0]),
    .SLEEP(slp[0]));
 lsh_1 data_0__false_shift (.X(d_f[0]),
    .A(d_f_l[0]));
 iso0_1 data_0__false_clamp (.X(q_f[0]),
    .A(d_f[0]),
    .SLEEP(slp[0]));
 lsh_1 data_1__true_shift (.X(d_t[1]),
    .A(d_t_l[1]));
 iso0_1 data_1__true_clamp (.X(q_t[1]),
    .A(d_t[1]),
    .SLEEP(slp[1]));
 lsh_1 data_1__false_shift (.X(d_f[1]),
    .A(d_f_l[1]));
 iso0_1 data_1__false_clamp (.X(q_f[1]),
    .A(d_f[1]),
    .SLEEP(slp[1]));

 sky130_fd_sc_hs__and2_1 tree_product (.X(ko_product),
    .A(ko[0]),
    .B(ko[1]));
 sky130_fd_sc_hs__or2_1 tree_sum (.X(th22_sum),
    .A(th22[0]),
    .B(th22[1]));
 sky130_fd_sc_hs__or2_1 tree_combine (.X(ko_comb),
    .A(ko_product),
    .B(th22_sum));

 sky130_fd_sc_hs__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hs__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_1 ();
 sky130_fd_sc_hs__fill_1 FILLER_0_20 ();
 sky130_fd_sc_hs__fill_2 FILLER_0_21 ();
 sky130_fd_sc_hs__fill_4 FILLER_1_16 ();
 sky130_fd_sc_hs__fill_8 FILLER_1_20 ();
endmodule
