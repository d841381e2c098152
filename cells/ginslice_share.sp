* ==============================================================================
* ginslice_share.sp  Servo of the adder current share
* ==============================================================================
.subckt ginslice_share sense pbias ib pd vdd vss

* level, 0.62 of vdd
XMdsw   vtt   pd    vdd   vdd  sg13_lv_pmos w=2u  l=0.13u        ; switch, under 0.5% of the divider
XRt     vtt   vt    vss        rppd w=0.5u l=88u  b=0            ; 45 kohm
XRb     vt    vss   vss        rppd w=0.5u l=144u b=0            ; 74 kohm, 10 uA

* symmetrical amplifier
XMib    ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4      ; takes 10 uA from the bias
XMt     tsw   ib    vss   vss  sg13_lv_nmos w=10u l=2u ng=2      ; 5 uA tail
XMts    tail  pdb   tsw   vss  sg13_lv_nmos w=1u  l=0.13u        ; switch, the long tail alone leaks 0.3 uA at fast_hot
XMa     da    sense tail  vss  sg13_lv_nmos w=6u  l=4u           ; sense above vt raises pbias
XMb     db    vt    tail  vss  sg13_lv_nmos w=6u  l=4u           ; matches XMa
XMla    da    da    vdd   vdd  sg13_lv_pmos w=4u  l=2u           ; long L for output resistance
XMlb    db    db    vdd   vdd  sg13_lv_pmos w=4u  l=2u           ; matches XMla
XMoa    pbias da    vdd   vdd  sg13_lv_pmos w=8u  l=2u ng=2      ; twice XMla, 10 uA of slew into pbias
XMob    nd    db    vdd   vdd  sg13_lv_pmos w=8u  l=2u ng=2      ; matches XMoa
XMnd    nd    nd    ndsw  vss  sg13_lv_nmos w=4u  l=2u           ; output mirror, lets pbias swing low at 1.08 V
XMnds   ndsw  pdb   vss   vss  sg13_lv_nmos w=1u  l=0.13u        ; matches XMns
XMno    pbias nd    nsw   vss  sg13_lv_nmos w=4u  l=2u           ; matches XMnd
XMns    nsw   pdb   vss   vss  sg13_lv_nmos w=1u  l=0.13u        ; switch, cuts the pbias pull-up path in power-down
Cw_tail tail  vss   2f

* wake-up pull-downs
* After power-down pbias starts at vdd, and the amplifier alone slews 20 pF
* at 10 uA. XMk pulls pbias down while sense lies more than a threshold
* under vt. The detector XMdet, a small share copy, holds a limited pull-down
* on until the shares conduct. Both are off in operation.
XMk     pbias vt    sense vss  sg13_lv_nmos w=8u  l=1u           ; long, so its low threshold turns it on early

XMdet   det   pbias vdd   vdd  sg13_lv_pmos w=2u  l=0.25u        ; share density, trips well under the operating current
XMwk    det   ib    vss   vss  sg13_lv_nmos w=1u  l=2u           ; 0.5 uA detector load
XMdpd   det   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds det low in power-down
XMdin   detb  det   vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMdip   detb  det   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMw1    pbias detb  w1    vss  sg13_lv_nmos w=2u  l=0.13u        ; switch
XMw2    w1    pdb   w2    vss  sg13_lv_nmos w=2u  l=0.13u        ; switch, off in power-down
XMw3    w2    ib    vss   vss  sg13_lv_nmos w=40u l=0.5u ng=4    ; limits the pull-down to tens of uA
Cw_det  det   vss   2f

* share gate decoupling
* Sets the servo crossover near 1.5 to 5 MHz. It also keeps small the out
* signal that reaches pbias through the share drain-gate capacitance, which
* otherwise adds a step to the response near the servo crossover.
XCd     pbias vdd              cap_cmim w=115u l=115u            ; 20 pF

* power-down
XMinvn  pdb   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinvp  pdb   pd    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMpu    pbias pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; shares off in power-down
XMpdib  ib    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds the tail off
XMpdn   nd    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds the output mirror off
.ends ginslice_share
