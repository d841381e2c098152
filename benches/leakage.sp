* ==============================================================================
* leakage.sp  Off current of single sg13_lv devices per um of width
* ==============================================================================

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0

* off devices, VGS = 0 and VDS = vdd, 1 um wide
XMn13   vdd   vss   vss   vss  sg13_lv_nmos w=1u l=0.13u
XMn30   vdd   vss   vss   vss  sg13_lv_nmos w=1u l=0.3u
XMn100  vdd   vss   vss   vss  sg13_lv_nmos w=1u l=1u
XMp13   vss   vdd   vdd   vdd  sg13_lv_pmos w=1u l=0.13u
XMp26   vss   vdd   vdd   vdd  sg13_lv_pmos w=1u l=0.26u
XMp100  vss   vdd   vdd   vdd  sg13_lv_pmos w=1u l=1u

.control
op
let nmos_l013 = 1e9 * @n.xmn13.nsg13_lv_nmos[ids]
let nmos_l030 = 1e9 * @n.xmn30.nsg13_lv_nmos[ids]
let nmos_l100 = 1e9 * @n.xmn100.nsg13_lv_nmos[ids]
let pmos_l013 = 1e9 * abs(@n.xmp13.nsg13_lv_pmos[ids])
let pmos_l026 = 1e9 * abs(@n.xmp26.nsg13_lv_pmos[ids])
let pmos_l100 = 1e9 * abs(@n.xmp100.nsg13_lv_pmos[ids])
echo "off current in nA per um of width"
print nmos_l013 nmos_l030 nmos_l100 pmos_l013 pmos_l026 pmos_l100
.endc
.end
