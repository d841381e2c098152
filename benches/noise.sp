* ==============================================================================
* noise.sp  Output noise of the whole macro between out and ref
* ==============================================================================
.include ../cells/ginslice_core.sp
.include ../cells/ginslice_frontend.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* photodiode at the average photocurrent
.param iavg=42u
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode
I1      cath  in1   dc {iavg/8} ac 0.125
I2      cath  in2   dc {iavg/8} ac 0.125
I3      cath  in3   dc {iavg/8} ac 0.125
I4      cath  in4   dc {iavg/8} ac 0.125
I5      cath  in5   dc {iavg/8} ac 0.125
I6      cath  in6   dc {iavg/8} ac 0.125
I7      cath  in7   dc {iavg/8} ac 0.125
I8      cath  in8   dc {iavg/8} ac 0.125

* macro and its loads
Xfe     in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss ginslice_frontend
Cout    out   0     150f
Cref    ref   0     150f

* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse
.control
set wr_singlescale
set wr_vecnames

ac dec 40 10k 5g
let zmag = mag(v(out) - v(ref))
wrdata noise_ac.dat zmag

noise v(out, ref) I1 dec 40 100k 5g
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
.endc
.end
