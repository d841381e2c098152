* ==============================================================================
* stb.sp  Loop gain of one slice with its piece and its load
* ==============================================================================
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* piece at one eighth of the average photocurrent
Xpd     in    cath  photodiode_piece
Iph     cath  in    dc 5.25u

* sink bias, a sink copy at the standing current plus the photocurrent
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0

* slice, probe between out and fb
.param run1=1 run2=0
Xs      in    fb    out   vs    pd    vdd   vss   ginslice_tia
Vprobe  out   fb    dc 0  ac {run1}
Iprobe  0     fb    dc 0  ac {run2}

* common-mode load, one unit on eight times the load
Xu      out   ul    pd    vdd   vss   ginslice_refunit
Cw_out  out   0     15f
Cu      xu.refu 0   21f

.save v(out) v(fb) i(vprobe)
.control
set wr_singlescale
set wr_vecnames

* voltage drive, then current drive
ac dec 20 1meg 100g
let va1_re = real(v(out))
let va1_im = imag(v(out))
let vb1_re = real(v(fb))
let vb1_im = imag(v(fb))
let ip1_re = real(i(vprobe))
let ip1_im = imag(i(vprobe))
set driven = $curplot
alterparam run1 = 0
alterparam run2 = 1
reset
ac dec 20 1meg 100g
let va2_re = real(v(out))
let va2_im = imag(v(out))
let vb2_re = real(v(fb))
let vb2_im = imag(v(fb))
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
