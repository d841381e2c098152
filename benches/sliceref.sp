* ==============================================================================
* sliceref.sp  Stage-1 gm R from the slice reference
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd     vdd   0     pwl(0 0 5u {vdd})
Vpd     pd    0     0
Xbias   ib    ibs   is    bgood pd    vdd   0     ginslice_bias
XMlibs  ibs   ibs   0     0     sg13_lv_nmos w=20u l=2u ng=4
Vib     ib    ibd   0
XMload  ibd   ibd   0     0     sg13_lv_nmos w=20u l=2u ng=4
Vis     is    isd   0
XMsload isd   isd   0     0     sg13_lv_nmos w=40u l=2u ng=8

* ------------------------------------------------------------------------------
* Stage-1 replica on its load
* ------------------------------------------------------------------------------
* is is the current of one 5 um stage-1 finger at the reference's unit
* density. The rail regulator is not part of this bench, so a controlled
* source stands in for it and drives sixteen times is through the load into
* the diode-connected stage-1 device, whose input sits at its drain in the slice.
B1      0     top   i = 16 * i(Vis)
XRd1    top   d1    0     rppd w=4u l=5.69u b=0
XM1     d1    d1    0     0     sg13_lv_nmos w=80u l=0.13u ng=16

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
* The bias is taken from the end of a supply ramp, since an operating point
* of a self-biased core may land on its zero state or fail to converge.
save i(Vis) v(top) v(d1) @n.xm1.nsg13_lv_nmos[gm]
tran 10n 7u 0 10n
let drop  = v(top) - v(d1)
let gm1   = @n.xm1.nsg13_lv_nmos[gm]
let vd1   = v(d1)
let islice = i(Vis)
meas tran is_end avg islice from=6.9u to=7u
meas tran drop_end avg drop  from=6.9u to=7u
meas tran gm1_end avg gm1   from=6.9u to=7u
meas tran vgs1 avg vd1      from=6.9u to=7u
let is_ua   = 1e6 * is_end
let i1_ma   = 16e3 * is_end
let r1_ohm  = drop_end / (16 * is_end)
let gm1_ms  = 1e3 * gm1_end
let gm1r1   = gm1_end * r1_ohm
let density = is_ua / 5
print is_ua i1_ma r1_ohm gm1_ms gm1r1 density
.endc
.end
