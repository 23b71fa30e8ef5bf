lna detector read in high-gain mode, 4 GHz
.include circuits/lna.spice

* 10.02 mV from 50 ohm is -36 dBm available. A high-gain s21 of 14 to 28 dB
* then puts -22 to -8 dBm on the output, inside the conversion curve with 6.6
* dB above its lowest point and 2.9 dB below its top. The post's --pin-dbm
* must follow tone_amp.
.param tone_amp=0.01002 ton=150n
.param tehold=0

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

* tone from a 50 ohm port, off until ton
vp1 rfin 0 dc 0 ac 1 sin(0 {tone_amp} 4g {ton}) portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vte tedrv 0 {tehold*vdd}
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 {vdd}
rhg hgdrv hg 1k
rmeter detp detn 10meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=16

* high-gain s21 at the tone, test mode off
sp lin 1 4g 4g
wrdata det_s21.dat s_2_1

* test mode, tone off then on
alterparam tehold=1
reset
save v(detp) v(detn)
tran 10p 350n 0 10p
let vdet = v(detp) - v(detn)
linearize vdet
wrdata det_tran.dat vdet
.endc
.end
