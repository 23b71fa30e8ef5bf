lna single-tone compression, 4 GHz
.include circuits/lna.spice

* 20 mV from 50 ohm is -30 dBm available
.param tone_amp=0.02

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

* one tone from 50 ohm
vtone src 0 sin(0 {tone_amp} 4.0g)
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
set wr_singlescale
set wr_vecnames
set numdgt=16
save v(src) v(rfout)
tran 2.5p 40n 0 2.5p
linearize v(src) v(rfout)
wrdata compression.dat v(src) v(rfout)
.endc
.end
