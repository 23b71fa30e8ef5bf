lna start-up, power-down and supply current
.include circuits/lna.spice

.param tramp=10u ramp=0
* supply through a bond wire and its pad
vdd sup 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vddo supo 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
lsupo supo supo_r 1n
rsupo supo_r vddo 0.3
vss vss 0 0
vsso vsso 0 0
xdut vdd vss vddo vsso rfin rfout te pd hg detp detn lna

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* mode pins through 1 k; alterparam switches the pd and te sequences
.param pdhold=0 tehold=0
vte tedrv 0 pwl(0 0 {tramp} {tehold*vdd})
rte tedrv te 1k
vpd pddrv 0 pwl(0 0 {tramp} {pdhold*vdd} 12u {pdhold*vdd} 12.001u 0)
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
set wr_singlescale

* live operating point at full supply, as the sp bench has it
op
let idd_live = -i(vdd) - i(vddo)
let vsup = v(sup)

* 10 us ramp from 0 V, normal mode
alterparam ramp=1
reset
save i(vdd) i(vddo) @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsu2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmsi.nsg13_lv_nmos[ids]
tran 5n 40u uic
let idd = i(vdd) + i(vddo)
meas tran idd_1us avg idd from=10.9u to=11u
meas tran idd_late avg idd from=39u to=40u
meas tran iref_late avg @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] from=39u to=40u
meas tran isu_late avg @n.xdut.xbias.xmsu2.nsg13_lv_pmos[ids] from=39u to=40u
meas tran iinj_late avg @n.xdut.xbias.xmsi.nsg13_lv_nmos[ids] from=39u to=40u
let settle_error_pct = 100*abs(-idd_1us - op1.idd_live)/op1.idd_live
let late_error_pct = 100*abs(-idd_late - op1.idd_live)/op1.idd_live
let pdc_mw = -1000*op1.vsup*idd_late
let startup_branch_pct = 100*(abs(isu_late) + abs(iinj_late))/abs(iref_late)
let idd_live_ma = 1000*op1.idd_live
echo "idd_live_ma = $&idd_live_ma"
echo "settle_error_pct = $&settle_error_pct"
echo "late_error_pct = $&late_error_pct"
echo "pdc_mw = $&pdc_mw"
echo "startup_branch_pct = $&startup_branch_pct"

* pd held high through the ramp, released at 12 us
alterparam pdhold=1
reset
tran 5n 40u uic
let idd = i(vdd) + i(vddo)
meas tran idd_pd avg idd from=11.5u to=12u
meas tran idd_rel avg idd from=12.9u to=13u
let pd_current_ua = -1e6*idd_pd
let pd_release_error_pct = 100*abs(-idd_rel - op1.idd_live)/op1.idd_live
echo "pd_release_error_pct = $&pd_release_error_pct"

* pd and te high together
alterparam tehold=1
reset
tran 5n 13u uic
let idd = i(vdd) + i(vddo)
meas tran idd_pdte avg idd from=11.5u to=12u
let pd_te_current_ua = -1e6*idd_pdte
let pd_current_max_ua = max(tran2.pd_current_ua, pd_te_current_ua)
echo "pd_current_ua = $&pd_current_max_ua"
.endc
.end
