* sleep_fanout   slp_in to slp with the stated load on each slp

* ---------------------------------------------------------------- supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvddl vddl 0 {vddl}

* ---------------------------------------------------------------- controls
* SEL = 11, so each slp follows slp_in, rises at 10 ns and falls at 20 ns
vrst    rst    0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vslp_in slp_in 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vsel0   sel0   0 {vddl}
vsel1   sel1   0 {vddl}
vko0    ko0    0 0
vko1    ko1    0 0
vdt0    dt0    0 0
vdt1    dt1    0 0
vdf0    df0    0 0
vdf1    df1    0 0

* ---------------------------------------------------------------- controller
xdut ko_comb rst slp_in df0 df1 dt0 dt1 ko0 ko1 qf0 qf1 qt0 qt1 sel0 sel1 slp0 slp1 vpwr vgnd vddl ss_ctrl

* ---------------------------------------------------------------- loads
* 50 fF on each slp, as in the block's constraints
cqt0 qt0 0 10f
cqt1 qt1 0 10f
cqf0 qf0 0 10f
cqf1 qf1 0 10f
cslp0 slp0 0 50f
cslp1 slp1 0 50f
cko ko_comb 0 10f

.tran 0.1n 30n

.meas tran rise0 trig v(slp_in) val='vdd/2' rise=1 targ v(slp0) val='vdd/2' rise=1
.meas tran rise1 trig v(slp_in) val='vdd/2' rise=1 targ v(slp1) val='vdd/2' rise=1
.meas tran fall0 trig v(slp_in) val='vdd/2' fall=1 targ v(slp0) val='vdd/2' fall=1
.meas tran fall1 trig v(slp_in) val='vdd/2' fall=1 targ v(slp1) val='vdd/2' fall=1
.meas tran in_rise trig v(slp_in) val='0.2*vdd' rise=1 targ v(slp_in) val='0.8*vdd' rise=1
.meas tran in_fall trig v(slp_in) val='0.8*vdd' fall=1 targ v(slp_in) val='0.2*vdd' fall=1
.meas tran slp0_rise_ns param='rise0 * 1e9'
.meas tran slp1_rise_ns param='rise1 * 1e9'
.meas tran slp0_fall_ns param='fall0 * 1e9'
.meas tran slp1_fall_ns param='fall1 * 1e9'
.meas tran slew_rise_ns param='in_rise * 1e9'
.meas tran slew_fall_ns param='in_fall * 1e9'

.end
