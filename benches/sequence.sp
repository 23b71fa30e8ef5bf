lna supply sequencing, each supply 5 us after the other
.include circuits/lna.spice

* 10 us ramps; the later supply starts 5 us after the earlier one is up
.param tramp=10u tgap=5u vddfirst=1
.param tdd={(1 - vddfirst)*(tramp + tgap)} tddo={vddfirst*(tramp + tgap)}

* supplies through their bond wires and pads
vdd sup 0 pwl(0 0 {tdd} 0 {tdd + tramp} {vdd})
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vddo supo 0 pwl(0 0 {tddo} 0 {tddo + tramp} {vdd})
lsupo supo supo_r 1n
rsupo supo_r vddo 0.3
vss vss 0 0
vsso vsso 0 0
xdut vdd vss vddo vsso rfin rfout te pd hg detp detn lna

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
set wr_singlescale

* each supply's current 1 us after the later ramp, against the same run's final value
* vdd first
alterparam vddfirst=1
reset
save i(vdd) i(vddo)
tran 5n 45u uic
meas tran vdd_early avg i(vdd) from=25.9u to=26u
meas tran vddo_early avg i(vddo) from=25.9u to=26u
meas tran vdd_final avg i(vdd) from=44u to=45u
meas tran vddo_final avg i(vddo) from=44u to=45u
let vdd_first_vdd_pct = 100*abs(vdd_early - vdd_final)/abs(vdd_final)
let vdd_first_vddo_pct = 100*abs(vddo_early - vddo_final)/abs(vddo_final)

* vddo first
alterparam vddfirst=0
reset
save i(vdd) i(vddo)
tran 5n 45u uic
meas tran vdd_late_ramp avg i(vdd) from=25.9u to=26u
meas tran vddo_late_ramp avg i(vddo) from=25.9u to=26u
meas tran vdd_end avg i(vdd) from=44u to=45u
meas tran vddo_end avg i(vddo) from=44u to=45u
let vddo_first_vdd_pct = 100*abs(vdd_late_ramp - vdd_end)/abs(vdd_end)
let vddo_first_vddo_pct = 100*abs(vddo_late_ramp - vddo_end)/abs(vddo_end)

let sequence_error_pct = max(max(tran1.vdd_first_vdd_pct, tran1.vdd_first_vddo_pct), max(vddo_first_vdd_pct, vddo_first_vddo_pct))
echo "vdd_first_vdd_pct = $&tran1.vdd_first_vdd_pct"
echo "vdd_first_vddo_pct = $&tran1.vdd_first_vddo_pct"
echo "vddo_first_vdd_pct = $&vddo_first_vdd_pct"
echo "vddo_first_vddo_pct = $&vddo_first_vddo_pct"
echo "sequence_error_pct = $&sequence_error_pct"
.endc
.end
