lna core gain, in to out at 4 GHz, with its neighbouring blocks
* the other blocks are included here, because signoff/lna_core.toml supplies lna_core alone
.include circuits/lna_coupling.spice
.include circuits/lna_ind.spice
.include circuits/lna_bias.spice
.include circuits/lna_switch.spice
.include circuits/lna_lg_bypass.spice
.include circuits/lna_stage2.spice
.include circuits/lna_detector.spice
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

* normal mode, pins driven through 1 k
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k

* dc meter across the detector outputs
rmeter detp detn 10meg

.control
ac lin 1 4g 4g
let gain_db = db(v(xdut.out)/v(xdut.in))
echo "gain_db = $&gain_db"
.endc
.end
