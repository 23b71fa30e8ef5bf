lna mode change, hg up and then down
.include circuits/lna.spice

* supplies through their bond wires and pads
vdd sup 0 {vdd}
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vddo supo 0 {vdd}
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
* normal mode to 10 us, high gain to 30 us, normal again to 50 us
vhg hgdrv 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0)
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
set wr_singlescale
save i(vdd) i(vddo)
tran 5n 50u

* each supply's current 1 us after each step, against the same state's last microsecond
meas tran vdd_up_early avg i(vdd) from=10.9u to=11u
meas tran vddo_up_early avg i(vddo) from=10.9u to=11u
meas tran vdd_high avg i(vdd) from=29u to=30u
meas tran vddo_high avg i(vddo) from=29u to=30u
meas tran vdd_down_early avg i(vdd) from=30.9u to=31u
meas tran vddo_down_early avg i(vddo) from=30.9u to=31u
meas tran vdd_low avg i(vdd) from=49u to=50u
meas tran vddo_low avg i(vddo) from=49u to=50u

let up_vdd_pct = 100*abs(vdd_up_early - vdd_high)/abs(vdd_high)
let up_vddo_pct = 100*abs(vddo_up_early - vddo_high)/abs(vddo_high)
let down_vdd_pct = 100*abs(vdd_down_early - vdd_low)/abs(vdd_low)
let down_vddo_pct = 100*abs(vddo_down_early - vddo_low)/abs(vddo_low)
let mode_error_pct = max(max(up_vdd_pct, up_vddo_pct), max(down_vdd_pct, down_vddo_pct))
echo "up_vdd_pct = $&up_vdd_pct"
echo "up_vddo_pct = $&up_vddo_pct"
echo "down_vdd_pct = $&down_vdd_pct"
echo "down_vddo_pct = $&down_vddo_pct"
echo "mode_error_pct = $&mode_error_pct"
.endc
.end
