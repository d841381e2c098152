* ==============================================================================
* servostb.sp  Loop gain of the adder share servo, broken at pbias
* ==============================================================================
.include ../cells/ginslice_core.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* photodiode at the average photocurrent
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode
I1      cath  in1   dc 5.25u
I2      cath  in2   dc 5.25u
I3      cath  in3   dc 5.25u
I4      cath  in4   dc 5.25u
I5      cath  in5   dc 5.25u
I6      cath  in6   dc 5.25u
I7      cath  in7   dc 5.25u
I8      cath  in8   dc 5.25u

* macro built as in ginslice_frontend, with the probe between the servo
* output and the share gates
.param run1=1 run2=0
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vsink pbias vg rail pd vdd vss ginslice_core
Xreg    is    rail  vg    rgood pd    vdd   vss   ginslice_rail
Xrep    inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
XCdum   inr   vss   cap_cmim w=34.2u l=34.2u
Xref    sr    ref   refdrain pbias pd vdd   vss   ginslice_refunit
Xshare  refdrain pbiass ibs pd  vdd   vss   ginslice_share
Vprobe  pbiass pbias dc 0  ac {run1}
Iprobe  0     pbias dc 0  ac {run2}
Cw_rd   refdrain vss 5f
Cw_sr   sr    vss   15f
Xloop   out   ref   vsink vs0   ib    bgood rgood pd    vdd   vss   ginslice_loop
Xbias   ib    ibs   is    bgood pd    vdd   vss   ginslice_bias
Cw_is   is    vss   10f
Cw_vs0  vs0   vss   20f
Cw_ib   ib    vss   10f
Cw_ibs  ibs   vss   10f
Cw_pb   pbias vss   30f
Cout    out   0     150f
Cref    ref   0     150f

.save v(pbiass) v(pbias) i(vprobe)
.control
set wr_singlescale
set wr_vecnames

op

* voltage drive, then current drive
ac dec 20 1k 10g
let va1_re = real(v(pbiass))
let va1_im = imag(v(pbiass))
let vb1_re = real(v(pbias))
let vb1_im = imag(v(pbias))
let ip1_re = real(i(vprobe))
let ip1_im = imag(i(vprobe))
set driven = $curplot
alterparam run1 = 0
alterparam run2 = 1
reset
ac dec 20 1k 10g
let va2_re = real(v(pbiass))
let va2_im = imag(v(pbiass))
let vb2_re = real(v(pbias))
let vb2_im = imag(v(pbias))
let ip2_re = real(i(vprobe))
let ip2_im = imag(i(vprobe))
let va1_re = {$driven}.va1_re
let va1_im = {$driven}.va1_im
let vb1_re = {$driven}.vb1_re
let vb1_im = {$driven}.vb1_im
let ip1_re = {$driven}.ip1_re
let ip1_im = {$driven}.ip1_im
wrdata stb.dat va1_re va1_im vb1_re vb1_im ip1_re ip1_im va2_re va2_im vb2_re vb2_im ip2_re ip2_im
.endc
.end
