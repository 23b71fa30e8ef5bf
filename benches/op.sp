lna operating point and headroom

* probe sizes, copied from the core's xmn1 and xmsk, stage 2's xmn2 and the
* bias's xmna
.param inverter_w=66.5u inverter_l=0.13u inverter_ng=35
.param sink_w=185u sink_l=0.6u sink_ng=37
.param stage2_w=72u stage2_l=0.13u stage2_ng=36
.param reference_w=4u reference_l=2u reference_ng=2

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

* HG high when a row sets hg=1
.param hg=0

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 {hg*vdd}
rhg hgdrv hg 1k
rmeter detp detn 10meg

* headroom probes
* each probe repeats one dut device at the dut's node voltages. The e sources
* only sense the dut, which keeps the probes off its nodes and free of the
* device names that extraction renumbers.
einverter_d inverter_d 0 xdut.inv 0 1
einverter_g inverter_g 0 xdut.ng 0 1
einverter_s inverter_s 0 vss 0 1
xprobe_inverter inverter_d inverter_g inverter_s inverter_s sg13_lv_nmos w={inverter_w} l={inverter_l} ng={inverter_ng}
esink_d sink_d 0 xdut.out 0 1
esink_g sink_g 0 xdut.nsink 0 1
esink_s sink_s 0 vsso 0 1
xprobe_sink sink_d sink_g sink_s sink_s sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}

* stage 2 and bias probes
* stage 2's gate is a port of lna_stage2, so it is sensed as the top level's
* stage2_gate. A net name that does not exist gives a new node at 0 V, with no
* warning from ngspice.
estage2_d stage2_d 0 xdut.xstage2.drain 0 1
estage2_g stage2_g 0 xdut.stage2_gate 0 1
estage2_s stage2_s 0 vsso 0 1
estage2_b stage2_b 0 vss 0 1
xprobe_stage2 stage2_d stage2_g stage2_s stage2_b sg13_lv_nmos w={stage2_w} l={stage2_l} ng={stage2_ng}
ereference_d reference_d 0 xdut.xbias.na 0 1
ereference_s reference_s 0 vss 0 1
xprobe_reference reference_d reference_d reference_s reference_s sg13_lv_nmos w={reference_w} l={reference_l} ng={reference_ng}

.control
op
let idd_ma = -1000*(i(vdd) + i(vddo))
let pdc_mw = -1000*(v(sup)*i(vdd) + v(supo)*i(vddo))
let stage2_ma = 1000*@n.xprobe_stage2.nsg13_lv_nmos[ids]
let stack_ma = 1000*@n.xprobe_inverter.nsg13_lv_nmos[ids]
let follower_ma = 1000*@n.xprobe_sink.nsg13_lv_nmos[ids]
let iref_ua = 1e6*@n.xprobe_reference.nsg13_lv_nmos[ids]
let inv_v = v(xdut.inv)
let out_v = v(xdut.out)
let pmos_vsg = v(vdd) - v(xdut.in)
let nmos_vgs = v(xdut.ng)
let inverter_margin_v = v(xdut.inv) - @n.xprobe_inverter.nsg13_lv_nmos[vdss]
let sink_margin_v = v(xdut.out) - @n.xprobe_sink.nsg13_lv_nmos[vdss]
let stage2_margin_v = v(xdut.xstage2.drain) - v(vsso) - @n.xprobe_stage2.nsg13_lv_nmos[vdss]

echo "idd_ma = $&idd_ma"
echo "pdc_mw = $&pdc_mw"
echo "stage2_ma = $&stage2_ma"
echo "stack_ma = $&stack_ma"
echo "follower_ma = $&follower_ma"
echo "iref_ua = $&iref_ua"
echo "inv_v = $&inv_v"
echo "out_v = $&out_v"
echo "pmos_vsg = $&pmos_vsg"
echo "nmos_vgs = $&nmos_vgs"
echo "inverter_margin_v = $&inverter_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "stage2_margin_v = $&stage2_margin_v"
.endc
.end
