* ==============================================================================
* ginslice_frontend.sp  Sliced-photodiode receiver front end, top level
* ==============================================================================
.subckt ginslice_frontend in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss

* signal path
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vsink pd vdd vss ginslice_core

* replica slice and reference
Xrep    inr sr sr vs0 pd vdd vss ginslice_tia
XCdum   inr vss cap_cmim w=34.2u l=34.2u                         ; 1.75 pF, same loop margin as a slice
Xref    sr ref pd vdd vss ginslice_refunit
Cw_sr   sr  vss 15f

* offset loop and bias
Xloop   out ref vsink vs0 ib bgood pd vdd vss ginslice_loop
Xbias   ib bgood pd vdd vss ginslice_bias
Cw_vs0  vs0 vss 20f
Cw_ib   ib  vss 10f
.ends ginslice_frontend
