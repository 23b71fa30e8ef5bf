lna detector read of the gain, 4 GHz
.include circuits/lna.spice

* 20 mV from 50 ohm is -30 dBm available
.param tone_amp=0.02 ton=150n
.param tehold=0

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

* tone from a 50 ohm port, off until ton
vp1 rfin 0 dc 0 ac 1 sin(0 {tone_amp} 4g {ton}) portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vte tedrv 0 {tehold*vdd}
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

* normal-mode s21 at the tone
sp lin 1 4g 4g
wrdata det_s21.dat s_2_1

* test mode, tone off then on
alterparam tehold=1
reset

* squarer gate and its wire against the tap, from the divider ratio at the
* tone. cd1 and cd2 are the same MIM, so all that the tap carries beyond them
* is 1 - 2 v(tap)/v(rfout) of its capacitance, net of any coupling to rfout;
* that share is also what moves the ratio with the cap corner
ac lin 1 4g 4g
let tap_gate_pct = 100*(1 - 2*mag(v(xdut.xdetector.tap)/v(rfout)))
echo "tap_gate_pct = $&tap_gate_pct"

save v(detp) v(detn) v(rfout)
tran 10p 350n 0 10p
let vdet = v(detp) - v(detn)

* a run that starts off its operating point drifts before the tone
meas tran off_early avg vdet from=50n to=100n
meas tran off_late avg vdet from=100n to=150n
let off_drift_uv = 1e6*abs(off_late - off_early)
echo "off_drift_uv = $&off_drift_uv"

linearize vdet v(rfout)
wrdata det_tran.dat vdet
wrdata det_out.dat v(rfout)
.endc
.end
