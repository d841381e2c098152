* ==============================================================================
* ginslice_frontend.sp  Sliced-photodiode receiver front end, top level
* ==============================================================================
.subckt ginslice_frontend in1 in2 in3 in4 in5 in6 in7 in8 out ref pd vdd vss

* signal path
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vsink pbias vg rail pd vdd vss ginslice_core

* slice rail
Xreg    is rail vg rgood pd vdd vss ginslice_rail

* replica slice on the same rail, reference unit and the adder share servo
Xrep    inr sr sr vs0 vg rail pd vdd vss ginslice_tia
XCdum   inr vss cap_cmim w=34.2u l=34.2u                         ; 1.75 pF, same loop margin as a slice
Xref    sr ref refdrain pbias pd vdd vss ginslice_refunit
Xshare  refdrain pbias ibs pd vdd vss ginslice_share
Cw_rd   refdrain vss 5f
Cw_sr   sr  vss 15f

* offset loop and bias
Xloop   out ref vsink vs0 ib bgood rgood pd vdd vss ginslice_loop
Xbias   ib ibs is bgood pd vdd vss ginslice_bias
Cw_is   is  vss 10f
Cw_vs0  vs0 vss 20f
Cw_ib   ib  vss 10f
Cw_ibs  ibs vss 10f
Cw_pb   pbias vss 30f
.ends ginslice_frontend
