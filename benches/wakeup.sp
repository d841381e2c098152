* ==============================================================================
* wakeup.sp  Dark wake-up of the whole macro after power-down
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies, pd released at 0.1 us
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     PWL(0 {vdd} 99.5n {vdd} 100.5n 0)
Vcath   cath  0     {vdd}

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

.save v(out) v(ref) i(vdd) v(pd) v(vdd)
.control
set wr_singlescale
set wr_vecnames

tran 1n 3u 0 1n
let vout = v(out)
let vref = v(ref)
let idd = -i(vdd)
let pd = v(pd)
let vdd = v(vdd)
wrdata wakeup.dat vout vref idd pd vdd
.endc
.end
