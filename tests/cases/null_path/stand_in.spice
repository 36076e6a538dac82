* stand_in   behavioural ss_ctrl, its clamps set by global parameters
*
* shared      1 puts the clamps of pipeline 1 on slp0
* leak_both   fraction of VPWR that a slept rail keeps with slp_in high
* leak0/1     the same while pipeline 0/1 is slept by its sel_l alone
* droop_both  fraction of VPWR that an awake high rail loses, both awake
* droop0/1    the same for pipeline 0/1 while the other is slept alone
* delay       time from slp_in or sel_l to slp, at least 10 ps
.subckt ss_ctrl ko_comb rst slp_in df0 df1 dt0 dt1 ko0 ko1 qf0 qf1 qt0 qt1 sel0 sel1 slp0 slp1 vpwr vgnd vddl

* sleep per pipeline
bslp0 s0 vgnd v = (v(slp_in) > 0.5 * v(vpwr) || v(sel0) < 0.5 * v(vddl)) ? v(vpwr) : 0
bslp1 s1 vgnd v = (v(slp_in) > 0.5 * v(vpwr) || v(sel1) < 0.5 * v(vddl)) ? v(vpwr) : 0
tslp0 s0 vgnd w0 vgnd z0=1k td={delay}
tslp1 s1 vgnd w1 vgnd z0=1k td={delay}
rend0 w0 vgnd 1k
rend1 w1 vgnd 1k
eslp0 slp0 vgnd w0 vgnd 1
eslp1 slp1 vgnd w1 vgnd 1

* clamp controls and levels
bclamp0 c0 vgnd v = v(slp0)
bclamp1 c1 vgnd v = {shared} > 0.5 ? v(slp0) : v(slp1)
bkeep0  k0 vgnd v = v(slp_in) > 0.5 * v(vpwr) ? {leak_both} : {leak0}
bkeep1  k1 vgnd v = v(slp_in) > 0.5 * v(vpwr) ? {leak_both} : {leak1}
bhigh0  h0 vgnd v = v(slp1) > 0.5 * v(vpwr) ? 1 - {droop0} : 1 - {droop_both}
bhigh1  h1 vgnd v = v(slp0) > 0.5 * v(vpwr) ? 1 - {droop1} : 1 - {droop_both}

* rails
bqt0 qt0 vgnd v = v(dt0) > 0.5 * v(vddl) ? v(vpwr) * (v(c0) > 0.5 * v(vpwr) ? v(k0) : v(h0)) : 0
bqf0 qf0 vgnd v = v(df0) > 0.5 * v(vddl) ? v(vpwr) * (v(c0) > 0.5 * v(vpwr) ? v(k0) : v(h0)) : 0
bqt1 qt1 vgnd v = v(dt1) > 0.5 * v(vddl) ? v(vpwr) * (v(c1) > 0.5 * v(vpwr) ? v(k1) : v(h1)) : 0
bqf1 qf1 vgnd v = v(df1) > 0.5 * v(vddl) ? v(vpwr) * (v(c1) > 0.5 * v(vpwr) ? v(k1) : v(h1)) : 0

rko ko_comb vgnd 1meg
.ends
