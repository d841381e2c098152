* ==============================================================================
* offset.sp  Dark out-ref offset of the whole path, loop closed
* ==============================================================================
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

.control
op
let offset_mv = 1e3 * (v(out) - v(ref))
print offset_mv

* every node voltage, a starting point for the mismatch draws
set filetype=ascii
write op.raw
.endc
.end
