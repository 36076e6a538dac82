* null_path   both q rails clamped while slept, DATA passed while awake

* ---------------------------------------------------------------- supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvddl vddl 0 {vddl}

* ---------------------------------------------------------------- controls
* slept 0-20 ns and 40-60 ns, awake 20-40 ns and 60-80 ns
vrst    rst    0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vslp_in slp_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vsel0   sel0   0 {vddl}
vsel1   sel1   0 {vddl}
vko0    ko0    0 0
vko1    ko1    0 0

* ---------------------------------------------------------------- pipeline rails
* DATA0 until 48 ns, NULL, then DATA1 from 52 ns, all while slept
vdt0 dt0 0 pwl(0 0 52n 0 52.1n {vddl})
vdt1 dt1 0 pwl(0 0 52n 0 52.1n {vddl})
vdf0 df0 0 pwl(0 {vddl} 48n {vddl} 48.1n 0)
vdf1 df1 0 pwl(0 {vddl} 48n {vddl} 48.1n 0)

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

* ---------------------------------------------------------------- worst of the rails
bslept slept 0 v = max(max(v(qt0), v(qf0)), max(v(qt1), v(qf1)))
bdata0 data0 0 v = max(max({vdd} - v(qf0), v(qt0)), max({vdd} - v(qf1), v(qt1)))
bdata1 data1 0 v = max(max({vdd} - v(qt0), v(qf0)), max({vdd} - v(qt1), v(qf1)))

.tran 0.1n 80n

* each window starts 5 ns after its slp_in edge
.meas tran slept_data0 max v(slept) from=5n  to=20n
.meas tran slept_data1 max v(slept) from=45n to=60n
.meas tran awake_data0 max v(data0) from=25n to=40n
.meas tran awake_data1 max v(data1) from=65n to=80n
.meas tran slept_q_frac param='max(slept_data0, slept_data1) / vdd'
.meas tran awake_error_frac param='max(awake_data0, awake_data1) / vdd'

.end
