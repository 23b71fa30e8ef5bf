lna s-parameters, 10 MHz to 20 GHz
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

* pins driven through 1 k, HG high when a row sets hg=1
.param hg=0
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 {hg*vdd}
rhg hgdrv hg 1k

* dc meter across the detector outputs
rmeter detp detn 10meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=16
op
print i(vdd) i(vddo) v(xdut.inv) v(xdut.out)
sp lin 2000 10meg 20g
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2

* lg series resonance, at the peak of the nmos gate boost
ac dec 200 2g 40g
let boost = mag(v(xdut.ng)/v(xdut.in))
meas ac lg_f0 max_at boost
let lg_f0_ghz = lg_f0/1e9
echo "lg_f0_ghz = $&lg_f0_ghz"
.endc
.end
