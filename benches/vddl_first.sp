* vddl_first   VDDL ramped with VPWR switched off, the order that is forbidden

* ---------------------------------------------------------------- supplies
* The switched-off VPWR supply is an open circuit. Its rail keeps the 1 MOhm
* of the rest of the domain to ground and 1 pF of decoupling.
rvpwr vpwr 0 1meg
cvpwr vpwr 0 1p
vvgnd vgnd 0 0
vvddl vddl 0 pwl(0 0 100n {vddl})

* ---------------------------------------------------------------- controls
* The VPWR-domain inputs are driven by logic that is off, so they sit at 0.
* The VDDL inputs follow VDDL.
vrst    rst    0 0
vslp_in slp_in 0 0
esel0 sel0 0 vddl 0 1
esel1 sel1 0 vddl 0 1
eko0  ko0  0 vddl 0 1
eko1  ko1  0 vddl 0 1
edt0  dt0  0 vddl 0 1
edt1  dt1  0 vddl 0 1
edf0  df0  0 vddl 0 1
edf1  df1  0 vddl 0 1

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

.tran 5n 2u

.meas tran vpwr_end avg v(vpwr) from=1.9u to=2u
.meas tran vpwr_peak max v(vpwr) from=0 to=2u
.meas tran vddl_end avg par('-i(vvddl)') from=1.9u to=2u
.meas tran vpwr_reached_v param='vpwr_peak'
.meas tran vpwr_share param='vpwr_end / vddl'
.meas tran vddl_current_na param='vddl_end * 1e9'
.meas tran into_vpwr_na param='vpwr_end / 1meg * 1e9'

.end
