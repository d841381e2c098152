* ==============================================================================
* ginslice_tia.sp  Shunt-feedback TIA slice on the regulated rail
* ==============================================================================
.subckt ginslice_tia in fb out vsink vg rail pd vdd vss

* power-down header and pass device
XMhdr   vsw   pd    vdd   vdd  sg13_lv_pmos w=400u l=0.26u ng=80 ; 30 mV at 2 mA, long L for the off current at fast_hot
XMpass  rail  vg    vsw   vdd  sg13_lv_pmos w=200u l=0.13u ng=40 ; 0.11 V at slow_hot with bcs passives, regulation kept

* rail decoupling, a regular array of four
XCdec1  rail  vss              cap_cmim w=55u  l=55u             ; 4.5 pF, four give one ninth of the rail decoupling
XCdec2  rail  vss              cap_cmim w=55u  l=55u             ; as XCdec1
XCdec3  rail  vss              cap_cmim w=55u  l=55u             ; as XCdec1
XCdec4  rail  vss              cap_cmim w=55u  l=55u             ; as XCdec1

* stage 1
XM1     d1    in    vss   vss  sg13_lv_nmos w=80u  l=0.13u ng=16 ; 10.7 mS at 0.83 mA for input noise
XRd1    rail  d1    vss        rppd w=4u   l=5.69u b=0           ; 390 ohm

* stage 2
XM2     d2    d1    vss   vss  sg13_lv_nmos w=42u  l=0.13u ng=6  ; 0.52 mA at the stage-1 density, a fast d2
XRd2    rail  d2    vss        rppd w=2u   l=5.5u  b=0           ; 750 ohm, gain near 3 with the shunt
XRs2    d2    d1    vss        rppd w=0.5u l=45u   b=0           ; 23 kohm, holds the level and the loop damping

* stage 3
XM3     out   d2    vss   vss  sg13_lv_nmos w=40u  l=0.13u ng=8  ; 0.21 mA, drives the adder unit
XRd3    rail  out   vss        rppd w=2u   l=10.5u b=0           ; 1.4 kohm, little signal current into the rail
XRs3    out   d2    vss        rppd w=0.5u l=45u   b=0           ; as XRs2

* feedback
XRf     in    fb    vss        rppd w=1u   l=19.23u b=0          ; 5 kohm

* rail cancellation
* With every piece lit, the slices' signal currents move the rail, and the rail
* reaches out through d1 as peaking. XCx feeds the rail into the input in the
* opposite sense.
XCx     in    rail             cap_cmim w=9.5u l=9.5u            ; 0.14 pF, sized against the peaking at fast_cold

* offset sink
XMsink  in    vsink sink_s vss sg13_lv_nmos w=2u l=1u            ; 6 uA dark at VG 0.44 V, small drain load on in
XRsink  sink_s vss  vss        rppd w=0.5u l=19u   b=0           ; 10 kohm degeneration flattens gm with photocurrent

* power-down clamps
XMpd1   in    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, adds little to the input node
XMpd2   d1    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; as XMpd1
XMpd3   d2    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; as XMpd1
.ends ginslice_tia
