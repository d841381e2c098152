* ==============================================================================
* slice.sp  Transimpedance and noise of one slice among eight lit
* ==============================================================================
.include photodiode.inc
.include unit_load.inc

* Wire estimates: a slice output to its adder unit, and out with its next
* stage shared among the eight unit loads. The link model passes in the
* values of the extracted core.
.param cw_slice=15f cw_sum=15f
.param cw_unit={(150e-15 + cw_sum) / 8}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The slice under test and the regulator have supplies of their own, so their
* currents can be told apart.
Vdd     vdd   0     {vdd}
Vdds    vdds  0     {vdd}
Vddr    vddr  0     {vdd}
Vddb    vddb  0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* ------------------------------------------------------------------------------
* Bias and rail regulator
* ------------------------------------------------------------------------------
* The bias feeds the rail target through is; its loop and share outputs go to
* the diodes that take them in the macro.
Xbias   ib    ibs   is    bgood pd    vddb  vss   ginslice_bias
XMlib   ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4
XMlibs  ibs   ibs   vss   vss  sg13_lv_nmos w=20u l=2u ng=4

Xreg    is    rail  vg    rgood pd    vddr  vss   ginslice_rail
Cw_is   is    vss   10f
Cw_rail rail  vss   100f
Cw_vg   vg    vss   100f

* sink bias in place of the offset loop, at I0 plus the photocurrent and at I0
Ibias   vdd   vs    dc 11.25u
XMs0    vs    vs    s0    vss  sg13_lv_nmos w=2u l=1u
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0
Ib0     vdd   vs0   dc 6u
XMr0    vs0   vs0   r0    vss  sg13_lv_nmos w=2u l=1u
XRr0    r0    vss   vss        rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Eight lit slices, the first under test
* ------------------------------------------------------------------------------
Xpd1    in1   cath  photodiode_piece
Iph     cath  in1   dc 5.25u ac 1
Xs1     in1   out   out   vs    vg    rail  pd    vdds  vss   ginslice_tia
Xu1     out   pd    vdd   vss   unit_load cw={cw_unit}
Cw_out  out   vss   {cw_slice}

Xpd2    in2   cath  photodiode_piece
Iph2    cath  in2   dc 5.25u ac 1
Xs2     in2   s2    s2    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu2     s2    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s2   s2    vss   {cw_slice}

Xpd3    in3   cath  photodiode_piece
Iph3    cath  in3   dc 5.25u ac 1
Xs3     in3   s3    s3    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu3     s3    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s3   s3    vss   {cw_slice}

Xpd4    in4   cath  photodiode_piece
Iph4    cath  in4   dc 5.25u ac 1
Xs4     in4   s4    s4    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu4     s4    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s4   s4    vss   {cw_slice}

Xpd5    in5   cath  photodiode_piece
Iph5    cath  in5   dc 5.25u ac 1
Xs5     in5   s5    s5    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu5     s5    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s5   s5    vss   {cw_slice}

Xpd6    in6   cath  photodiode_piece
Iph6    cath  in6   dc 5.25u ac 1
Xs6     in6   s6    s6    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu6     s6    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s6   s6    vss   {cw_slice}

Xpd7    in7   cath  photodiode_piece
Iph7    cath  in7   dc 5.25u ac 1
Xs7     in7   s7    s7    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu7     s7    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s7   s7    vss   {cw_slice}

Xpd8    in8   cath  photodiode_piece
Iph8    cath  in8   dc 5.25u ac 1
Xs8     in8   s8    s8    vs    vg    rail  pd    vdd   vss   ginslice_tia
Xu8     s8    pd    vdd   vss   unit_load cw={cw_unit}
Cw_s8   s8    vss   {cw_slice}

* replica slice, dummy piece and its reference unit
XCdum   inr   vss              cap_cmim w=34.2u l=34.2u
Xr      inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
Xur     sr    pd    vdd   vss   unit_load
Cw_sr   sr    vss   15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse
.control
set wr_singlescale
set wr_vecnames

op

let idd_ma = -1e3 * (i(vdds) + i(vddr) / 9)
let is_ua  = 1e6 * @n.xreg.xmdio.nsg13_lv_nmos[ids]
let rail_v = v(rail)
let out_v  = v(out)
print idd_ma is_ua rail_v out_v

ac dec 40 100k 20g
let zmag = mag(v(out))
let zre  = real(v(out))
let zim  = imag(v(out))
wrdata slice_ac.dat zmag
wrdata slice_response.dat zre zim

* The plot numbers run on after the op plots of the search, so the spectrum
* is taken as the plot before the integrated noise.
noise v(out) Iph dec 40 100k 5g
setplot previous
let onoise = onoise_spectrum
wrdata slice_noise.dat onoise
.endc
.end
