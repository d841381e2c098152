* ==============================================================================
* ginslice_adder.sp  Split common-source adder of the eight slices
* ==============================================================================
.subckt ginslice_adder a1 a2 a3 a4 a5 a6 a7 a8 out pd vdd vss

* summing units
XMu1    out   a1    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; 0.3 mA at the slice level, 2.1 um2 for matching
XMu2    out   a2    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu3    out   a3    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu4    out   a4    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu5    out   a5    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu6    out   a6    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu7    out   a7    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
XMu8    out   a8    vss   vss  sg13_lv_nmos w=7u l=0.3u ng=2     ; as XMu1
Cw_out  out   vss   20f

* load, four equal segments
XMhdr   vddh  pd    vdd   vdd  sg13_lv_pmos w=64u l=0.13u ng=8   ; 10 mV drop at 1.3 mA
XRl1    vddh  out   vss        rppd w=1u l=5.45u b=0             ; four in parallel give 363 ohm
XRl2    vddh  out   vss        rppd w=1u l=5.45u b=0             ; as XRl1
XRl3    vddh  out   vss        rppd w=1u l=5.45u b=0             ; as XRl1
XRl4    vddh  out   vss        rppd w=1u l=5.45u b=0             ; as XRl1

* current share, half of the units
XMps    out   pbias vdd   vdd  sg13_lv_pmos w=80u l=0.26u ng=16  ; eight times the diode, 1.25 mA
XMpdio  prep  prep  vdd   vdd  sg13_lv_pmos w=10u l=0.26u ng=2   ; takes the replica current
XMr1    prep  a1    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; one sixteenth of a unit on each slice
XMr2    prep  a2    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr3    prep  a3    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr4    prep  a4    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr5    prep  a5    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr6    prep  a6    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr7    prep  a7    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1
XMr8    prep  a8    vss   vss  sg13_lv_nmos w=0.5u l=0.3u        ; as XMr1

* The replicas carry the data too, so the share is filtered well below the
* low cut-off. Otherwise it would take half of the signal below a few MHz.
XRf     prep  pbias vss        rppd w=0.5u l=384u b=0            ; 200 kohm
XCf     vdd   pbias            cap_cmim w=73u l=73u              ; 8 pF, pole near 100 kHz

* wake bypass of the filter
XMinv1n pdb   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinv1p pdb   pd    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XRt     pdb   timer vss        rppd w=0.5u l=865u b=0            ; 450 kohm
XCt     timer vss              cap_cmim w=36.5u l=36.5u          ; 2 pF, bypass for about 0.6 us after release, ahead of the end of acquire
XMinv2n bypn  timer vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinv2p bypn  timer vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMinv3n bypp  bypn  vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinv3p bypp  bypn  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMbypn  prep  bypn  pbias vss  sg13_lv_nmos w=4u   l=0.13u       ; with the PMOS below, 2 kohm across 0.4 to 0.7 V
XMbypp  prep  bypp  pbias vdd  sg13_lv_pmos w=8u   l=0.13u       ; twice the NMOS for the weaker hole mobility

* power-down pull-ups
XMpu1   pbias pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum pull-up, share off in power-down
XMpu2   prep  pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum pull-up
.ends ginslice_adder
