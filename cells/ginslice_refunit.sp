* ==============================================================================
* ginslice_refunit.sp  Reference unit, half of the adder
* ==============================================================================
.subckt ginslice_refunit a ref drain pbias pd vdd vss

* gate filter
* The replica output carries no signal, so the four unit gates sit behind an
* RC. It keeps their Miller load out of the replica loop.
XRg     a     ag    vss        rppd w=1u l=19.2u b=0             ; 5 kohm, isolates the gates above 30 MHz
XCg     ag    vss              cap_cmim w=25.8u l=25.8u          ; 1 pF

* four units on twice the adder load
* Four units average the unit mismatch, which reaches ref with eight times
* the gain of one adder unit and sets the loop capture margin.
XMu1    drain ag    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; equal to one adder unit
XMu2    drain ag    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu3    drain ag    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu4    drain ag    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMhdr   vddh  pd    vdd   vdd  sg13_lv_pmos w=32u l=0.13u ng=4   ; same drop as the adder header at half its current
XRl1    vddh  drain vss        rppd w=1u l=6.8u b=0              ; two adder load segments in parallel
XRl2    vddh  drain vss        rppd w=1u l=6.8u b=0              ; as XRl1
Cw_d    drain vss   10f

* current share, half of the adder
XMs1    drain pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; equal to one adder share device
XMs2    drain pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs3    drain pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs4    drain pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1

* low-pass to ref
XRlp    drain ref   vss        rppd w=0.5u l=38.4u b=0           ; 20 kohm
XClp    ref   vss              cap_cmim w=32.7u l=32.7u          ; 1.6 pF, pole near 5 MHz filters replica noise
.ends ginslice_refunit
