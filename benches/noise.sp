lna noise figure, 3.1 to 10.6 GHz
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

* 50 ohm source; the load is noiseless so only the amplifier is counted
vin src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0

* HG high when a row sets hg=1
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
* 50 MHz steps over the high-gain band; the post script takes its own band
noise v(rfout) vin lin 151 3.1g 10.6g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
