lna gain by stage, 3 to 5 GHz
.include circuits/lna.spice

* supply through a bond wire and its pad
vdd sup 0 {vdd}
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vddo supo 0 {vdd}
lsupo supo supo_r 1n
rsupo supo_r vddo 0.3
vss vss 0 0
vsso vsso 0 0
xdut vdd vss vddo vsso rfin rfout te pd hg detp detn lna

* 2 V behind 50 ohm, so v(rfin) is 1 when matched
vsrc src 0 dc 0 ac 2
rsrc src rfin 50
rload rfout 0 50

vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
ac lin 5 3g 5g
let input = mag(v(xdut.in))
let gate_boost = mag(v(xdut.ng)/v(xdut.in))
let inverter = mag(v(xdut.inv)/v(xdut.in))
let cb = mag(v(xdut.loi)/v(xdut.inv))
let gate_network = mag(v(xdut.bg)/v(xdut.loi))
let follower = mag(v(xdut.out)/v(xdut.bg))
let output = mag(v(rfout)/v(xdut.out))
print input gate_boost inverter cb gate_network follower output

* each stage at the band edge, in dB
meas ac input_5g_db find vdb(xdut.in) at=5g
meas ac gate_boost_5g_db find vdb(xdut.ng) at=5g
meas ac inverter_5g_db find vdb(xdut.inv) at=5g
meas ac loi_5g_db find vdb(xdut.loi) at=5g
meas ac bg_5g_db find vdb(xdut.bg) at=5g
meas ac out_5g_db find vdb(xdut.out) at=5g
meas ac rfout_5g_db find vdb(rfout) at=5g
let boost_db = gate_boost_5g_db - input_5g_db
let stage_inverter_db = inverter_5g_db - input_5g_db
let stage_cb_db = loi_5g_db - inverter_5g_db
let stage_gate_network_db = bg_5g_db - loi_5g_db
let stage_follower_db = out_5g_db - bg_5g_db
let stage_output_db = rfout_5g_db - out_5g_db
echo "stage_input_db = $&input_5g_db"
echo "stage_boost_db = $&boost_db"
echo "stage_inverter_db = $&stage_inverter_db"
echo "stage_cb_db = $&stage_cb_db"
echo "stage_gate_network_db = $&stage_gate_network_db"
echo "stage_follower_db = $&stage_follower_db"
echo "stage_output_db = $&stage_output_db"
.endc
.end
