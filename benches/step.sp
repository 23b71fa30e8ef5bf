lna gain step between the modes, s21 at 4 GHz with hg low and then high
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

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* pins driven through 1 k, HG low until the deck raises it
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k

rmeter detp detn 10meg

.control
op
let hg_level = v(sup)

* normal mode
sp lin 21 3g 5g
let s21_db = db(s_2_1)
meas sp s21_normal_db find s21_db at=4g

* high-gain mode, hg at the supply
alter vhg dc = op1.hg_level
sp lin 21 3g 5g
let s21_db = db(s_2_1)
meas sp s21_hg_db find s21_db at=4g

let step_db = s21_hg_db - sp1.s21_normal_db
echo "s21_normal_db = $&sp1.s21_normal_db"
echo "s21_hg_db = $&s21_hg_db"
echo "step_db = $&step_db"
.endc
.end
