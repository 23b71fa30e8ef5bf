lna s-parameters with inductance in the ground, 10 MHz to 20 GHz
.include circuits/lna.spice

* a bond wire in each ground; the ports and the supplies return to the board ground
.param lbond=50p

* each supply through a bond wire and its pad
.param lsupply=1n
vdd sup 0 {vdd}
lsup sup sup_r {lsupply}
rsup sup_r vdd 0.3
vddo supo 0 {vdd}
lsupo supo supo_r {lsupply}
rsupo supo_r vddo 0.3
lvss vss 0 {lbond}
lvsso vsso 0 {lbond}
xdut vdd vss vddo vsso rfin rfout te pd hg detp detn lna

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* pins driven through 1 k from the board, HG high when a row sets hg=1
.param hg=0
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 {hg*vdd}
rhg hgdrv hg 1k

rmeter detp detn 10meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=16
sp lin 2000 10meg 20g
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
