* ==============================================================================
* wakedelay.sp  Dark wake-up with the bias released 0.5 us late
* ==============================================================================
.include ../cells/ginslice_core.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vcath   cath  0     {vdd}

* pd released at 0.1 us; the bias sees its release 0.5 us later, as a slow
* bias start would give
Vpd     pd    0     PWL(0 {vdd} 99.5n {vdd} 100.5n 0)
Vpdb    pdbias 0    PWL(0 {vdd} 599.5n {vdd} 600.5n 0)

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro built as in ginslice_frontend, the bias on its own pd
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vsink pbias vg rail pd vdd vss ginslice_core
Xreg    is    rail  vg    rgood pd    vdd   vss   ginslice_rail
Xrep    inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
XCdum   inr   vss   cap_cmim w=34.2u l=34.2u
Xref    sr    ref   refdrain pbias pd vdd   vss   ginslice_refunit
Xshare  refdrain pbias ibs pd   vdd   vss   ginslice_share
Cw_rd   refdrain vss 5f
Cw_sr   sr    vss   15f
Xloop   out   ref   vsink vs0   ib    bgood rgood pd    vdd   vss   ginslice_loop
Xbias   ib    ibs   is    bgood pdbias vdd  vss   ginslice_bias
Cw_is   is    vss   10f
Cw_vs0  vs0   vss   20f
Cw_ib   ib    vss   10f
Cw_ibs  ibs   vss   10f
Cw_pb   pbias vss   30f
Cout    out   0     150f
Cref    ref   0     150f

* Settling to a 5 mV window needs no tighter tolerance than this, and the
* extracted core runs in half the time with it.
.option reltol=1e-3

.save v(out) v(ref) i(vdd) v(pd) v(vdd)
.control
set wr_singlescale
set wr_vecnames

tran 1n 3u 0 5n
let vout = v(out)
let vref = v(ref)
let idd = -i(vdd)
let pd = v(pd)
let vdd = v(vdd)
wrdata wakeup.dat vout vref idd pd vdd
.endc
.end
