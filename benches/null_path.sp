* null_path   both q rails clamped while slept, DATA passed while awake

* ---------------------------------------------------------------- supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvddl vddl 0 {vddl}

* ---------------------------------------------------------------- controls
* 10 ns phases:
*   0-10 ns   both slept through slp_in      DATA0
*  10-20 ns   both awake                     DATA0
*  20-30 ns   pipeline 0 slept by sel0 low   DATA0
*  30-40 ns   both slept through slp_in      DATA0, NULL, DATA1
*  40-50 ns   both awake                     DATA1
*  50-60 ns   pipeline 1 slept by sel1 low   DATA1
vrst    rst    0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vslp_in slp_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
vsel0   sel0   0 pwl(0 {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl})
vsel1   sel1   0 pwl(0 {vddl} 50n {vddl} 50.1n 0)
vko0    ko0    0 0
vko1    ko1    0 0

* ---------------------------------------------------------------- pipeline rails
* NULL at 36 ns and DATA1 from 38 ns, both while slept
vdt0 dt0 0 pwl(0 0 38n 0 38.1n {vddl})
vdt1 dt1 0 pwl(0 0 38n 0 38.1n {vddl})
vdf0 df0 0 pwl(0 {vddl} 36n {vddl} 36.1n 0)
vdf1 df1 0 pwl(0 {vddl} 36n {vddl} 36.1n 0)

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

* ---------------------------------------------------------------- distance from NULL, DATA0 and DATA1
bnull0 null0 0 v = max(v(qt0), v(qf0))
bnull1 null1 0 v = max(v(qt1), v(qf1))
bzero0 zero0 0 v = max({vdd} - v(qf0), v(qt0))
bzero1 zero1 0 v = max({vdd} - v(qf1), v(qt1))
bone0  one0  0 v = max({vdd} - v(qt0), v(qf0))
bone1  one1  0 v = max({vdd} - v(qt1), v(qf1))

* worst of both pipelines
bslept slept 0 v = max(v(null0), v(null1))
bdata0 data0 0 v = max(v(zero0), v(zero1))
bdata1 data1 0 v = max(v(one0), v(one1))

.tran 0.1n 60n

* ---------------------------------------------------------------- figures
* each window starts 5 ns after the last slp_in or sel_l edge
.meas tran slept_data0  max v(slept) from=5n  to=10n
.meas tran awake_data0  max v(data0) from=15n to=20n
.meas tran slept0_data0 max v(null0) from=25n to=30n
.meas tran awake1_data0 max v(zero1) from=25n to=30n
.meas tran slept_data1  max v(slept) from=35n to=40n
.meas tran awake_data1  max v(data1) from=45n to=50n
.meas tran slept1_data1 max v(null1) from=55n to=60n
.meas tran awake0_data1 max v(one0)  from=55n to=60n

.meas tran slept_q_frac     param='max(max(slept_data0, slept_data1), max(slept0_data0, slept1_data1)) / vdd'
.meas tran awake_error_frac param='max(max(awake_data0, awake_data1), max(awake1_data0, awake0_data1)) / vdd'

.end
