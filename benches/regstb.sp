* ==============================================================================
* regstb.sp  Loop gain of the slice rail regulator, eight slices lit
* ==============================================================================
.include photodiode.inc
.include unit_load.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* ------------------------------------------------------------------------------
* Slice reference and rail regulator, probe at the pass gates
* ------------------------------------------------------------------------------
* The bias feeds the rail target through is; its loop and share outputs go to
* the diodes that take them in the macro.
Xbias   ib    ibs   is    bgood pd    vdd   vss   ginslice_bias
XMlib   ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4
XMlibs  ibs   ibs   vss   vss  sg13_lv_nmos w=20u l=2u ng=4


Xreg    is    rail  vgreg rgood pd    vdd   vss   ginslice_rail
Vprobe  vgreg vg    dc 0  ac {run1}
Iprobe  0     vg    dc 0  ac {run2}
Irail   rail  0     dc 0  ac {run3}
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
Xs1     in1   out   out   vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu1     out   pd    vdd   vss   unit_load
Cw_out  out   vss   15f

Xpd2    in2   cath  photodiode_piece
Iph2    cath  in2   dc 5.25u
Xs2     in2   s2    s2    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu2     s2    pd    vdd   vss   unit_load
Cw_s2   s2    vss   15f

Xpd3    in3   cath  photodiode_piece
Iph3    cath  in3   dc 5.25u
Xs3     in3   s3    s3    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu3     s3    pd    vdd   vss   unit_load
Cw_s3   s3    vss   15f

Xpd4    in4   cath  photodiode_piece
Iph4    cath  in4   dc 5.25u
Xs4     in4   s4    s4    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu4     s4    pd    vdd   vss   unit_load
Cw_s4   s4    vss   15f

Xpd5    in5   cath  photodiode_piece
Iph5    cath  in5   dc 5.25u
Xs5     in5   s5    s5    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu5     s5    pd    vdd   vss   unit_load
Cw_s5   s5    vss   15f

Xpd6    in6   cath  photodiode_piece
Iph6    cath  in6   dc 5.25u
Xs6     in6   s6    s6    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu6     s6    pd    vdd   vss   unit_load
Cw_s6   s6    vss   15f

Xpd7    in7   cath  photodiode_piece
Iph7    cath  in7   dc 5.25u
Xs7     in7   s7    s7    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu7     s7    pd    vdd   vss   unit_load
Cw_s7   s7    vss   15f

Xpd8    in8   cath  photodiode_piece
Iph8    cath  in8   dc 5.25u
Xs8     in8   s8    s8    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu8     s8    pd    vdd   vss   unit_load
Cw_s8   s8    vss   15f

* replica slice, dummy piece and its reference unit
XCdum   inr   vss              cap_cmim w=34.2u l=34.2u
Xr      inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
Xur     sr    pd    vdd   vss   unit_load
Cw_sr   sr    vss   15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.param run1=1 run2=0 run3=0
.save v(vgreg) v(vg) i(vprobe) v(rail)
.control
set wr_singlescale
set wr_vecnames

op


* voltage drive, then current drive
ac dec 20 1k 10g
let va1_re = real(v(vgreg))
let va1_im = imag(v(vgreg))
let vb1_re = real(v(vg))
let vb1_im = imag(v(vg))
let ip1_re = real(i(vprobe))
let ip1_im = imag(i(vprobe))
set driven = $curplot
alterparam run1 = 0
alterparam run2 = 1
reset
ac dec 20 1k 10g
let va2_re = real(v(vgreg))
let va2_im = imag(v(vgreg))
let vb2_re = real(v(vg))
let vb2_im = imag(v(vg))
let ip2_re = real(i(vprobe))
let ip2_im = imag(i(vprobe))
let va1_re = {$driven}.va1_re
let va1_im = {$driven}.va1_im
let vb1_re = {$driven}.vb1_re
let vb1_im = {$driven}.vb1_im
let ip1_re = {$driven}.ip1_re
let ip1_im = {$driven}.ip1_im
wrdata stb.dat va1_re va1_im vb1_re vb1_im ip1_re ip1_im va2_re va2_im vb2_re vb2_im ip2_re ip2_im

* rail impedance, loop closed
alterparam run2 = 0
alterparam run3 = 1
reset
ac dec 20 1k 10g
let zrail = mag(v(rail))
meas ac zrail_1meg_ohm  find zrail at=1e6
meas ac zrail_20meg_ohm find zrail at=20e6
meas ac zrail_peak_ohm  max  zrail
.endc
.end
