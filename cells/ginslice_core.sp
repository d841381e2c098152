* ==============================================================================
* ginslice_core.sp  Eight slices on the regulated rail and the adder
* ==============================================================================
.subckt ginslice_core in1 in2 in3 in4 in5 in6 in7 in8 out vsink pbias vg rail pd vdd vss

* slices
Xs1  in1 s1 s1 vsink vg rail pd vdd vss ginslice_tia
Xs2  in2 s2 s2 vsink vg rail pd vdd vss ginslice_tia
Xs3  in3 s3 s3 vsink vg rail pd vdd vss ginslice_tia
Xs4  in4 s4 s4 vsink vg rail pd vdd vss ginslice_tia
Xs5  in5 s5 s5 vsink vg rail pd vdd vss ginslice_tia
Xs6  in6 s6 s6 vsink vg rail pd vdd vss ginslice_tia
Xs7  in7 s7 s7 vsink vg rail pd vdd vss ginslice_tia
Xs8  in8 s8 s8 vsink vg rail pd vdd vss ginslice_tia

* adder
Xadd s1 s2 s3 s4 s5 s6 s7 s8 out pbias pd vdd vss ginslice_adder


.ends ginslice_core
