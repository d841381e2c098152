* ==============================================================================
* wakeup.sp  Dark wake-up after a long and after short power-downs
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vcath   cath  0     {vdd}

* pd released at 0.1 us from the operating point in power-down, then pulses
* of 0.3, 0.5 and 0.7 us and a 10 ns glitch from steady operation, each release
* followed by 2.5 us
Vpd     pd    0     PWL(0 {vdd} 99.5n {vdd} 100.5n 0
+                       2599.5n 0 2600.5n {vdd} 2899.5n {vdd} 2900.5n 0
+                       5399.5n 0 5400.5n {vdd} 5899.5n {vdd} 5900.5n 0
+                       8399.5n 0 8400.5n {vdd} 9099.5n {vdd} 9100.5n 0
+                       11599.5n 0 11600.5n {vdd} 11609.5n {vdd} 11610.5n 0)

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

* Settling to a 5 mV window needs no tighter tolerance than this, and the
* extracted core runs in half the time with it.
.option reltol=1e-3

.save v(out) v(ref) i(vdd) v(pd) v(vdd)
.control
set wr_singlescale
set wr_vecnames

tran 1n 14.11u 0 5n
let vout = v(out)
let vref = v(ref)
let idd = -i(vdd)
let pd = v(pd)
let vdd = v(vdd)
wrdata wakeup.dat vout vref idd pd vdd
.endc
.end
