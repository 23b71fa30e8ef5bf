lna core gain, in to out at 4 GHz, with its neighbouring blocks
.include circuits/lna_coupling.spice
.include circuits/lna_ind.spice
.include circuits/lna_bias.spice
.include circuits/lna_switch.spice

* supply through a bond wire and its pad
vdd vddpin 0 {vdd}
lbond vddpin vddw 1n
rbond vddw vdd 0.3
vss vss 0 0

* the wiring of circuits/lna.spice, pads included, detector left out
xpadin rfin vss cparasitic c=80f
xpadout rfout vss cparasitic c=80f
xcoupling vdd vss rfin in lgo ng nbias inv bg out rfout lna_coupling
xlg in lgo lna_ind
xcore vdd vss in ng inv bg out nbias nsink lna_core
xbias vdd vss pdi pdb nbias nsink ndet lna_bias
xswitch vdd vss te pd pdi pdb ndet detb nbias nsink lna_switch

* 50 ohm port on RFIN, 50 ohm load on RFOUT
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
rload rfout 0 50

* normal mode, pins driven low through 1 k
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k

.control
save in out
ac lin 1 4g 4g
let gain_db = db(v(out)/v(in))
echo "gain_db = $&gain_db"
.endc
.end
