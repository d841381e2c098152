* ==============================================================================
* startup.sp  Bias start-up, supply ramp and pd pulse
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------
Vdd     vdd   0     pwl(0 0 10u {vdd})
Vpd     pd    0     pwl(0 0 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0)

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
Xbias   ib    bgood pd    vdd   0     ginslice_bias
Vib     ib    ibd   0
XMload  ibd   ibd   0     0     sg13_lv_nmos w=20u l=2u ng=4
Cbgood  bgood 0     5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(vdd) v(pd) i(Vib) @n.xbias.xmstart.nsg13_lv_nmos[ids]
tran 5n 17u 0 5n

let vdd    = v(vdd)
let pd     = v(pd)
let iref   = i(Vib)
let istart = @n.xbias.xmstart.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd pd iref istart
.endc
.end
