* ==============================================================================
* ginslice_bias.sp  Beta-multiplier reference with start-up and bias-good
* ==============================================================================
.subckt ginslice_bias ib bgood pd vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
XMdiode gn    gn    vss   vss  sg13_lv_nmos w=10u  l=1u   ng=2  ; unit device, moderate inversion at 10 uA
XMbeta  bd    gn    rs    vss  sg13_lv_nmos w=40u  l=1u   ng=8  ; K = 4
XRset1  rs    rmid  vss        rppd w=1u l=12.5u b=0            ; 6.6 kohm in two halves, centres 5 to 20 uA over corners
XRset2  rmid  vss   vss        rppd w=1u l=12.5u b=0            ; second half
XMpn    gn    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; long L mirror, low Vov for headroom at ib
XMpp    gp    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; matches XMpn
XMout   ib    gp    vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; 10 uA out of ib
Cw_gn   gn    vss   5f
Cw_gp   gp    vss   5f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XMbleed kick  pdi   vdd   vdd  sg13_lv_pmos w=0.3u l=20u        ; 0.3 to 0.9 uA pull-up, off at pd
XMsense kick  gn    vss   vss  sg13_lv_nmos w=5u   l=1u         ; half the diode current outruns the bleed
XMstart gp    kick  vss   vss  sg13_lv_nmos w=0.5u l=1u         ; pulls gp down while the core is idle
Cw_kick kick  vss   2f

* ------------------------------------------------------------------------------
* Bias-good
* ------------------------------------------------------------------------------
* A two-finger copy of the K branch on 1.25 times the set resistor is compared
* against a one-finger copy of the diode. Both follow gn alone, so the trip
* point tracks the final current over corners. Every finger is 5u wide,
* because narrower fingers run 30% below the core density at slow_cold.
* The diode copy goes through the PMOS mirror, which is slow at low current,
* so a restart can only delay bgood and never raise it early.
XMrep   repd  gn    rr1   vss  sg13_lv_nmos w=10u  l=1u   ng=2  ; K branch over 4
XRrep1  rr1   rr2   vss        rppd w=1u l=12.5u b=0            ; 1.25 times the set resistor
XRrep2  rr2   rr3   vss        rppd w=1u l=12.5u b=0            ; set resistor unit
XRrep3  rr3   vss   vss        rppd w=1u l=6.25u b=0            ; half unit for the 1.25 ratio
XMrsw   good  pdb   repd  vss  sg13_lv_nmos w=1u   l=0.13u      ; drain switch, a few mV at 4 uA
XMcopy  copyd gn    vss   vss  sg13_lv_nmos w=5u   l=1u         ; half the diode
XMcsw   cm    pdb   copyd vss  sg13_lv_nmos w=1u   l=0.13u      ; drain switch, a few mV at 5 uA
XMcm    cm    cm    vdd   vdd  sg13_lv_pmos w=8u   l=2u         ; one core mirror finger
XMgood  good  cm    vdd   vdd  sg13_lv_pmos w=8u   l=2u         ; matches XMcm
Cw_good good  vss   2f

* bgood buffer
XMgb1_n goodb good  vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; minimum inverter, squares up good
XMgb1_p goodb good  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; twice the NMOS for a mid-rail trip
XMgb2_n bgood goodb vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; drives a few small gates
XMgb2_p bgood goodb vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; twice the NMOS for a mid-rail trip

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The switches follow a buffered pd that trips above mid-rail, so the core
* keeps its current until pd is asserted and a pd edge does not couple into kick.
XMpdi_n pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u      ; weak pull-down sets the high trip
XMpdi_p pdb   pd    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u      ; strong pull-up sets the high trip
XMpdo_n pdi   pdb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; drives four small gates
XMpdo_p pdi   pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; twice the NMOS for a mid-rail trip
XMpd_bd gp    pdb   bd    vss  sg13_lv_nmos w=2u   l=0.13u      ; drain switch, the K device alone leaks 1.6 uA at fast_hot
XMpd_gn gn    pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; only holds gn, 7 nA off at fast_hot
XMpd_gp gp    pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u      ; only holds gp, 12 nA off at fast_hot
XMpd_cm cm    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u      ; only holds cm
XMpd_k  kick  pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; outruns the sub-uA bleed
XMpd_g  good  pdi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u      ; holds bgood low, the comparator is off
.ends ginslice_bias
