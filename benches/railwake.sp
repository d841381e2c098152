* ==============================================================================
* railwake.sp  Rail settling after power-down release, slices lit
* ==============================================================================
.include photodiode.inc
.include unit_load.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The nine slices and the regulator have supplies of their own, so their
* power-down current can be told apart. pd falls at 0.1 us.
Vdd     vdd   0     {vdd}
Vdds    vdds  0     {vdd}
Vddr    vddr  0     {vdd}
Vss     vss   0     0
Vpd     pd    0     pwl(0 {vdd} 99.5n {vdd} 100.5n 0)
Vcath   cath  0     {vdd}

* ------------------------------------------------------------------------------
* Slice reference and rail regulator
* ------------------------------------------------------------------------------
* The bias feeds the rail target through is; its loop and share outputs go to
* the diodes that take them in the macro.
Xbias   ib    ibs   is    bgood pd    vdd   vss   ginslice_bias
XMlib   ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4
XMlibs  ibs   ibs   vss   vss  sg13_lv_nmos w=20u l=2u ng=4

Vis     is    isr   0
Xreg    isr   rail  vg    rgood pd    vddr  vss   ginslice_rail
Cw_is   is    vss   10f
Cw_rail rail  vss   100f
Cw_vg   vg    vss   100f

* sink bias in place of the offset loop, at I0 plus the photocurrent and at I0
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0
Ib0     vdd   vs0   dc 6u
XMr0    vs0   vs0   r0    vss  sg13_lv_nmos w=2u l=1u
XRr0    r0    vss   vss        rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Eight lit slices
* ------------------------------------------------------------------------------
Xpd1    in1   cath  photodiode_piece
Iph1    cath  in1   dc 5.25u
Xs1     in1   out   out   vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu1     out   pd    vdd   vss   unit_load
Cw_out  out   vss   15f

Xpd2    in2   cath  photodiode_piece
Iph2    cath  in2   dc 5.25u
Xs2     in2   s2    s2    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu2     s2    pd    vdd   vss   unit_load
Cw_s2   s2    vss   15f

Xpd3    in3   cath  photodiode_piece
Iph3    cath  in3   dc 5.25u
Xs3     in3   s3    s3    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu3     s3    pd    vdd   vss   unit_load
Cw_s3   s3    vss   15f

Xpd4    in4   cath  photodiode_piece
Iph4    cath  in4   dc 5.25u
Xs4     in4   s4    s4    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu4     s4    pd    vdd   vss   unit_load
Cw_s4   s4    vss   15f

Xpd5    in5   cath  photodiode_piece
Iph5    cath  in5   dc 5.25u
Xs5     in5   s5    s5    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu5     s5    pd    vdd   vss   unit_load
Cw_s5   s5    vss   15f

Xpd6    in6   cath  photodiode_piece
Iph6    cath  in6   dc 5.25u
Xs6     in6   s6    s6    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu6     s6    pd    vdd   vss   unit_load
Cw_s6   s6    vss   15f

Xpd7    in7   cath  photodiode_piece
Iph7    cath  in7   dc 5.25u
Xs7     in7   s7    s7    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu7     s7    pd    vdd   vss   unit_load
Cw_s7   s7    vss   15f

Xpd8    in8   cath  photodiode_piece
Iph8    cath  in8   dc 5.25u
Xs8     in8   s8    s8    vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu8     s8    pd    vdd   vss   unit_load
Cw_s8   s8    vss   15f

* replica slice, dummy piece and its reference unit
XCdum   inr   vss              cap_cmim w=34.2u l=34.2u
Xr      inr   sr    sr    vs0   vg    rail  pd    vdds  vss   ginslice_tia
Xur     sr    pd    vdd   vss   unit_load
Cw_sr   sr    vss   15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The reference is up once its current stays within 5% of its final value,
* and the rail has settled once it stays within 2 mV.
.save v(rail) i(vis) i(vdds) i(vddr)
.control
tran 1n 3u 0 1n
meas tran is_final   find i(vis)  at=2.95u
meas tran rail_final find v(rail) at=2.95u
let is_error   = abs(i(vis) / is_final - 1)
let rail_error = abs(v(rail) - rail_final)
meas tran is_up       when is_error=0.05   cross=LAST
meas tran rail_settle when rail_error=2m   cross=LAST
meas tran slice_pd avg i(vdds) from=50n to=99n
meas tran reg_pd   avg i(vddr) from=50n to=99n
let ref_up_us     = 1e6 * (is_up - 100n)
let rail_us       = 1e6 * (rail_settle - 100n)
let rail_after_us = 1e6 * (rail_settle - is_up)
let pd_ua         = -1e6 * (slice_pd + reg_pd)
let rail_v        = rail_final
print ref_up_us rail_us rail_after_us pd_ua rail_v
.endc
.end
