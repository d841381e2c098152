* ==============================================================================
* poweron.sp  Dark power-on of the whole macro, 10 us supply ramp
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies, pd held low while vdd ramps
Vdd     vdd   0     PWL(0 0 10u {vdd})
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     PWL(0 0 10u {vdd})

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

.save v(out) v(ref) i(vdd) v(vdd)
.control
set wr_singlescale
set wr_vecnames

tran 2n 20u 0 2n
let vout = v(out)
let vref = v(ref)
let idd = -i(vdd)
let vdd = v(vdd)
wrdata poweron.dat vout vref idd vdd
.endc
.end
