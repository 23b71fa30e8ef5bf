lna inverter output capacitance and gm, by device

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

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vte tedrv 0 0
rte tedrv te 1k
vpd pddrv 0 0
rpd pddrv pd 1k
vhg hgdrv 0 0
rhg hgdrv hg 1k
rmeter detp detn 10meg

* reads named core devices, so run it with --schematic only
.control
op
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
echo "gm_total_ms = $&gm_total_ms"
.endc
.end
