* ==============================================================================
* adderunit.sp  Gain of the adder units from one slice output
* ==============================================================================
.include photodiode.inc

* Wire estimate of out; the link model passes in the value of the extracted
* core.
.param cw_sum=100f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* ------------------------------------------------------------------------------
* Bias, rail regulator and the adder share servo, wired as in the macro
* ------------------------------------------------------------------------------
* The offset loop is absent: a diode of its size takes ib.
Xbias   ib    ibs   is    bgood pd    vdd   vss   ginslice_bias
XMlib   ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4
Xreg    is    rail  vg    rgood pd    vdd   vss   ginslice_rail

Xrep    inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
XCdum   inr   vss              cap_cmim w=34.2u l=34.2u
Xref    sr    ref   refdrain    pbias pd    vdd   vss   ginslice_refunit
Xshare  refdrain    pbias ibs   pd    vdd   vss   ginslice_share
Cref    ref   vss   150f

Cw_rd   refdrain    vss   5f
Cw_sr   sr    vss   15f
Cw_is   is    vss   10f
Cw_ib   ib    vss   10f
Cw_ibs  ibs   vss   10f
Cw_pb   pbias vss   30f

* ------------------------------------------------------------------------------
* Sink bias in place of the offset loop
* ------------------------------------------------------------------------------
* Ideal currents stand in for the loop: I0 plus one eighth of the average
* photocurrent for the driving slice, I0 alone for the replica.
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0
Ib0     vdd   vs0   dc 6u
XMr0    vs0   vs0   r0    vss  sg13_lv_nmos w=2u l=1u
XRr0    r0    vss   vss        rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* One lit slice drives all eight units
* ------------------------------------------------------------------------------
* The units see a real slice output at its operating level; the response is
* taken from the slice output to out, so the heavier load on the one slice
* does not enter it.
Xpd     in    cath  photodiode_piece
Iph     cath  in    dc 5.25u ac 1
Xs      in    a     a     vs    vg    rail  pd    vdd   vss   ginslice_tia
Cw_a    a     vss   15f

Xadd    a     a     a     a     a     a     a     a     out   pbias pd    vdd   vss   ginslice_adder

* ------------------------------------------------------------------------------
* Next stage and the loop's input low-pass
* ------------------------------------------------------------------------------
Cout    out   vss   150f
Cw_out  out   vss   {cw_sum}
XRlp    out   outlp vss        rppd w=0.5u l=38.4u b=0
XClp    outlp vss              cap_cmim w=11.5u l=11.5u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

op
let a_v   = v(a)
let out_v = v(out)
print a_v out_v

ac dec 40 100k 20g
let gain = v(out) / v(a) / 8
let gre  = real(gain)
let gim  = imag(gain)
wrdata unit_response.dat gre gim
.endc
.end
