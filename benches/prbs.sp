* ==============================================================================
* prbs.sp  PRBS7 at 1.25 Gb/s through the whole macro
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc
.include prbs7.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* photodiode, the same PRBS7 photocurrent in each piece
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode
Xph1    in1   cath  prbs7_photocurrent
Xph2    in2   cath  prbs7_photocurrent
Xph3    in3   cath  prbs7_photocurrent
Xph4    in4   cath  prbs7_photocurrent
Xph5    in5   cath  prbs7_photocurrent
Xph6    in6   cath  prbs7_photocurrent
Xph7    in7   cath  prbs7_photocurrent
Xph8    in8   cath  prbs7_photocurrent

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

.save v(out) v(ref) i(vdd)
.control
set wr_singlescale
set wr_vecnames

tran 10p 215.2n 0 10p
let vout = v(out)
let vref = v(ref)
let idd = -i(vdd)
wrdata prbs.dat vout vref idd
.endc
.end
