* power_up   VPWR first, then VDDL ramped with rst and slp_in held high

* ---------------------------------------------------------------- supplies
* VPWR ramps over 0-10 ns, VDDL over 20-120 ns
vvpwr vpwr 0 pwl(0 0 10n {vdd})
vvgnd vgnd 0 0
vvddl vddl 0 pwl(0 0 20n 0 120n {vddl})

* ---------------------------------------------------------------- controls
* rst and slp_in follow VPWR. Every VDDL input follows VDDL, so the
* pipeline rails show the illegal DATA state q_t = q_f = 1 while it comes up.
vrst    rst    0 pwl(0 0 10n {vdd})
vslp_in slp_in 0 pwl(0 0 10n {vdd})
esel0 sel0 0 vddl_in 0 1
esel1 sel1 0 vddl_in 0 1
eko0  ko0  0 vddl_in 0 1
eko1  ko1  0 vddl_in 0 1
edt0  dt0  0 vddl_in 0 1
edt1  dt1  0 vddl_in 0 1
edf0  df0  0 vddl_in 0 1
edf1  df1  0 vddl_in 0 1
vfollow vddl_in 0 pwl(0 0 20n 0 120n {vddl})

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

bq q 0 v = max(max(v(qt0), v(qf0)), max(v(qt1), v(qf1)))

.tran 0.5n 150n

.meas tran q_peak max v(q) from=0 to=150n
.meas tran q_peak_frac param='q_peak / vdd'
.meas tran vddl_peak max par('-i(vvddl)') from=20n to=150n
.meas tran vddl_end avg par('-i(vvddl)') from=140n to=150n
.meas tran vddl_peak_ua param='vddl_peak * 1e6'
.meas tran vddl_static_na param='vddl_end * 1e9'

.end
