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
* hgop=1 holds HG high at t = 0 alone, for the high-gain operating point
.param hgop=0
vhg hgdrv 0 pwl(0 {hgop*vdd} 10u {hgop*vdd} 10.001u {vdd} 30u {vdd} 30.001u 0)
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
set wr_singlescale

* live operating point of each mode
op
let vdd_low = i(vdd)
let vddo_low = i(vddo)
alterparam hgop=1
reset
op
let vdd_high = i(vdd)
let vddo_high = i(vddo)

* each supply's current 1 us after each step, against the operating point of
* the mode entered, so a bias that stops in the transient cannot match itself
alterparam hgop=0
reset
save i(vdd) i(vddo)
tran 5n 50u
meas tran vdd_up_early avg i(vdd) from=10.9u to=11u
meas tran vddo_up_early avg i(vddo) from=10.9u to=11u
meas tran vdd_down_early avg i(vdd) from=30.9u to=31u
meas tran vddo_down_early avg i(vddo) from=30.9u to=31u

let up_vdd_pct = 100*abs(vdd_up_early - op2.vdd_high)/abs(op2.vdd_high)
let up_vddo_pct = 100*abs(vddo_up_early - op2.vddo_high)/abs(op2.vddo_high)
let down_vdd_pct = 100*abs(vdd_down_early - op1.vdd_low)/abs(op1.vdd_low)
let down_vddo_pct = 100*abs(vddo_down_early - op1.vddo_low)/abs(op1.vddo_low)
let mode_error_pct = max(max(up_vdd_pct, up_vddo_pct), max(down_vdd_pct, down_vddo_pct))
echo "up_vdd_pct = $&up_vdd_pct"
echo "up_vddo_pct = $&up_vddo_pct"
echo "down_vdd_pct = $&down_vdd_pct"
echo "down_vddo_pct = $&down_vddo_pct"
echo "mode_error_pct = $&mode_error_pct"
.endc
.end
