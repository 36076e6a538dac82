* cells.spice   made-up wiring capacitance for the path-ratio tests
C1 slp[0] VGND 3e-15
C2 slp[0]__a1 q_t[0] 2e-15
C3 slp[1] VGND 5e-15
C4 ko[0] VGND 1e-15
C5 ko[1] VGND 1e-15
C6 ko_l[0] VGND 9e-15
C7 th22[0] VGND 1e-15
C8 th22[1] VGND 1e-15
C9 th22_sum VGND 1e-15
C10 ko_comb VGND 1e-15
C11 ko[0]__a2 ko[0]__a3 4e-15
.end
