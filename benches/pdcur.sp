* ==============================================================================
* pdcur.sp  Supply current of the whole macro in power-down
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies, pd held high
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     {vdd}
Vcath   cath  0     {vdd}

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

.save i(vdd)
.control
set wr_singlescale
set wr_vecnames

* Taken from a transient, since a failed operating point turns into one
* without notice.
tran 1n 300n 0 1n
let idd = -i(vdd)
wrdata pdcur.dat idd
.endc
.end
