* ==============================================================================
* ginslice_bias.sp  Loop and slice references with start-up and bias-good
* ==============================================================================
.subckt ginslice_bias ib ibs is bgood pd vdd vss

* ------------------------------------------------------------------------------
* Loop reference core
* ------------------------------------------------------------------------------
XMdiode gn    gn    vss   vss  sg13_lv_nmos w=10u  l=1u   ng=2  ; unit device, moderate inversion at 10 uA
XMbeta  bd    gn    rs    vss  sg13_lv_nmos w=40u  l=1u   ng=8  ; K = 4
XRset1  rs    rmid  vss        rppd w=1u l=10.5u b=0            ; 5.6 kohm in two halves, 10 uA at tt with bd held low
XRset2  rmid  vss   vss        rppd w=1u l=10.5u b=0            ; second half
XMpn    gn    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; long L mirror, low Vov for headroom at ib
XMpp    gp    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; matches XMpn
XMout   ib    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; 10 uA out of ib
XMouts  ibs   gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; 10 uA out of ibs for the share servo
Cw_gn   gn    vss   5f
Cw_gp   gp    vss   5f

* K drain cascode
* XMcas holds bd one long-channel VGS above vss instead of at vdd - VSG, which
* takes most of the supply slope out of the reference. Its gate bias is fed
* from vdd, not from the core, because a bias from the core's own mirror left
* the operating point of the macro without a solution path at the cold corners.
* cg falls to vss in power-down, so XMcas also opens the K branch.
XMcas   gp    cg    bd    vss  sg13_lv_nmos w=2u   l=0.13u      ; cascode and pd drain switch, the K device leaks 1.6 uA at fast_hot
XMcb    cg    pdi   vdd   vdd  sg13_lv_pmos w=1u   l=10u        ; 3 to 9 uA from vdd, off in power-down
XMcd    cg    cg    cf    vss  sg13_lv_nmos w=0.5u l=0.13u      ; VGS of XMcas at a like density
XMcf    cf    cf    vss   vss  sg13_lv_nmos w=1u   l=1u         ; bd near 0.3 V, long L for a low VGS
Cw_cg   cg    vss   2f

* ------------------------------------------------------------------------------
* Slice reference core
* ------------------------------------------------------------------------------
* Both sides are 0.13 um devices, so gm of a unit finger holds against XRk
* and a stage-1 finger at the same current density follows. The unit and K
* devices are separate instances because the kit draws length mismatch per
* instance, and one wide device keeps a 1.5% sigma of its length.
XMsu1   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; one stage-1 finger, 10 uA/um at tt
XMsu2   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu3   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu4   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu5   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu6   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu7   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1
XMsu8   ud    ug    vss   vss  sg13_lv_nmos w=5u   l=0.13u      ; as XMsu1, 40 um in all for 1.1% sigma
XMsk1   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; sixteenth of the unit density
XMsk2   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk3   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk4   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk5   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk6   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk7   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XMsk8   kd    ug    ks    vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ; as XMsk1
XRk     ks    vss   vss        rppd w=4u l=38u b=0              ; 2.5 kohm, 0.13 V at tt
XMspu   ug    sp    vdd   vdd  sg13_lv_pmos w=320u l=2u ng=32   ; unit side, 0.42 mA at tt, L = 2u for the supply slope
XMspk   sp    sp    vdd   vdd  sg13_lv_pmos w=40u  l=2u ng=4    ; K side, one eighth of XMspu
XMsout  is    sp    vdd   vdd  sg13_lv_pmos w=8u   l=2u          ; one fortieth of XMspu, 10 uA into the rail target
Cw_ug   ug    vss   20f
Cw_sp   sp    vss   15f

* Drain cascodes
* Both drains follow vcas instead of the supply, so drain-induced barrier
* lowering no longer moves the balance. The K cascode runs at half the
* density, which puts the K device's drain-source voltage near the unit's.
* vcas is fed from the loop core, which keeps the slice core's own loop
* simple enough for the operating point to converge.
XMscu   ug    vcas  ud    vss  sg13_lv_nmos w=80u  l=1u ng=16   ; unit-side cascode, long L for a low VGS
XMsck   sp    vcas  kd    vss  sg13_lv_nmos w=20u  l=1u ng=4    ; half the density of XMscu, lifts kd by about I R
XMsvp   vcas  gp    vdd   vdd  sg13_lv_pmos w=4u   l=2u         ; quarter of XMpn, 2.5 uA
XMsvd   vcas  vcas  vf    vss  sg13_lv_nmos w=0.5u l=1u         ; VGS of the cascodes at their density
XRsvf   vf    vss   vss        rppd w=0.5u l=140u b=0           ; 73 kohm, unit drain near 0.18 V
Cw_vcas vcas  vss   5f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XMbleed kick  pdi   vdd   vdd  sg13_lv_pmos w=0.3u l=20u        ; 0.3 to 0.9 uA pull-up, off at pd
XMsense kick  gn    vss   vss  sg13_lv_nmos w=5u   l=1u         ; half the diode current outruns the bleed
XMstart gp    kick  vss   vss  sg13_lv_nmos w=0.5u l=1u         ; pulls gp down while the core is idle
Cw_kick kick  vss   2f

* The unit gate rises to vdd while the cascodes are still off, so the
* release waits for vcas as well.
XMsblee skick pdi   vdd   vdd  sg13_lv_pmos w=0.3u l=20u        ; as XMbleed
XMssens skick ug    sn    vss  sg13_lv_nmos w=0.5u l=1u         ; released by the slice core alone
XMsscas sn    vcas  vss   vss  sg13_lv_nmos w=0.5u l=1u         ; ug rises with the cascodes off, so vcas must agree
XMsstar sp    skick vss   vss  sg13_lv_nmos w=0.5u l=1u         ; pulls sp down while the slice core is idle
Cw_skic skick vss   2f

* ------------------------------------------------------------------------------
* Bias-good
* ------------------------------------------------------------------------------
* A two-finger copy of the K branch on 1.5 times the set resistor is compared
* against a one-finger copy of the diode. Both follow gn alone, so the trip
* point tracks the final current over corners. Every finger is 5u wide,
* because narrower fingers run 30% below the core density at slow_cold.
* The diode copy goes through the PMOS mirror, which is slow at low current,
* so a restart can only delay bgood and never raise it early. With 1.25 times
* the set resistor one slow_cold draw in 30 never tripped.
XMrep   repd  gn    rr1   vss  sg13_lv_nmos w=10u  l=1u   ng=2  ; K branch over 4
XRrep1  rr1   rr2   vss        rppd w=1u l=10.5u b=0            ; 1.5 times the set resistor
XRrep2  rr2   rr3   vss        rppd w=1u l=10.5u b=0            ; set resistor unit
XRrep3  rr3   vss   vss        rppd w=1u l=10.5u b=0            ; set resistor unit
XMrsw   good  pdb   repd  vss  sg13_lv_nmos w=1u   l=0.13u      ; drain switch, a few mV at 4 uA
XMcopy  copyd gn    vss   vss  sg13_lv_nmos w=5u   l=1u         ; half the diode
XMcsw   cm    pdb   copyd vss  sg13_lv_nmos w=1u   l=0.13u      ; drain switch, a few mV at 5 uA
XMcm    cm    cm    vdd   vdd  sg13_lv_pmos w=8u   l=2u         ; one core mirror finger
XMgood  good  cm    vdd   vdd  sg13_lv_pmos w=8u   l=2u         ; matches XMcm
Cw_good good  vss   2f

* slice reference comparator
* A unit finger on its own degeneration is compared against a copy of one
* thirty-second of the unit current. At low current the finger outruns the
* copy, so sgood rises only once the slice core is up. The copy is twice what
* the finger can sink at the final current, because a comparator balanced
* near its trip point left the macro's operating point without a solution.
XMsgp   sgood sp    vdd   vdd  sg13_lv_pmos w=10u  l=2u         ; 1/32 of XMspu, twice the finger's final current
XMsgn   sgood ug    sgs   vss  sg13_lv_nmos w=5u   l=0.13u      ; one unit finger
XRsg    sgs   vss   vss        rppd w=0.5u l=45u b=0            ; trip near 70% of the final current
Cw_sgoo sgood vss   2f

* bgood gate, high only with both references good
XMna1   goodb good  na    vss  sg13_lv_nmos w=1u   l=0.13u      ; stacked pair, twice the inverter NMOS
XMna2   na    sgood vss   vss  sg13_lv_nmos w=1u   l=0.13u      ; as XMna1
XMpa1   goodb good  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; twice the NMOS for a mid-rail trip
XMpa2   goodb sgood vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; as XMpa1
XMgb2_n bgood goodb vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; drives a few small gates
XMgb2_p bgood goodb vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; twice the NMOS for a mid-rail trip

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The switches follow a buffered pd that trips above mid-rail, so the core
* keeps its current until pd is asserted and a pd edge does not couple into kick.
XMpdi_n pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u      ; weak pull-down sets the high trip
XMpdi_p pdb   pd    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u      ; strong pull-up sets the high trip
XMpdo_n pdi   pdb   vss   vss  sg13_lv_nmos w=1u   l=0.13u      ; drives ten small gates
XMpdo_p pdi   pdb   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u      ; twice the NMOS for a mid-rail trip
XMpd_gn gn    pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; only holds gn, 7 nA off at fast_hot
XMpd_gp gp    pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; only holds gp, 12 nA off at fast_hot
XMpd_cg cg    pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; opens the K branch
XMpd_cm cm    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u      ; only holds cm
XMpd_k  kick  pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; outruns the sub-uA bleed
XMpd_g  good  pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; holds bgood low, the comparator is off
XMpd_ug ug    pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; only holds ug
XMpd_sp sp    pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; only holds sp
XMpd_vc vcas  pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; cascodes off, stacks the K side
XMpd_sk skick pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; outruns the sub-uA bleed
XMpd_sg sgood pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; holds sgood low
.ends ginslice_bias
