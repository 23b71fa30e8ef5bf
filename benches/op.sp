lna operating point and headroom
.include circuits/lna.spice

* supply through a bond wire and its pad
vdd sup 0 {vdd}
lsup sup sup_r 1n
rsup sup_r vdd 0.3
vss vss 0 0
xdut vdd vss rfin rfout te pd detp detn lna

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
rmeter detp detn 10meg

.control
op
let idd_ma = -1000*i(vdd)
let stack_ma = 1000*@n.xdut.xcore.xmn1.nsg13_lv_nmos[ids]
let follower_ma = 1000*@n.xdut.xcore.xmsk.nsg13_lv_nmos[ids]
let iref_ua = 1e6*@n.xdut.xbias.xmna.nsg13_lv_nmos[ids]
let inv_v = v(xdut.inv)
let out_v = v(xdut.out)
let pmos_vsg = v(vdd) - v(xdut.in)
let nmos_vgs = v(xdut.ng)
let inverter_margin_v = v(xdut.inv) - @n.xdut.xcore.xmn1.nsg13_lv_nmos[vdss]
let sink_margin_v = v(xdut.out) - @n.xdut.xcore.xmsk.nsg13_lv_nmos[vdss]
let gm_total_ms = 1000*(@n.xdut.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xcore.xmp1.nsg13_lv_pmos[gm])

* inverter output node capacitance, by part
let cn_ff = 1e15*(@n.xdut.xcore.xmn1.nsg13_lv_nmos[cdd] + @n.xdut.xcore.xmn1.nsg13_lv_nmos[cjd])
let cp_ff = 1e15*(@n.xdut.xcore.xmp1.nsg13_lv_pmos[cdd] + @n.xdut.xcore.xmp1.nsg13_lv_pmos[cjd])
let cmiller_ff = 1e15*(@n.xdut.xcore.xmn1.nsg13_lv_nmos[cgdol] + @n.xdut.xcore.xmp1.nsg13_lv_pmos[cgdol])
let cfgd_ff = 1e15*(@n.xdut.xcore.xmsf.nsg13_lv_nmos[cgdol] + @n.xdut.xcore.xmsf.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xmsf.nsg13_lv_nmos[cgb])
let cfgs_ff = 1e15*(@n.xdut.xcore.xmsf.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xmsf.nsg13_lv_nmos[cgs])
echo "inv_nmos_ff = $&cn_ff"
echo "inv_pmos_ff = $&cp_ff"
echo "inv_overlap_ff = $&cmiller_ff"
echo "inv_follower_gd_ff = $&cfgd_ff"
echo "inv_follower_gs_ff = $&cfgs_ff"

echo "idd_ma = $&idd_ma"
echo "stack_ma = $&stack_ma"
echo "follower_ma = $&follower_ma"
echo "iref_ua = $&iref_ua"
echo "inv_v = $&inv_v"
echo "out_v = $&out_v"
echo "pmos_vsg = $&pmos_vsg"
echo "nmos_vgs = $&nmos_vgs"
echo "gm_total_ms = $&gm_total_ms"
echo "inverter_margin_v = $&inverter_margin_v"
echo "sink_margin_v = $&sink_margin_v"
.endc
.end
