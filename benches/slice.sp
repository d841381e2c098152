* ==============================================================================
* slice.sp  Transimpedance and noise of one slice with its piece and load
* ==============================================================================
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* piece at one eighth of the average photocurrent
Xpd     in    cath  photodiode_piece
Iph     cath  in    dc 5.25u ac 1

* sink bias, a sink copy at the standing current plus the photocurrent
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0

* slice
Xs      in    out   out   vs    pd    vdd   vss   ginslice_tia

* common-mode load, one unit on eight times the load
Xu      out   ul    pd    vdd   vss   ginslice_refunit
Cw_out  out   0     15f
Cu      xu.refu 0   21f

.option sparse
.control
set wr_singlescale
set wr_vecnames

op
let idd_ma = -1e3 * i(vdd)
print idd_ma

ac dec 40 100k 20g
let zmag = mag(v(out))
wrdata slice_ac.dat zmag

noise v(out) Iph dec 40 100k 5g
setplot noise1
let onoise = onoise_spectrum
wrdata slice_noise.dat onoise
.endc
.end
