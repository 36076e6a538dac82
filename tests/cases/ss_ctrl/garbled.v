// ---------------------------------------------------------------------------
// garbled.v   ss_ctrl cut off inside its port list
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ss_ctrl #(
    parameter N = 2,
    parameter W = 1
) (
    input              rst,
    input              slp_in,
    input  [N-1:0]     sel_l
