* slept_leakage   supply currents with every pipeline slept

* ---------------------------------------------------------------- supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvddl vddl 0 {vddl}

* ---------------------------------------------------------------- controls
* slp_in high and SEL = 00 sleep both pipelines. The pipeline rails are NULL
* and Ko is RFD, as a slept pipeline leaves them.
vrst    rst    0 0
vslp_in slp_in 0 {vdd}
vsel0   sel0   0 0
vsel1   sel1   0 0
vko0    ko0    0 {vddl}
vko1    ko1    0 {vddl}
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

.tran 1n 100n

.meas tran vpwr_i avg par('-i(vvpwr)') from=80n to=100n
.meas tran vddl_i avg par('-i(vvddl)') from=80n to=100n
.meas tran vpwr_leak_na param='vpwr_i * 1e9'
.meas tran vddl_leak_na param='vddl_i * 1e9'
.meas tran slept_leak_nw param='(vpwr_i * vdd + vddl_i * vddl) * 1e9'

.end
