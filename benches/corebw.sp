* ==============================================================================
* corebw.sp  Bandwidth of the core with its pieces and fixed sinks
* ==============================================================================
.include photodiode.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* ------------------------------------------------------------------------------
* Photodiode, one eighth of the average current in each piece
* ------------------------------------------------------------------------------
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode
I1      cath  in1   dc 5.25u ac 0.125
I2      cath  in2   dc 5.25u ac 0.125
I3      cath  in3   dc 5.25u ac 0.125
I4      cath  in4   dc 5.25u ac 0.125
I5      cath  in5   dc 5.25u ac 0.125
I6      cath  in6   dc 5.25u ac 0.125
I7      cath  in7   dc 5.25u ac 0.125
I8      cath  in8   dc 5.25u ac 0.125

* ------------------------------------------------------------------------------
* Bias, rail regulator and the adder share servo, wired as in the macro
* ------------------------------------------------------------------------------
* The offset loop is absent: a diode of its size takes ib, and rgood, which
* only the loop reads, is left open.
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
* Ideal currents stand in for the loop: I0 plus the photocurrent for the
* slice sinks, I0 alone for the replica.
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0
Ib0     vdd   vs0   dc 6u
XMr0    vs0   vs0   r0    vss  sg13_lv_nmos w=2u l=1u
XRr0    r0    vss   vss        rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Core, the next stage and the loop's input low-pass
* ------------------------------------------------------------------------------
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vs pbias vg rail pd vdd vss ginslice_core
Cout    out   vss   150f
XRlp    out   outlp vss        rppd w=0.5u l=38.4u b=0
XClp    outlp vss              cap_cmim w=11.5u l=11.5u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The file names are those that post.py slice reads for a DC-coupled response.
.option sparse
.control
set wr_singlescale
set wr_vecnames

op
let idd_ma = -1e3 * i(vdd)
let rail_v = v(rail)
let out_v = v(out)
print idd_ma rail_v out_v

ac dec 40 100k 20g
let zmag = mag(v(out))
wrdata slice_ac.dat zmag

noise v(out) I1 dec 40 100k 5g
setplot noise1
let onoise = onoise_spectrum
wrdata slice_noise.dat onoise
.endc
.end
