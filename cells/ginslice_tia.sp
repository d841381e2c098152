* ==============================================================================
* ginslice_tia.sp  Shunt-feedback TIA slice for one photodiode piece
* ==============================================================================
.subckt ginslice_tia in fb out vsink pd vdd vss

* power-down header
XMhdr   vddl  pd    vdd   vdd  sg13_lv_pmos w=96u  l=0.13u ng=16 ; 30 mV drop at 1.7 mA, slow_cold

* stage 1
XM1     d1    in    vss   vss  sg13_lv_nmos w=48u  l=0.13u ng=8  ; gm about 11 mS at 1.1 mA for input noise
XRd1    vddl  d1    vss        rppd w=4u   l=8.2u  b=0           ; 540 ohm, sets d1 near the stage-2 VGS
Cw_d1   d1    vss   4f

* stage 2
XM2     d2    d1    vss   vss  sg13_lv_nmos w=10u  l=0.13u ng=2  ; 0.28 mA, gm/ID about 10
XRd2    vddl  d2    vss        rppd w=1u   l=9.5u  b=0           ; 2.5 kohm load
XRs2    d2    d1    vss        rppd w=0.5u l=19.1u b=0           ; 10 kohm drain-gate shunt, holds gain near 3
Cw_d2   d2    vss   3f

* stage 3
XM3     out   d2    vss   vss  sg13_lv_nmos w=14u  l=0.13u ng=2  ; 0.3 mA to drive the adder unit
XRd3    vddl  out   vss        rppd w=1u   l=6.8u  b=0           ; 1.8 kohm load
XRs3    out   d2    vss        rppd w=0.5u l=19.1u b=0           ; 10 kohm drain-gate shunt
Cw_out  out   vss   5f

* feedback
XRf     in    fb    vss        rppd w=1u   l=19.1u b=0           ; 5 kohm, sets 69 dBohm with the adder unit gain
Cw_in   in    vss   5f

* offset sink
XMsink  in    vsink sink_s vss sg13_lv_nmos w=2u l=1u            ; 6 uA dark at VG 0.44 V, small drain load on in
XRsink  sink_s vss  vss        rppd w=0.5u l=19u   b=0           ; 10 kohm degeneration flattens gm with photocurrent

* power-down clamps
XMpd1   in    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, adds little to the input node
XMpd2   d1    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; as XMpd1
XMpd3   d2    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; as XMpd1
.ends ginslice_tia
