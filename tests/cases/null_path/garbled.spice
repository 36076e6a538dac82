* garbled   ss_ctrl with its rails left out of the port list
.subckt ss_ctrl ko_comb rst slp_in sel0 sel1 slp0 slp1 vpwr vgnd vddl
rko ko_comb vgnd 1meg
.ends
