lna two-tone intermodulation, 4.0 and 4.1 GHz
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

* two tones of -30 dBm available each, from 50 ohm
vtone1 tone1 0 sin(0 0.02 4.0g)
vtone2 src tone1 sin(0 0.02 4.1g)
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
save v(rfout)
tran 2.5p 40n 0 2.5p
linearize v(rfout)
wrdata iip3.dat v(rfout)
.endc
.end
