lna gain by stage, 3 to 5 GHz
.include circuits/lna.spice

* supply through a bond wire and its pad
vdd sup 0 {vdd}
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vss vss 0 0
xdut vdd vss rfin rfout te pd detp detn lna

* 2 V behind 50 ohm, so v(rfin) is 1 when matched
vsrc src 0 dc 0 ac 2
rsrc src rfin 50
rload rfout 0 50

vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
rmeter detp detn 10meg

.control
ac lin 5 3g 5g
let input = mag(v(xdut.in))
let gate_boost = mag(v(xdut.ng)/v(xdut.in))
let inverter = mag(v(xdut.inv)/v(xdut.in))
let coupling = mag(v(xdut.bg)/v(xdut.inv))
let follower = mag(v(rfout)/v(xdut.bg))
print input gate_boost inverter coupling follower
meas ac inverter_5g_db find vdb(xdut.inv) at=5g
meas ac follower_5g find follower at=5g
.endc
.end
