* ko_path   ko_l to ko_comb with SEL = 11, each pipeline in turn

* ---------------------------------------------------------------- supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvddl vddl 0 {vddl}

* ---------------------------------------------------------------- controls
* ko_l(0) pulses at 10-20 ns and ko_l(1) at 30-40 ns, the other held low
vrst    rst    0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vslp_in slp_in 0 0
vsel0   sel0   0 {vddl}
vsel1   sel1   0 {vddl}
vko0    ko0    0 pwl(0 0 10n 0 10.05n {vddl} 20n {vddl} 20.05n 0)
vko1    ko1    0 pwl(0 0 30n 0 30.05n {vddl} 40n {vddl} 40.05n 0)
vdt0    dt0    0 0
vdt1    dt1    0 0
vdf0    df0    0 0
vdf1    df1    0 0

* ---------------------------------------------------------------- controller
xdut ko_comb rst slp_in df0 df1 dt0 dt1 ko0 ko1 qf0 qf1 qt0 qt1 sel0 sel1 slp0 slp1 vpwr vgnd vddl ss_ctrl

* ---------------------------------------------------------------- loads
cqt0 qt0 0 10f
cqt1 qt1 0 10f
cqf0 qf0 0 10f
cqf1 qf1 0 10f
cslp0 slp0 0 50f
cslp1 slp1 0 50f
cko ko_comb 0 10f

.tran 0.1n 50n

.meas tran rise0 trig v(ko0) val='vddl/2' rise=1 targ v(ko_comb) val='vdd/2' rise=1
.meas tran fall0 trig v(ko0) val='vddl/2' fall=1 targ v(ko_comb) val='vdd/2' fall=1
.meas tran rise1 trig v(ko1) val='vddl/2' rise=1 targ v(ko_comb) val='vdd/2' rise=2
.meas tran fall1 trig v(ko1) val='vddl/2' fall=1 targ v(ko_comb) val='vdd/2' fall=2
.meas tran in_rise trig v(ko0) val='0.2*vddl' rise=1 targ v(ko0) val='0.8*vddl' rise=1
.meas tran in_fall trig v(ko0) val='0.8*vddl' fall=1 targ v(ko0) val='0.2*vddl' fall=1
.meas tran ko0_rise_ns param='rise0 * 1e9'
.meas tran ko0_fall_ns param='fall0 * 1e9'
.meas tran ko1_rise_ns param='rise1 * 1e9'
.meas tran ko1_fall_ns param='fall1 * 1e9'
.meas tran slew_rise_ns param='in_rise * 1e9'
.meas tran slew_fall_ns param='in_fall * 1e9'

.end
