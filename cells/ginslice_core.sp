* ==============================================================================
* ginslice_core.sp  Eight slices and the adder
* ==============================================================================
.subckt ginslice_core in1 in2 in3 in4 in5 in6 in7 in8 out vsink pd vdd vss

* slices
Xs1  in1 s1 s1 vsink pd vdd vss ginslice_tia
Xs2  in2 s2 s2 vsink pd vdd vss ginslice_tia
Xs3  in3 s3 s3 vsink pd vdd vss ginslice_tia
Xs4  in4 s4 s4 vsink pd vdd vss ginslice_tia
Xs5  in5 s5 s5 vsink pd vdd vss ginslice_tia
Xs6  in6 s6 s6 vsink pd vdd vss ginslice_tia
Xs7  in7 s7 s7 vsink pd vdd vss ginslice_tia
Xs8  in8 s8 s8 vsink pd vdd vss ginslice_tia

* adder
Xadd s1 s2 s3 s4 s5 s6 s7 s8 out pd vdd vss ginslice_adder

* wiring estimate, slice to unit and the shared vsink line
Cw_s1 s1 vss 15f
Cw_s2 s2 vss 15f
Cw_s3 s3 vss 15f
Cw_s4 s4 vss 15f
Cw_s5 s5 vss 15f
Cw_s6 s6 vss 15f
Cw_s7 s7 vss 15f
Cw_s8 s8 vss 15f
Cw_vsink vsink vss 60f
.ends ginslice_core
