* ==============================================================================
* ginslice_refunit.sp  Reference unit, one eighth of the adder
* ==============================================================================
.subckt ginslice_refunit a ref pd vdd vss

* unit on eight times the load
XMu     refu  a     vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; equal to one adder unit
XMhdr   vddh  pd    vdd   vdd  sg13_lv_pmos w=8u l=0.13u ng=1    ; same drop as the adder header at one eighth of its current
XRl1    vddh  rmid  vss        rppd w=1u l=5.45u b=0             ; two adder load segments in series
XRl2    rmid  refu  vss        rppd w=1u l=5.45u b=0             ; as XRl1
Cw_refu refu  vss   5f

* current share, one eighth of the adder
XMps    refu  pbias vdd   vdd  sg13_lv_pmos w=10u l=0.26u ng=2   ; two adder fingers
XMpdio  pbias pbias vdd   vdd  sg13_lv_pmos w=5u  l=0.26u ng=1   ; ratio 2 keeps the adder current ratio
XMr1    pbias a     vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; four adder replicas, a carries no data
XMr2    pbias a     vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr3    pbias a     vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr4    pbias a     vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1

* low-pass to ref
XRlp    refu  ref   vss        rppd w=0.5u l=38.4u b=0           ; 20 kohm
XClp    ref   vss              cap_cmim w=32.7u l=32.7u          ; 1.6 pF, pole near 5 MHz filters replica noise

* power-down
XMinvn  pdb   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinvp  pdb   pd    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMpu    pbias pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum pull-up, share off in power-down
.ends ginslice_refunit
