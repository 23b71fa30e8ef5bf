lna detector rise at 4 GHz, a tone from 50 ohm into rfout, the other blocks as its load
* the other blocks are included here, because signoff/lna_detector.toml supplies lna_detector alone
.include circuits/lna_coupling.spice
.include circuits/lna_ind.spice
.include circuits/lna_bias.spice
.include circuits/lna_switch.spice
.include circuits/lna_lg_bypass.spice
.include circuits/lna_stage2.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* about 40 mV peak at rfout, the output of the -30 dBm read tone
.param tone_amp=0.15 ton=10n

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

* rfin terminated, the tone from the rfout port
vp1 rfin 0 dc 0 portnum 1 z0 50
vp2 rfout 0 dc 0 sin(0 {tone_amp} 4g {ton}) portnum 2 z0 50

* test mode, pins driven through 1 k
vte tedrv 0 {vdd}
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k
rmeter detp detn 10meg

* the run's temperature in kelvin, for the squarer's 1/T
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1

.control
save v(detp) v(detn) v(rfout) v(xdut.xdetector.tap) v(kelvin)

* from the operating point; the follower settles in about 20 ns
tran 10p 150n 0 10p
let vdet = v(detp) - v(detn)
meas tran off avg vdet from=2n to=10n
meas tran on avg vdet from=130n to=150n
meas tran tap_pp pp v(xdut.xdetector.tap) from=130n to=150n
meas tran out_pp pp v(rfout) from=130n to=150n
let out_mv = 500*out_pp
let tap_ratio = tap_pp/out_pp
echo "out_mv = $&out_mv"
echo "tap_ratio = $&tap_ratio"

* rise at out_ref on rfout, referred to 27 C; the rise goes as the square
* of the amplitude and as 1/T, so this leaves the slope factor and the divider
let out_ref = 0.04
let kelvin = v(kelvin)[0]
let rise_mv = 1e3*(on - off)*(2*out_ref/out_pp)^2*kelvin/300.15
echo "rise_mv = $&rise_mv"
.endc
.end
