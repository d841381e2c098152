* ==============================================================================
* ginslice_adder.sp  Split common-source adder of the eight slices
* ==============================================================================
.subckt ginslice_adder a1 a2 a3 a4 a5 a6 a7 a8 out pbias pd vdd vss

* summing units
* The units keep the stage-1 length, so they run at the stage-1 current
* density that the slice reference sets, and their gm follows it.
XMu1    out   a1    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; unit gain 0.7 to 1.1 on 450 ohm over corners
XMu2    out   a2    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu3    out   a3    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu4    out   a4    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu5    out   a5    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu6    out   a6    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu7    out   a7    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1
XMu8    out   a8    vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2   ; as XMu1

* load, four equal segments
XMhdr   vddh  pd    vdd   vdd  sg13_lv_pmos w=64u l=0.13u ng=8   ; 10 mV drop at 1.1 mA
XRl1    vddh  out   vss        rppd w=1u l=6.8u b=0              ; four in parallel give 450 ohm
XRl2    vddh  out   vss        rppd w=1u l=6.8u b=0              ; as XRl1
XRl3    vddh  out   vss        rppd w=1u l=6.8u b=0              ; as XRl1
XRl4    vddh  out   vss        rppd w=1u l=6.8u b=0              ; as XRl1

* current share, gate from the servo
XMs1    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; wide, so pbias stays above 0.45 V at 1.08 V
XMs2    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs3    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs4    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs5    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs6    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs7    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
XMs8    out   pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8   ; as XMs1
.ends ginslice_adder
