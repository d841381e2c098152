* ==============================================================================
* ginslice_rail.sp  Slice rail regulator on a forced replica stage
* ==============================================================================
.subckt ginslice_rail is rail vg rgood pd vdd vss

* ------------------------------------------------------------------------------
* Target current
* ------------------------------------------------------------------------------
* The mirrors to the target source are cascoded at the diode level, since a
* plain long-L mirror moved the target 12% over the corners with its drain
* voltage.
XMdc    is    is    ig    vss  sg13_lv_nmos w=10u  l=1u ng=2     ; cascode diode on the slice reference
XMdio   ig    ig    vss   vss  sg13_lv_nmos w=10u  l=2u ng=2     ; mirror diode, 10 uA
XRf     ig    isf   vss        rppd w=0.5u l=19u b=0             ; 10 kohm, a 6 MHz pole with the mirror gates
XMtn    tn    isf   vss   vss  sg13_lv_nmos w=35u  l=2u ng=7     ; 3.5 times XMdio
XMtc    tc    is    tn    vss  sg13_lv_nmos w=35u  l=1u ng=7     ; holds tn at the diode level
XMts    pt    pdb   tc    vss  sg13_lv_nmos w=4u   l=0.13u       ; drain switch, the long-L stack leaks 0.5 uA at fast_hot
XMtpd   pt    pt    vdd   vdd  sg13_lv_pmos w=160u l=1u ng=2     ; 0.2 uA a square
XMtp    top   pt    vdd   vdd  sg13_lv_pmos w=480u l=1u ng=6     ; three times XMtpd, wide for 0.14 V of drop at slow_hot

* ------------------------------------------------------------------------------
* Replica stage
* ------------------------------------------------------------------------------
* Two stage-1 fingers, diode-connected since the slice input sits within a
* few mV of d1. Their load is 5% above eight times Rd1, which holds the rail
* 15 mV higher for bandwidth at slow_hot.
XRrep1  top   rmid  vss        rppd w=1u   l=6u  b=0             ; Rd1 at a quarter of its width
XRrep2  rmid  rep   vss        rppd w=1u   l=6u  b=0             ; as XRrep1
XMrep1  rep   rep   vss   vss  sg13_lv_nmos w=5u   l=0.13u       ; one finger of XM1
XMrep2  rep   rep   vss   vss  sg13_lv_nmos w=5u   l=0.13u       ; as XMrep1

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* A folded cascode: the rail sits 0.14 V under vdd at slow_hot, where a pair on
* diode loads has no headroom left, and vg must reach down to 0.35 V.
XMea    fa    rail  tail  vss  sg13_lv_nmos w=40u  l=1u ng=8     ; rail above top raises vg
XMeb    fb    top   tail  vss  sg13_lv_nmos w=40u  l=1u ng=8     ; matches XMea
XMtail  tail  isf   vss   vss  sg13_lv_nmos w=75u  l=2u ng=15    ; 75 uA for the wake-up slew
XMsa    fa    pe    vdd   vdd  sg13_lv_pmos w=60u  l=0.5u ng=3   ; 1.5 times XMepd, 15 uA left in each cascode
XMsb    fb    pe    vdd   vdd  sg13_lv_pmos w=60u  l=0.5u ng=3   ; matches XMsa
XMca    ya    vcp   fa    vdd  sg13_lv_pmos w=10u  l=0.5u ng=2   ; cascode
XMcb    vg    vcp   fb    vdd  sg13_lv_pmos w=10u  l=0.5u ng=2   ; matches XMca
XMna    ya    ya    vss   vss  sg13_lv_nmos w=5u   l=2u          ; output mirror, carries little so its DIBL offset stays small
XMnbs   vg    pdb   nb    vss  sg13_lv_nmos w=4u   l=0.13u       ; drain switch, off path from the pulled-up vg
XMnb    nb    ya    vss   vss  sg13_lv_nmos w=5u   l=2u          ; matches XMna
Cw_tail tail  vss   5f

* source and cascode bias
* The sources have a diode of their own, so the wide target mirror on pt
* stays off the path that wakes the amplifier.
XMes    pe    pdb   ec    vss  sg13_lv_nmos w=4u   l=0.13u       ; drain switch as XMts
XMec    ec    is    en    vss  sg13_lv_nmos w=35u  l=1u ng=7     ; cascode as XMtc
XMen    en    isf   vss   vss  sg13_lv_nmos w=35u  l=2u ng=7     ; 3.5 times XMdio
XMepd   pe    pe    vdd   vdd  sg13_lv_pmos w=40u  l=0.5u ng=2   ; diode of XMsa and XMsb
XMcbs   vcp   pdb   cbn   vss  sg13_lv_nmos w=1u   l=0.13u       ; drain switch as XMts
XMcbn   cbn   isf   vss   vss  sg13_lv_nmos w=5u   l=2u          ; 5 uA
XMcbp   vcp   vcp   vdd   vdd  sg13_lv_pmos w=2u   l=2u          ; narrow, sets about 0.2 V across XMsa

* Miller capacitor across the pass devices
* Above the loop crossover it ties the pass gates to the rail, so the rail
* looks into 1/gm of the nine pass devices instead of the decoupling alone.
XCc     vg    rail             cap_cmim w=44.7u l=44.7u          ; 3 pF, well over 90 deg of margin and a fast wake-up
Cw_vg   vg    vss   50f

* ------------------------------------------------------------------------------
* Rail-good
* ------------------------------------------------------------------------------
* The rail comes up a few hundred ns after the reference, so the offset loop
* waits for it. The pair's 4:1 width ratio trips with the rail 40 to 70 mV
* under its target, well clear of the regulation error in operation.
XMga    ga    rail  gt    vss  sg13_lv_nmos w=8u   l=1u ng=2     ; four times XMgb, sets the trip offset
XMgb    gb    top   gt    vss  sg13_lv_nmos w=2u   l=1u          ; target side
XMgt    gt    isf   vss   vss  sg13_lv_nmos w=5u   l=2u          ; 5 uA tail
XMgla   ga    ga    vdd   vdd  sg13_lv_pmos w=8u   l=1u          ; wide, keeps ga high enough at slow_cold
XMglb   gb    ga    vdd   vdd  sg13_lv_pmos w=8u   l=1u          ; matches XMgla, gb high with the rail up
XMgpd   gb    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds gb low in power-down
XMgi1n  gbb   gb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMgi1p  gbb   gb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMgi2n  rgood gbb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMgi2p  rgood gbb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMinvn  pdb   pd    vss   vss  sg13_lv_nmos w=1u   l=0.13u       ; drives the drain switches
XMinvp  pdb   pd    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMpuvg  vg    pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; pass gates to vdd
XMpupt  pt    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum pull-ups, sources off
XMpupe  pe    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMpucp  vcp   pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMpdya  ya    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum pull-down, mirror off
XMpdf   isf   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; only holds the filtered gate
.ends ginslice_rail
